// lugsail_ring: behavioural frequency model of the lugsail-ring VCO.
//
// Output: V(fout) = the ring's frequency in GHz (1 V a GHz), a continuous
// function of the control voltage V(vctrl), the band code V(code) (volts =
// code, 0..7), the supply V(vdd) and the temperature. Continuous-time only:
// no cross, timer, transition, idtmod or absdelay (OpenVAF compiles them,
// and ngspice then runs them wrong).
//
// It is the circuit's equations, block by block (architecture, "Model"):
//
// vtoi, the control to the loads' gate:
//   I_f  = I_fc(T) * s / (1 + s),  s = exp((V - V_f(T)) / (n_f phi_t))
//          the floor device in weak inversion, capped by its sink
//   I_l  = G_s(T) * softplus(V - V_n(T))      the source-degenerated branch
//   I_lc = I_l / (1 + (I_l / I_cl(T))^p)^(1/p)  clamped at the sink copy I_cl
//   I_v  = I_f + I_lc, times (1 + lam (VDD - 1.8))   the folded output current
//   Vsg  = V_tp(T) + 2 n_p phi_t ln(exp(sqrt(I_v / I_sp(T))) - 1) + r_th I_v
//          the diode at VP (the EKV law, inverted; r_th takes up the short
//          channel's mobility loss), VP = VDD - Vsg
// the load: the poly in parallel with the triode device on VP:
//   V_ov   = 2 n_p phi_t ln(1 + exp((Vsg - V_tp(T) - V_dl) / (2 n_p phi_t)))
//   G_load = 1 / R_p(T) + beta_l(T) V_ov^a_l
//          a_l between 1 (a load held in triode) and 2 (in saturation): a CML
//          load swings through both; V_dl, the share of the swing the load
//          takes, moves with VDD as the tails lose headroom (k_dl, k_dlt)
//   R_p(T) = R_p0 (1 + tc1 dT + tc2 dT^2), the kit's res_high_po terms, dT from 30 C
// the node capacitance: C = C0 + code * Cu
// the ring: f = G_load / (2 N k_d C) * (1 + (k_v + k_vt dT) (VDD - 1.8)),
//   N = 3, k_d = ln 2; the supply term grows as the cold corners lose headroom
//
// vtoi's currents are in amperes but only their ratios to I_sp matter; the
// benches/model.py bench fits every parameter at its corner from block
// simulations and writes them on the .model line. The defaults below are
// round values of the right size, not a fit.

`include "disciplines.vams"
`include "constants.vams"

