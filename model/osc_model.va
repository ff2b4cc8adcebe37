// Behavioural LC oscillator whose frequency follows the tank's capacitance.
`include "disciplines.vams"
`include "constants.vams"

module osc_model(en, b0, b1, b2, b3, b4, track, prop, vdda, vss, x, y, out);
    inout en, b0, b1, b2, b3, b4, track, prop, vdda, vss, x, y, out;
    electrical en, b0, b1, b2, b3, b4, track, prop, vdda, vss, x, y, out;

    // TANK
    parameter real l_tank = 1e-9 from (0:inf);
    parameter real c_fixed = 2.4e-12 from (0:inf);
    parameter real c_coarse0 = 8e-15;
    parameter real c_coarse1 = 16e-15;
    parameter real c_coarse2 = 32e-15;
    parameter real c_coarse3 = 64e-15;
    parameter real c_coarse4 = 128e-15;
    parameter real c_track = 0.27e-15;
    parameter real c_prop = 0.135e-15;
    parameter real push = 0;                             // relative frequency change per volt of VDDA
    parameter real vdda_nom = 1.8;

    // CONTROL LEVELS
    parameter real vlogic = 1.8 from (0:inf);            // level of a control line that is on
    parameter real track_weight = 257 from (0:inf);      // tracking lines per volt-fraction of the sum node
    parameter real prop_weight = 9 from (0:inf);

    // NUMERICS
    parameter real regulation = 0.05 from (0:inf);       // amplitude loop gain, per radian
    parameter real idle = 1e-4 from (0:1);               // squared radius kept while disabled
    parameter real sharpness = 60 from (0:inf);
    parameter real c_state = 1e-12 from (0:inf);
    parameter real step = 0 from [0:inf);                // the deck's largest time step, 0 for none

    real on, cap, w, rate, r2;

    analog begin
        on = min(max(V(en, vss) / vlogic, 0), 1);
        cap = c_fixed + (c_coarse0 * V(b0, vss) + c_coarse1 * V(b1, vss) + c_coarse2 * V(b2, vss)
              + c_coarse3 * V(b3, vss) + c_coarse4 * V(b4, vss)) / vlogic
              + (c_track * track_weight * V(track, vss) + c_prop * prop_weight * V(prop, vss)) / vlogic;
        w = (1 + push * (V(vdda, vss) - vdda_nom)) / sqrt(l_tank * cap);

        // A trapezoidal step h turns the pair by 2 atan(rate h / 2), not rate h, so the rate is raised
        // to make full steps exact. Steps cut short near an edge then run slightly fast.
        if (step > 0)
            rate = 2 / step * tan(w * step / 2);
        else
            rate = w;

        // QUADRATURE PAIR
        // The radius is pulled to 1 while enabled and to sqrt(idle) while disabled, so the phase is
        // bounded and survives a power-down.
        r2 = V(x, vss) * V(x, vss) + V(y, vss) * V(y, vss);
        I(x, vss) <+ c_state * (ddt(V(x, vss)) + rate * V(y, vss) - regulation * w * (max(on, idle) - r2) * V(x, vss));
        I(y, vss) <+ c_state * (ddt(V(y, vss)) - rate * V(x, vss) - regulation * w * (max(on, idle) - r2) * V(y, vss));

        // OUTPUT
        V(out, vss) <+ on * 0.5 * (1 + tanh(sharpness * V(x, vss)));
    end
endmodule
