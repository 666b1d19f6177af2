// lobandmixer behavioural model: a tanh-switched multiplier with quadratic and cubic input terms.
// The model bench (lobandmixer.model) fits every parameter from the transistors at one corner.

`include "constants.vams"
`include "disciplines.vams"

module lbm_mixer(vdd, vss, rfp, rfn, lo, ifp, ifn, iref, en);
    inout vdd, vss, rfp, rfn, lo, ifp, ifn, iref, en;
    electrical vdd, vss, rfp, rfn, lo, ifp, ifn, iref, en;

    // RF input
    parameter real r_in = 100 from (0:inf);             // ohm, differential termination
    parameter real c_in = 0 from [0:inf);               // F, differential

    // transconductance, pair fully on
    parameter real gm = 5e-3 from (0:inf);              // S, differential IF current over differential RF voltage
    parameter real a2 = 0;                              // 1/V
    parameter real a3 = 0 from (-inf:0];                // 1/V^2

    // switching
    parameter real lo_threshold = 0.6;                  // V
    parameter real lo_slope = 0.05 from (0:inf);        // V
    parameter real c_lo = 0 from [0:inf);               // F

    // IF output, per side
    parameter real r_out = 1e3 from (0:inf);            // ohm, to the common mode
    parameter real c_out = 0 from [0:inf);              // F, to vss
    parameter real v_cm = 0.3;                          // V

    // supply and reference
    parameter real i_supply = 3.5e-3 from [0:inf);      // A, vdd to vss
    parameter real r_iref = 10e3 from (0:inf);          // ohm, iref to vss

    // power-down
    parameter real en_slope = 0.02 from (0:inf);        // V, about vdd / 2

    real v, v_peak, v_held, u, s, on, i_if;

    analog begin
        v = V(rfp, rfn);
        I(rfp, rfn) <+ v / r_in + c_in * ddt(v);

        // Hold the cubic at its peak beyond it, where the polynomial would fold back.
        if (a3 < 0) begin
            v_peak = sqrt(-1 / (3 * a3));
            v_held = min(max(v, -v_peak), v_peak);
        end else begin
            v_held = v;
        end
        u = v_held + a2 * v_held * v_held + a3 * v_held * v_held * v_held;

        s = tanh((V(lo, vss) - lo_threshold) / lo_slope);
        I(lo, vss) <+ c_lo * ddt(V(lo, vss));

        // en low takes the drive, the common mode and the supply current away; the IF pins fall to vss.
        on = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / en_slope));

        i_if = on * gm * u * s;
        I(ifp, vss) <+ (V(ifp, vss) - on * v_cm) / r_out + c_out * ddt(V(ifp, vss)) - i_if / 2;
        I(ifn, vss) <+ (V(ifn, vss) - on * v_cm) / r_out + c_out * ddt(V(ifn, vss)) + i_if / 2;

        I(vdd, vss) <+ on * i_supply;
        I(iref, vss) <+ V(iref, vss) / r_iref;
    end
endmodule
