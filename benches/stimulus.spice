* RF LEVELS
* Peak differential EMF of a 100 ohm source with p dBm available: p = 10 log10(EMF^2/(8*100 ohm)/1 mW)
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))}

* SETTLING
* The operating point starts the RF coupling caps at their DC state, so what settles after t = 0 is the LO
* start, the CMFB and the replica loops. The 20 MHz line read over 50 ns stays within 0.001 dB of its settled
* value from 50 ns on at tt and fast_hot (the slowest) and from 40 ns at slow_cold; twice that is 100 ns, which
* also keeps every step of the two-tone benches on a zero of both tones.
.param settle=100n
* one spectrum window, the 5 MHz grid
.param window=200n
* From an RF step to the next window. 50 ns held the tone lines within 0.01 dB, but the quiet window, which
* sets the IM2 floor, moved IIP2 by 3 dB (slow_cold).
.param recovery=100n
