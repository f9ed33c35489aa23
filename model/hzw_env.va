// hzw_env: hazewake from M1's gate to OUT, driven by the carrier's envelope instead of the carrier
`include "disciplines.vams"
`include "constants.vams"

module hzw_env(envi, envq, vn, en, zero, az, rel, out, det, aout, ref);
    input envi, envq, vn, en, zero, az, rel;
    output out;
    inout det, aout, ref;
    electrical envi, envq, vn, en, zero, az, rel, out, det, aout, ref;
    electrical y, gate;

    // RF stage
    parameter real rf_gain = 8.0 from (0:inf);
    parameter real tank_sat = 1.0 from (0:inf);

    // detector
    parameter real det_k = 30.0 from (0:inf);
    parameter real det_sat = 1.0 from (0:inf);
    parameter real det_idle = 0.7;
    parameter real det_r = 25e3 from (0:inf);
    parameter real det_c = 1.5e-12 from (0:inf);

    // gain stage
    parameter real stage_gain = 5.0 from (0:inf);
    parameter real stage_limit = 0.2 from (0:inf);
    parameter real aout_idle = 0.7;
    parameter real aout_r = 20e3 from (0:inf);
    parameter real aout_c = 1.5e-12 from (0:inf);
    parameter real reset_tau = 10e-9 from (0:inf);

    // sampled reference
    parameter real hold_c = 2.5e-12 from (0:inf);
    parameter real switch_g = 500e-6 from (0:inf);
    parameter real inj_c = 0 from [0:inf);
    parameter real leak_i = 0;
    parameter real sleep_g = 1e-6 from (0:inf);

    // comparator
    parameter real trip_fall = 0.028;
    parameter real trip_rise = 0.042;
    parameter real loop_a = 2.0 from (1:inf);
    parameter real tau_rise = 500e-9 from (0:inf);
    parameter real tau_fall = 600e-9 from (0:inf);

    parameter real vdd = 1.8 from (0:inf);
    parameter real logic_edge = 0.05 from (0:inf);

    real amp_gate, amp_tank, power, drop, target;
    real awake, closed, resetting, released, swing;
    real fold, input_gain, centre, drive, error, rising;

    analog begin
        // logic inputs as smooth switches
        awake = 0.5*(1 + tanh((V(en) - vdd/2)/logic_edge));
        closed = 0.5*(1 + tanh((V(zero) - vdd/2)/logic_edge));
        resetting = 0.5*(1 + tanh((V(az) - vdd/2)/logic_edge));
        released = awake*0.5*(1 + tanh((V(rel) - vdd/2)/logic_edge));

        // RF stage: A_tank = G A/sqrt(1 + (G A/A_sat)^2), A with its noise in phase and quadrature
        // The 1 uV under the root keeps its derivative finite at zero input.
        amp_gate = sqrt(V(envi)*V(envi) + V(envq)*V(envq) + 1e-12);
        amp_tank = rf_gain*amp_gate/sqrt(1 + pow(rf_gain*amp_gate/tank_sat, 2));

        // detector: drop = k A_tank^2/(1 + k A_tank^2/drop_sat), then one pole
        // Asleep, MD's footer is off and RL lifts DET to VDDA.
        power = det_k*amp_tank*amp_tank;
        drop = power/(1 + power/det_sat);
        target = awake*(det_idle - drop + V(vn)) + (1 - awake)*vdd;
        I(det) <+ (V(det) - target)/det_r;
        I(det) <+ det_c*ddt(V(det));

        // gain stage: its gate follows DET while AUTOZERO is high and then holds, so AOUT moves by
        // swing = L tanh(A (gate - DET)/L) about its own idle level, through one pole.
        // Asleep, AOUT is pulled to VSS.
        // The 1 ms leak to DET gives the held gate a DC path and no droop within a window.
        I(gate) <+ 1e-12*ddt(V(gate));
        I(gate) <+ 1e-12*resetting*V(gate, det)/reset_tau;
        I(gate) <+ 1e-15*V(gate, det);
        swing = stage_limit*tanh(stage_gain*V(gate, det)/stage_limit);
        I(aout) <+ (V(aout) - awake*(aout_idle + swing))/aout_r;
        I(aout) <+ aout_c*ddt(V(aout));

        // reference: switch from AOUT into the hold capacitor, gate charge through inj_c, leakage
        I(aout, ref) <+ switch_g*closed*V(aout, ref);
        I(ref) <+ hold_c*ddt(V(ref));
        I(zero, ref) <+ inj_c*ddt(V(zero, ref));
        I(ref) <+ leak_i;
        I(ref) <+ (1 - awake)*sleep_g*V(ref);

        // comparator: tau dy/dt = tanh(a y + b (AOUT - REF - centre)) - y, with a > 1
        // The loop folds at y = +-sqrt(1 - 1/a), and b puts those folds at trip_fall and trip_rise.
        fold = sqrt(1 - 1/loop_a);
        input_gain = (loop_a*fold - atanh(fold))/(0.5*(trip_rise - trip_fall));
        centre = 0.5*(trip_rise + trip_fall);
        drive = tanh(loop_a*V(y) + input_gain*(V(aout, ref) - centre));

        // Until release y is pulled to -1. The first stage slews at its own rate each way, so the
        // rate, not the capacitance, follows the sign of the error; a state-dependent ddt term
        // stalled the step control.
        error = released*drive - (1 - released) - V(y);
        rising = 0.5*(1 + tanh(error/0.05));
        I(y) <+ 1e-9*ddt(V(y));
        I(y) <+ -1e-9*error*(rising/tau_rise + (1 - rising)/tau_fall);

        V(out) <+ vdd*released*0.5*(1 + V(y));
    end
endmodule
