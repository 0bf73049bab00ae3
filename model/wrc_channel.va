// Continuous-time model of one wradcount channel, from the input node to DOUT.
// A charge drawn out of IN is recharged by the steered reset while the amplifier
// follows IN through one pole, the coupling passes AOUT to DIN over its saturating
// bias device, and a smooth comparator with a pole of its own makes DOUT.

`include "constants.vams"
`include "disciplines.vams"

module wrc_channel(in, aout, din, dout);
    inout in, aout, din, dout;
    electrical in, aout, din, dout;
    electrical steer, amp, creep, cmp;

    // rest levels
    parameter real in_rest = 1.285 from (0:inf);
    parameter real aout_rest = 0.929 from (0:inf);
    parameter real din_rest = 0.753 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);

    // input node and reset
    parameter real c_in = 23.8e-15 from (0:inf);
    parameter real i_rst = 1.30e-9 from (0:inf);
    parameter real v_knee = 0.073 from (0:inf);
    parameter real tau_rst = 29e-9 from (0:inf);
    parameter real g_src = 40e-12 from [0:inf);
    parameter real i_rev = 0 from [0:inf);
    parameter real v_rev = 0.1 from (0:inf);

    // amplifier
    parameter real gain = 22.3 from (0:inf);
    parameter real tau_amp = 33e-9 from (0:inf);
    parameter real swing_up = 0.85 from (0:inf);
    parameter real swing_down = 0.22 from (0:inf);
    parameter real creep_rate = 8.4e3 from [0:inf);
    parameter real creep_scale = 0.0259 from (0:inf);

    // coupling
    parameter real c_cpl = 206e-15 from (0:inf);
    parameter real c_din = 43e-15 from [0:inf);
    parameter real i_sat = 242e-12 from (0:inf);
    parameter real v_cpl = 0.032 from (0:inf);

    // comparator
    parameter real v_thr = 0.037 from (0:inf);
    parameter real v_od = 0.030 from (0:inf);
    parameter real tau_rise = 40e-9 from (0:inf);
    parameter real tau_fall = 136e-9 from (0:inf);

    // Each state node integrates on a capacitance of its own, so that its
    // currents are of the size the solver expects.
    parameter real c_state = 1e-12 from (0:inf);

    real drop, drive, target, reset, overdrive, decision, tau_cmp;

    analog begin
        // reset steering
        // The pair's tail node follows AOUT through a pole of its own, so the
        // steering lags AOUT by tau_rst.
        I(steer) <+ c_state * ddt(V(steer)) + (V(steer) - V(amp)) * c_state / tau_rst;

        // input node
        drop = in_rest - V(in);
        reset = i_rst * tanh(V(steer) / v_knee) + g_src * drop
                + i_rev * (limexp(drop / v_rev) - 1);
        I(in) <+ c_in * ddt(V(in)) - reset;

        // amplifier
        // The gain device's DC path drains GN while IN is low, so AOUT creeps up
        // during a long hit. Its law is that of a subthreshold device, which
        // saturates after a drop of a few creep_scale and grows fast the other way.
        I(creep) <+ c_state * ddt(V(creep)) - c_state * creep_rate * (1 - limexp(-drop / creep_scale));
        drive = gain * (drop + V(creep));
        if (drive > 0)
            target = swing_up * tanh(drive / swing_up);
        else
            target = swing_down * tanh(drive / swing_down);
        I(amp) <+ c_state * ddt(V(amp)) + (V(amp) - target) * c_state / tau_amp;
        V(aout) <+ aout_rest + V(amp);

        // coupling
        I(din, aout) <+ c_cpl * ddt(V(din, aout));
        I(din) <+ c_din * ddt(V(din)) + i_sat * (1 - limexp(-(V(din) - din_rest) / v_cpl));

        // comparator
        overdrive = V(din) - din_rest - v_thr;
        decision = tanh(overdrive / v_od);
        tau_cmp = tau_fall + (tau_rise - tau_fall) * 0.5 * (1 + tanh((decision - V(cmp)) / 0.05));
        I(cmp) <+ c_state * ddt(V(cmp)) + (V(cmp) - decision) * c_state / tau_cmp;
        V(dout) <+ 0.5 * vdd * (1 + tanh(V(cmp) / 0.02));
    end
endmodule
