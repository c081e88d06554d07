// uwb_ring behavioural model
// The duty-cycled ring at tt, 1.8 V, 27 C, fitted to the extracted block.
// uwb_ring_fit.va, which kerf model writes, holds the tables. f0 and the OUT
// swing follow VCTRL; the first fall and the supply current follow f0.
// Valid at the fitted supply and temperature, into about 100 fF.

`include "constants.vams"
`include "disciplines.vams"

module uwb_ring(VDD, VSS, EN, VCTRL, OUT);
    inout VDD, VSS, EN, VCTRL, OUT;
    electrical VDD, VSS, EN, VCTRL, OUT;
    electrical clock, run, x, y;

`include "uwb_ring_fit.va"

    // Internal scales
    // c_state puts the state nodes' charge above the simulator's charge
    // tolerance, so that its step control follows them.
    parameter real r_out = 10 from (0:inf);          // OUT driver, ohm
    parameter real en_width = 0.02 from (0:inf);     // EN threshold width, V
    parameter real tau_reset = 2e-12 from (0:inf);   // timer reset, s
    parameter real tau_run = 15e-12 from (0:inf);    // start and stop, s
    parameter real tau_hold = 10e-12 from (0:inf);   // phase reset, s
    parameter real sharp = 3 from (0:inf);           // OUT edge shape
    parameter real grow = 0.05 from [0:inf);         // amplitude hold
    parameter real c_state = 1e-9 from (0:inf);      // state node scale, F
    parameter real eps = 1e-3 from (0:inf);          // driver knee, V
    parameter real g_leak = 1e-9 from [0:inf);       // OUT leak, S

    real vdd, vc, en, f0, w, swing, start, target, radius, osc, vt, u, up, down;

    analog begin
        vdd = V(VDD, VSS);
        vc = V(VCTRL, VSS);
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / en_width));
        f0 = fit_f0(vc);
        w = `M_TWO_PI * f0;
        swing = fit_swing(vc);

        // Time since the enable edge, in ns
        I(clock) <+ c_state * (ddt(V(clock)) - 1e9 * en + (1 - en) * V(clock) / tau_reset);

        // Oscillation starts a quarter period and the run lag before the first fall
        start = fit_first(f0) - 0.25 / f0 - tau_run;
        target = 0.5 * (1 + tanh((V(clock) - 1e9 * start) / 0.005));
        I(run) <+ c_state * (ddt(V(run)) + (V(run) - target) / tau_run);

        // Phase as a rotating vector, held at (1, 0) while stopped
        radius = V(x) * V(x) + V(y) * V(y);
        I(x) <+ c_state * (ddt(V(x)) + V(run) * (w * V(y) - grow * w * (1 - radius) * V(x))
            + (1 - target) * (V(x) - 1) / tau_hold);
        I(y) <+ c_state * (ddt(V(y)) - V(run) * (w * V(x) + grow * w * (1 - radius) * V(y))
            + (1 - target) * V(y) / tau_hold);

        // OUT target: the fitted swing about mid-supply, the supply while stopped
        osc = 0.5 * vdd + 0.5 * swing * tanh(sharp * V(x)) / tanh(sharp);
        vt = V(run) * osc + (1 - V(run)) * vdd;

        // OUT driver: pulls up from VDD and down to VSS, never both
        u = vt - V(OUT, VSS);
        if (u <= 0)
            up = 0;
        else if (u < eps)
            up = u * u / (2 * eps);
        else
            up = u - 0.5 * eps;
        if (u >= 0)
            down = 0;
        else if (u > -eps)
            down = u * u / (2 * eps);
        else
            down = -u - 0.5 * eps;
        I(VDD, OUT) <+ up / r_out + g_leak * u;
        I(OUT, VSS) <+ down / r_out;

        // Supply current of the ring and buffers, apart from OUT's
        I(VDD, VSS) <+ (en * fit_core(f0) + (1 - en) * fit_off(vc)) * vdd / fit_vdd;
    end
endmodule
