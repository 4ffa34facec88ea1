// falmix behavioural model

`include "constants.vams"
`include "disciplines.vams"

module falmix_model(RFP, RFN, LOP, LON, IFP, IFN, VCM);
    inout RFP, RFN, LOP, LON, IFP, IFN, VCM;
    electrical RFP, RFN, LOP, LON, IFP, IFN, VCM;

    // Common-mode loop state, 1 V per mA of correction current
    electrical LOOP;

    // Input terminations
    parameter real r_rf = 100 from (0:inf);
    parameter real r_lo = 100 from (0:inf);

    // Transconductance and switching quad
    parameter real lo_gain = 1.0;
    parameter real a1 = 20e-3;
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real a5 = 0;
    parameter real vsw = 0.08 from (0:inf);
    parameter real vos_p = 0;
    parameter real vos_n = 0;

    // Pair offsets move apart with the trim's DC current step, taken against the share
    parameter real share_ref = 0.5 from (0:1);
    parameter real offset_per_share = 0;

    // Conversion against the pin swing, 1 + h2 v^2
    parameter real h2 = 0;

    // IF pin loads
    parameter real b1 = 1e-3;
    parameter real b2 = 0;
    parameter real b3 = 0;
    parameter real b4 = 0;
    parameter real b5 = 0;
    parameter real v_low = -0.35;
    parameter real v_high = 0.35;
    parameter real r_d = 4200 from (0:inf);
    parameter real c_l = 1e-12 from (0:inf);

    // Common-mode loop
    parameter real t0 = 30 from (0:inf);
    parameter real fp = 400e3 from (0:inf);
    parameter real share = 0.5 from (0:1);
    localparam real g_loop = 1e-3;

    // Per-side transconductance polynomial
    analog function real gm_current;
        input v, c1, c2, c3, c5;
        real v, c1, c2, c3, c5;
        begin
            gm_current = v * (c1 + v * (c2 + v * (c3 + v * v * c5)));
        end
    endfunction

    // Pin load, straight beyond its fitted range
    analog function real load_current;
        input v, low, high, c1, c2, c3, c4, c5;
        real v, low, high, c1, c2, c3, c4, c5;
        real u, value, slope;
        begin
            u = min(max(v, low), high);
            value = u * (c1 + u * (c2 + u * (c3 + u * (c4 + u * c5))));
            slope = c1 + u * (2 * c2 + u * (3 * c3 + u * (4 * c4 + u * 5 * c5)));
            load_current = value + slope * (v - u);
        end
    endfunction

    real v_rf, v_lo, v_g, s_p, s_n, i_p, i_n, d_os;
    real v_p, v_n, w_p, w_n, e, y;

    analog begin
        // Input terminations
        v_rf = V(RFP, RFN);
        v_lo = V(LOP, LON);
        I(RFP, RFN) <+ v_rf / r_rf;
        I(LOP, LON) <+ v_lo / r_lo;

        // Transconductance, each side from its own half of the RF
        i_p = gm_current(v_rf / 2, a1, a2, a3, a5);
        i_n = gm_current(-v_rf / 2, a1, a2, a3, a5);

        // Switching pairs, each pin's current scaled by its own swing
        v_p = V(IFP, VCM);
        v_n = V(IFN, VCM);
        w_p = 1 + h2 * v_p * v_p;
        w_n = 1 + h2 * v_n * v_n;
        v_g = lo_gain * v_lo;
        d_os = offset_per_share * (share - share_ref);
        s_p = tanh((v_g - vos_p - d_os / 2) / vsw);
        s_n = tanh((v_g - vos_n + d_os / 2) / vsw);
        I(IFP) <+ w_p * (i_p * (1 + s_p) / 2 + i_n * (1 - s_n) / 2);
        I(IFN) <+ w_n * (i_p * (1 - s_p) / 2 + i_n * (1 + s_n) / 2);

        // Pin loads
        I(IFP) <+ load_current(v_p, v_low, v_high, b1, b2, b3, b4, b5);
        I(IFN) <+ load_current(v_n, v_low, v_high, b1, b2, b3, b4, b5);

        // R_D and C_L
        I(IFP, IFN) <+ V(IFP, IFN) / r_d;
        I(IFP) <+ c_l * ddt(V(IFP));
        I(IFN) <+ c_l * ddt(V(IFN));

        // Common-mode loop, one pole
        // The state is held as a current through g_loop to ground, so the node has a DC path and
        // sits near 1 V for 1 mA of correction.
        e = (V(IFP) + V(IFN)) / 2 - V(VCM);
        y = g_loop * V(LOOP);
        I(LOOP) <+ y + g_loop * ddt(V(LOOP)) / (2 * `M_PI * fp) - 2 * b1 * t0 * e;
        I(IFP) <+ share * y;
        I(IFN) <+ (1 - share) * y;
    end
endmodule
