`include "constants.vams"
`include "disciplines.vams"

// hold and bias are optional probes of the power-up states; left off, they stay internal nodes
module robia(vdd, vss, inp, inn, outp, outn, pd,
             bias_trim4, bias_trim3, bias_trim2, bias_trim1, bias_trim0,
             os_trim6, os_trim5, os_trim4, os_trim3, os_trim2, os_trim1, os_trim0,
             ibias_mon, hold, bias);
inout vdd, vss;
input inp, inn, pd;
input bias_trim4, bias_trim3, bias_trim2, bias_trim1, bias_trim0;
input os_trim6, os_trim5, os_trim4, os_trim3, os_trim2, os_trim1, os_trim0;
output outp, outn, ibias_mon, hold, bias;
electrical vdd, vss, inp, inn, outp, outn, pd;
electrical bias_trim4, bias_trim3, bias_trim2, bias_trim1, bias_trim0;
electrical os_trim6, os_trim5, os_trim4, os_trim3, os_trim2, os_trim1, os_trim0;
electrical ibias_mon, hold, bias;

// virtual-ground nodes, power-up ramp (in ns), Miller integrator, second pole pair (its output and
// its rate over its natural frequency), output common mode
electrical vg_p, vg_n, ramp, miller, pole, rate, cm;

// gain network
(*type="instance"*) parameter real rin = 3e3 from (0:inf);
(*type="instance"*) parameter real rf = 12e3 from (0:inf);
(*type="instance"*) parameter real cin = 0 from [0:inf);

// differential loop: dc gain, unity-gain frequency, Miller zero (negative in the right half-plane),
// natural frequency and quality factor of the second pole pair, slew rate of vod
(*type="instance"*) parameter real a0 = 2e3 from (1:inf);
(*type="instance"*) parameter real fu = 140e6 from (0:inf);
(*type="instance"*) parameter real fz = 60e6 exclude 0;
(*type="instance"*) parameter real fp2 = 140e6 from (0:inf);
(*type="instance"*) parameter real qp2 = 0.8 from (0:inf);
(*type="instance"*) parameter real sr = 95e6 from (0:inf);
(*type="instance"*) parameter real vos = 0;
(*type="instance"*) parameter real os_step = 0;

// output swing: least distance of each pin from vss and from vdd
(*type="instance"*) parameter real swing_low = 0.1 from [0:inf);
(*type="instance"*) parameter real swing_high = 0.1 from [0:inf);

// common-mode loop
(*type="instance"*) parameter real fcm = 30e6 from (0:inf);
(*type="instance"*) parameter real cm_offset = 0;

// power-up: hold delay and fall time, bias start and time constant, all after pd's 50% point
(*type="instance"*) parameter real t_hold = 16e-9 from (0:inf);
(*type="instance"*) parameter real t_fall = 0.5e-9 from (0:inf);
(*type="instance"*) parameter real t_start = 5e-9 from [0:inf);
(*type="instance"*) parameter real t_bias = 3e-9 from (0:inf);

// supply and monitor currents at bias code 16
(*type="instance"*) parameter real idd_on = 1.1e-3 from [0:inf);
(*type="instance"*) parameter real idd_off = 0.05e-6 from [0:inf);
(*type="instance"*) parameter real imon = 10e-6 from [0:inf);

// numerical constants of the behavioural parts, not circuit figures
localparam real cstate = 1e-12;
localparam real logic_width = 0.02;
localparam real reset_time = 1e-9;
localparam real leak_time = 100e-6;
localparam real track_time = 0.1e-9;
localparam real clamp_time = 0.1e-9;
localparam real start_width = 0.2;
localparam real swing_width = 0.02;
localparam real limit_time = 0.1e-9;
localparam real rout = 10;
localparam real rshort = 100;
localparam real rprobe = 1;

real supply, on, hold_level, hold_width, started, share, scale;
real bias_code, os_sign, os_code, offset, error, drive, target, sense;
real wu, wp1, wz, wp2, wcm, vdrive, vp, vn, lo, hi, span, windup;

analog function real logistic;
    input x;
    real x, clipped;
    begin
        clipped = x > 80 ? 80 : (x < -80 ? -80 : x);
        logistic = 1 / (1 + exp(-clipped));
    end
endfunction

analog function real softplus;
    input x, width;
    real x, width;
    begin
        softplus = x / width > 40 ? x : width * ln(1 + exp(x / width));
    end
endfunction

analog function real clamp;
    input x, lo, hi, width;
    real x, lo, hi, width;
    begin
        clamp = lo + softplus(x - lo, width) - softplus(x - hi, width);
    end
endfunction