module lugsail_ring(vctrl, code, vdd, fout);
    inout vctrl, code, vdd, fout;
    electrical vctrl, code, vdd, fout;

    // vtoi: floor branch
    parameter real i_fc0 = 40e-6 from (0:inf);    // floor cap current at 27 C (A, as I_v)
    parameter real tc_fc = 1e-3;                   // its first-order temperature term (1/K)
    parameter real v_f0 = 0.45;                    // floor turn-on at 27 C (V)
    parameter real k_f = 1.5e-3;                   // its fall with temperature (V/K)
    parameter real n_f = 1.4 from (0:inf);         // floor's weak-inversion slope factor
    // vtoi: degenerated branch and its clamp
    parameter real g_s0 = 200e-6 from (0:inf);     // slope at 27 C (A/V, as I_v)
    parameter real tc_s = -0.5e-3;                 // its temperature term (1/K)
    parameter real v_n0 = 0.45;                    // turn-on at 27 C (V)
    parameter real k_n = 1.0e-3;                   // its fall with temperature (V/K)
    parameter real v_sm = 0.05 from (0:inf);       // softness of the turn-on (V)
    parameter real i_cl0 = 90e-6 from (0:inf);     // clamp at 27 C (A, as I_v)
    parameter real tc_cl = 1e-3;                   // its temperature term (1/K)
    parameter real p_cl = 4 from [1:inf);          // sharpness of the clamp
    parameter real lam = 0.0;                      // I_v's supply term (1/V)
    // the diode at VP and its copies, the triode loads
    parameter real v_tp0 = 0.6;                    // pfet threshold at 27 C (V)
    parameter real k_tp = 1.0e-3;                  // its fall with temperature (V/K)
    parameter real n_p = 1.3 from (0:inf);         // slope factor
    parameter real i_sp0 = 2e-6 from (0:inf);      // specific current at 27 C (A)
    parameter real m_sp = 1.5;                     // its temperature exponent
    parameter real r_th = 500 from [0:inf);        // mobility-loss term (ohm)
    parameter real beta_l0 = 5e-3 from (0:inf);    // triode loads' beta at 27 C (A/V^2)
    parameter real m_l = 1.5;                      // its temperature exponent
    parameter real v_dl = 0.1;                     // the loads' onset above V_tp at 1.8 V (V)
    parameter real k_dl = 0.0;                     // its supply term (V/V)
    parameter real k_dlt = 0.0;                    // that term's temperature slope (1/K)
    parameter real a_l = 1.0 from [1:3];           // the loads' overdrive exponent
    // the poly load and the node
    parameter real r_p0 = 1500 from (0:inf);       // poly load at 30 C (ohm)
    parameter real tc1 = 0.514e-3;                 // res_high_po body tc1 (1/K), kit
    parameter real tc2 = 1.22e-6;                  // res_high_po body tc2 (1/K^2), kit
    parameter real c0 = 60e-15 from (0:inf);       // node capacitance at code 0 (F)
    parameter real cu = 5e-15 from [0:inf);        // one band unit (F)
    parameter real k_v = 0.0;                      // the ring's own supply term (1/V)
    parameter real k_vt = 0.0;                     // its temperature slope (1/V/K)

    real t, dt27, dt30, phit, vc, vs, s, i_fc, i_f, i_l, i_cl, i_lc, i_v;
    real v_tp, i_sp, x, vsg, beta_l, u, v_ov, g_tri, r_p, g_load, c_node, f;

    analog begin
        t = $temperature;
        dt27 = t - 300.15;
        dt30 = t - 303.15;
        phit = `P_K * t / `P_Q;
        vc = V(vctrl);
        vs = V(vdd);

        // vtoi: the floor
        i_fc = i_fc0 * (1 + tc_fc * dt27);
        s = limexp((vc - (v_f0 - k_f * dt27)) / (n_f * phit));
        i_f = i_fc * s / (1 + s);
        // vtoi: the degenerated branch, clamped
        u = (vc - (v_n0 - k_n * dt27)) / v_sm;
        if (u > 30)
            i_l = g_s0 * (1 + tc_s * dt27) * v_sm * u;
        else
            i_l = g_s0 * (1 + tc_s * dt27) * v_sm * ln(1 + exp(u));
        i_cl = i_cl0 * (1 + tc_cl * dt27);
        i_lc = i_l / pow(1 + pow(i_l / i_cl, p_cl), 1 / p_cl);
        i_v = (i_f + i_lc) * (1 + lam * (vs - 1.8));

        // the diode at VP: Vsg from I_v (EKV, inverted)
        v_tp = v_tp0 - k_tp * dt27;
        i_sp = i_sp0 * pow(t / 300.15, -m_sp);
        x = sqrt(i_v / i_sp + 1e-12);
        if (x > 20)
            vsg = v_tp + 2 * n_p * phit * x + r_th * i_v;
        else
            vsg = v_tp + 2 * n_p * phit * ln(exp(x) - 1) + r_th * i_v;

        // the load: poly in parallel with the triode copy of the diode
        beta_l = beta_l0 * pow(t / 300.15, -m_l);
        u = (vsg - v_tp - (v_dl + (k_dl + k_dlt * dt27) * (vs - 1.8))) / (2 * n_p * phit);
        if (u > 30)
            v_ov = 2 * n_p * phit * u;
        else
            v_ov = 2 * n_p * phit * ln(1 + exp(u));
        g_tri = beta_l * pow(v_ov, a_l);
        r_p = r_p0 * (1 + tc1 * dt30 + tc2 * dt30 * dt30);
        g_load = 1 / r_p + g_tri;

        // the node and the ring
        c_node = c0 + V(code) * cu;
        f = g_load / (2 * 3 * ln(2) * c_node) * (1 + (k_v + k_vt * dt27) * (vs - 1.8));

        V(fout) <+ f * 1e-9;
    end
endmodule
