* POWER ON
* en held high through the SoC's driver, and the reference current on
ven enable_source 0 {vdd}
renable enable_source en 1k
iref vdd iref 50u
