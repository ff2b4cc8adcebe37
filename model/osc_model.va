// Behavioural LC oscillator whose frequency follows the tank's capacitance.
`include "disciplines.vams"
`include "constants.vams"

module osc_model(en, b0, b1, b2, b3, b4, track, prop, vdda, vss, angle, out);
    inout en, b0, b1, b2, b3, b4, track, prop, vdda, vss, angle, out;
    electrical en, b0, b1, b2, b3, b4, track, prop, vdda, vss, angle, out;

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
    parameter real sharpness = 60 from (0:inf);
    parameter real c_state = 1e-12 from (0:inf);

    real on, cap, w;

    analog begin
        on = min(max(V(en, vss) / vlogic, 0), 1);
        cap = c_fixed + (c_coarse0 * V(b0, vss) + c_coarse1 * V(b1, vss) + c_coarse2 * V(b2, vss)
              + c_coarse3 * V(b3, vss) + c_coarse4 * V(b4, vss)) / vlogic
              + (c_track * track_weight * V(track, vss) + c_prop * prop_weight * V(prop, vss)) / vlogic;
        w = (1 + push * (V(vdda, vss) - vdda_nom)) / sqrt(l_tank * cap);

        // PHASE
        // The phase itself is the state, a ramp that every integration rule follows exactly. A rotating
        // pair instead turns by 2 atan(w h / 2) a step, so its frequency followed the steps that edges
        // and events cut short.
        I(angle, vss) <+ c_state * (ddt(V(angle, vss)) - w);

        // OUTPUT
        V(out, vss) <+ on * 0.5 * (1 + tanh(sharpness * cos(V(angle, vss))));
    end
endmodule
