// Behavioural model of the Pegrin channel, pin for pin

`include "constants.vams"
`include "disciplines.vams"

module pegrin(rf_p, rf_n, lo_p, lo_n, if_p, if_n, code0, code1, code2, code3, pd, iref, vcc, gnd);
    inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, code0, code1, code2, code3, pd, iref, vcc, gnd;
    electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, code0, code1, code2, code3, pd, iref, vcc, gnd;

    // The internal nodes carry differential voltages against gnd, and every impedance is that of one side of the
    // channel (half circuit), as g_m, R_f and R_L' are.
    electrical lna_pole, lna_out, mixer_in, mixer_out;

    // input match
    parameter real rin_ohm = 100 from (0:inf);

    // LNA, half circuit
    parameter real gm_s = 0.14 from (0:inf);
    parameter real rf_ohm = 470 from (0:inf];
    parameter real rl_ohm = 42 from (0:inf);
    parameter real lna_zero_hz = 20e9 from (0:inf];
    parameter real lna_pole_hz = 25e9 from (0:inf];
    parameter real lna_pole_q = 0.6 from (0:inf);

    // follower into the mixer input
    parameter real follower_gain = 0.95 from (0:inf);
    parameter real follower_ohm = 10 from (0:inf);
    parameter real mixer_in_ohm = 1e3 from (0:inf];
    parameter real mixer_in_f = 0.2e-12 from [0:inf);

    // mixer
    parameter real lo_ohm = 100 from (0:inf);
    parameter real lo_knee_v = 0.052 from (0:inf);
    parameter real mixer_gm_s = 0.02 from [0:inf);
    // The RF pair's current saturates at mixer_gm_s * rf_knee_v. The default keeps it linear over any level
    // the benches drive.
    parameter real rf_knee_v = 1e3 from (0:inf);
    parameter real mixer_ohm = 300 from (0:inf);
    parameter real mixer_f = 0.3e-12 from [0:inf);

    // IF buffer into the load
    parameter real buffer_gain = 0.9 from (0:inf);
    parameter real buffer_ohm = 8 from (0:inf);
    parameter real if_dc_v = 1.2;

    // code and pd pins
    parameter real logic_edge_v = 0.05 from (0:inf);

    real threshold, code, on, drive, lo_switch;

    analog begin
        threshold = 0.5 * V(vcc, gnd);
        code = 0.5 * (1 + tanh((V(code0, gnd) - threshold) / logic_edge_v))
            + 1.0 * (1 + tanh((V(code1, gnd) - threshold) / logic_edge_v))
            + 2.0 * (1 + tanh((V(code2, gnd) - threshold) / logic_edge_v))
            + 4.0 * (1 + tanh((V(code3, gnd) - threshold) / logic_edge_v));
        on = 0.5 * (1 - tanh((V(pd, gnd) - threshold) / logic_edge_v));

        // input and LO terminations
        I(rf_p, rf_n) <+ V(rf_p, rf_n) / rin_ohm;
        I(lo_p, lo_n) <+ V(lo_p, lo_n) / lo_ohm;

        // LNA, inverting. FB1 feeds v/R_f forward into the output against the steered current, which costs
        // most at low codes. The load then adds its pole pair and zero.
        drive = -on * (code / 15 * gm_s - 1 / rf_ohm) * rl_ohm * V(rf_p, rf_n);
        I(lna_pole) <+ V(lna_pole, gnd) - drive;
        I(lna_pole) <+ ddt(V(lna_pole, gnd)) / (`M_TWO_PI * lna_pole_hz * lna_pole_q);
        I(lna_pole) <+ ddt(ddt(V(lna_pole, gnd))) / pow(`M_TWO_PI * lna_pole_hz, 2);
        I(lna_out) <+ V(lna_out, gnd) - V(lna_pole, gnd);
        I(lna_out) <+ -ddt(V(lna_pole, gnd)) / (`M_TWO_PI * lna_zero_hz);

        // follower
        I(mixer_in) <+ (V(mixer_in, gnd) - follower_gain * V(lna_out, gnd)) / follower_ohm;
        I(mixer_in) <+ V(mixer_in, gnd) / mixer_in_ohm + ddt(mixer_in_f * V(mixer_in, gnd));

        // mixer, a tanh switching pair into its load
        lo_switch = tanh(V(lo_p, lo_n) / lo_knee_v);
        I(mixer_out) <+ V(mixer_out, gnd) / mixer_ohm + ddt(mixer_f * V(mixer_out, gnd));
        I(mixer_out) <+ mixer_gm_s * rf_knee_v * tanh(V(mixer_in, gnd) / rf_knee_v) * lo_switch;

        // IF buffer, each side behind its own output resistance
        I(if_p, gnd) <+ (V(if_p, gnd) - if_dc_v - 0.5 * buffer_gain * V(mixer_out, gnd)) / buffer_ohm;
        I(if_n, gnd) <+ (V(if_n, gnd) - if_dc_v + 0.5 * buffer_gain * V(mixer_out, gnd)) / buffer_ohm;
    end
endmodule