analog begin
    supply = V(vdd, vss);

    // pd buffer and trim pins, logic thresholds at half the supply
    on = logistic((0.5 * supply - V(pd, vss)) / logic_width);
    bias_code = 16 * logistic((V(bias_trim4, vss) - 0.5 * supply) / logic_width)
              + 8 * logistic((V(bias_trim3, vss) - 0.5 * supply) / logic_width)
              + 4 * logistic((V(bias_trim2, vss) - 0.5 * supply) / logic_width)
              + 2 * logistic((V(bias_trim1, vss) - 0.5 * supply) / logic_width)
              + logistic((V(bias_trim0, vss) - 0.5 * supply) / logic_width);
    os_sign = logistic((V(os_trim6, vss) - 0.5 * supply) / logic_width);
    os_code = (1 - 2 * os_sign) * (
                32 * logistic((V(os_trim5, vss) - 0.5 * supply) / logic_width)
              + 16 * logistic((V(os_trim4, vss) - 0.5 * supply) / logic_width)
              + 8 * logistic((V(os_trim3, vss) - 0.5 * supply) / logic_width)
              + 4 * logistic((V(os_trim2, vss) - 0.5 * supply) / logic_width)
              + 2 * logistic((V(os_trim1, vss) - 0.5 * supply) / logic_width)
              + logistic((V(os_trim0, vss) - 0.5 * supply) / logic_width));
    scale = (16 + bias_code) / 32;

    // time since pd fell, in ns, cleared while pd is high. The slow leak gives the ramp an
    // operating point with pd held low.
    I(ramp, vss) <+ cstate * ddt(V(ramp, vss)) - cstate * 1e9 * on
                  + (1 - on) * cstate * V(ramp, vss) / reset_time + cstate * V(ramp, vss) / leak_time;

    // reference and bias lines: share of their final current, from a soft start
    started = softplus(V(ramp, vss) - 1e9 * t_start, start_width);
    share = 1 - exp(-started / (1e9 * t_bias));

    // bias-ready detector. The ramp is straight, so nothing else makes the simulator shorten its
    // steps ahead of hold's edge: the bound halves them on the way in, down to half the edge's width.
    hold_width = 1e9 * t_fall / (2 * ln(9));
    hold_level = logistic((1e9 * t_hold - V(ramp, vss)) / hold_width);
    if (on > 0.5 && V(ramp, vss) < 1e9 * t_hold + 4 * hold_width)
        $bound_step(1e-9 * max(0.5 * (1e9 * t_hold - V(ramp, vss)), 0.5 * hold_width));

    // differential loop: slew-limited Miller integrator, the second pole pair and the zero. While
    // hold is high the clamps hold every state where a steadily slewing output would pass vod = 0,
    // as the clamped Miller network takes the first stage's current, so the output starts without
    // the zero's step when hold falls.
    wu = `M_TWO_PI * fu;
    wp1 = wu / a0;
    wz = `M_TWO_PI * fz;
    wp2 = `M_TWO_PI * fp2;
    offset = vos + os_step * os_code;
    error = V(vg_n, vg_p) + offset;
    drive = share * scale * sr * tanh(wu * error / sr);
    // the Miller node stops at the rails, so the integrator winds up no further than the swing
    span = 1.1 * (supply - swing_low - swing_high);
    windup = softplus(V(miller, vss) - span, swing_width) - softplus(-V(miller, vss) - span, swing_width);
    I(miller, vss) <+ cstate * ddt(V(miller, vss))
                    - cstate * (1 - hold_level) * (drive - wp1 * V(miller, vss) - windup / limit_time)
                    + cstate * hold_level * (V(miller, vss) - drive * (1 / (qp2 * wp2) - 1 / wz)) / clamp_time;
    I(pole, vss) <+ cstate * ddt(V(pole, vss)) - cstate * (1 - hold_level) * wp2 * V(rate, vss)
                  + cstate * hold_level * (V(pole, vss) + drive / wz) / clamp_time;
    I(rate, vss) <+ cstate * ddt(V(rate, vss))
                  - cstate * (1 - hold_level) * wp2 * (V(miller, pole) - V(rate, vss) / qp2)
                  + cstate * hold_level * (V(rate, vss) - drive / wp2) / clamp_time;
    vdrive = V(pole, vss) + wp2 / wz * V(rate, vss);

    // common-mode loop, first order towards its target; it tracks the floating outputs while
    // hold is high, so the drive resumes where the pins are
    wcm = `M_TWO_PI * fcm;
    sense = 0.5 * (V(outp, vss) + V(outn, vss));
    target = 0.5 * supply + cm_offset;
    I(cm, vss) <+ cstate * ddt(V(cm, vss))
                - cstate * (1 - hold_level) * wcm * (target - V(cm, vss))
                - cstate * hold_level * (sense - V(cm, vss)) / track_time;

    // output pins within the swing, drive off and pins shorted while hold is high
    lo = swing_low;
    hi = supply - swing_high;
    vp = clamp(V(cm, vss) + 0.5 * vdrive, lo, hi, swing_width);
    vn = clamp(V(cm, vss) - 0.5 * vdrive, lo, hi, swing_width);
    I(outp, vss) <+ (1 - hold_level) * (V(outp, vss) - vp) / rout;
    I(outn, vss) <+ (1 - hold_level) * (V(outn, vss) - vn) / rout;
    I(outp, outn) <+ hold_level * V(outp, outn) / rshort;

    // gain network
    I(inp, vg_p) <+ V(inp, vg_p) / rin;
    I(inn, vg_n) <+ V(inn, vg_n) / rin;
    I(vg_p, outp) <+ V(vg_p, outp) / rf;
    I(vg_n, outn) <+ V(vg_n, outn) / rf;
    I(vg_p, vss) <+ cin * ddt(V(vg_p, vss));
    I(vg_n, vss) <+ cin * ddt(V(vg_n, vss));

    // supply and monitor
    I(vdd, vss) <+ idd_off + share * (scale * idd_on - idd_off);
    I(ibias_mon, vss) <+ share * scale * imon * tanh(V(ibias_mon, vss) / 0.05);

    // probes: hold as a logic level, bias as the share of final current in volts
    I(hold, vss) <+ (V(hold, vss) - supply * hold_level) / rprobe;
    I(bias, vss) <+ (V(bias, vss) - share) / rprobe;
end
endmodule
