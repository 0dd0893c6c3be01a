`include "constants.vams"
`include "disciplines.vams"

module wescgm(vdd, vss, vt, en, mode, b0, b1, s0, s1, s2, outp, outn);
inout vdd, vss, outp, outn;
input vt, en, mode, b0, b1, s0, s1, s2;
electrical vdd, vss, vt, en, mode, b0, b1, s0, s1, s2, outp, outn;
electrical phi, vtf;

// parameters default to the block fit at tt

// coil, per side
parameter real L_S = 12.5e-9 from (0:inf);
parameter real R_S = 7.85 from [0:inf);

// tank capacitance per side at band code 0 against vt, at four tail currents
// each driven at the amplitude and frequency the core has there
parameter real I_C1 = 1.001e-3 from (0:inf);
parameter real C_01 = 2.708e-12 from (0:inf);
parameter real S_J1 = 0.1059e-12;
parameter real C_V1 = 0.4594e-12 from [0:inf);
parameter real V_A1 = 1.168;
parameter real V_B1 = 1.461;
parameter real W_V1 = 0.2026 from (0:inf);
parameter real I_C2 = 1.582e-3 from (0:inf);
parameter real C_02 = 2.699e-12 from (0:inf);
parameter real S_J2 = 0.1074e-12;
parameter real C_V2 = 0.438e-12 from [0:inf);
parameter real V_A2 = 1.147;
parameter real V_B2 = 1.448;
parameter real W_V2 = 0.2207 from (0:inf);
parameter real I_C3 = 2.162e-3 from (0:inf);
parameter real C_03 = 2.734e-12 from (0:inf);
parameter real S_J3 = 0.1085e-12;
parameter real C_V3 = 0.4077e-12 from [0:inf);
parameter real V_A3 = 1.117;
parameter real V_B3 = 1.438;
parameter real W_V3 = 0.2427 from (0:inf);
parameter real I_C4 = 5.302e-3 from (0:inf);
parameter real C_04 = 3.029e-12 from (0:inf);
parameter real S_J4 = 0.08728e-12;
parameter real C_V4 = 0.3562e-12 from [0:inf);
parameter real V_A4 = 0.9888;
parameter real V_B4 = 1.382;
parameter real W_V4 = 0.3208 from (0:inf);

// band bank over code 0, per side
parameter real C_B1 = 0.1197e-12 from [0:inf);
parameter real C_B2 = 0.2454e-12 from [0:inf);
parameter real C_B3 = 0.3549e-12 from [0:inf);

// tail current in low mode, the c-gm's share per slope code below and above its span, high-mode weight
parameter real I_0 = 1.002e-3 from [0:inf);
parameter real I_UL = 0.1662e-3;
parameter real I_UH = 0.009658e-3;
parameter real V_GL = 0.982;
parameter real V_GH = 1.748;
parameter real W_GL = 0.05709 from (0:inf);
parameter real W_GH = 0.05876 from (0:inf);
parameter real K_H = 3.2 from (0:inf);
// the tail's lag behind vt, the c-gm's 11 ns filter and the tail's gate-line filter
parameter real TAU_F = 120e-9 from [0:inf);

// tank amplitude against tail current, each mode
parameter real F_R = 785e6 from (0:inf);
parameter real R_TL = 945.1 from (0:inf);
parameter real N_TL = 2.26;
parameter real A_ONL = 0.26;
parameter real K_SL = 0.3281 from [0:inf);
parameter real R_TH = 484.3 from (0:inf);
parameter real N_TH = 1.601;
parameter real A_ONH = -0.6106;
parameter real K_SH = 0.0 from [0:inf);
// loss of each bank code across the tank at F_R, its switches in series with its capacitors
parameter real G_B1 = 42.52e-6;
parameter real G_B2 = 84.45e-6;
parameter real G_B3 = 118.1e-6;

// logic pins, read smoothly around half the supply
parameter real V_LW = 0.02 from (0:inf);

real vsup, b_en, b_hi, b_0, b_1, slope, v_t, k_g, i_u, i_t;
real c_bank, g_bank, c_1, c_2, c_3, c_4, u, c_t, w_t, a_l, a_h, a_t;

analog function real knee;
    input v, v0, w;
    real v, v0, w;
    knee = 0.5 * (1 - tanh((v - v0) / w));
endfunction

analog function real softplus;
    input z;
    real z;
    softplus = (z > 30) ? z : ln(1 + exp(z));
endfunction

// 1 below vl, 0 above vh, straight between, corners rounded over wl and wh
analog function real clip;
    input v, vl, vh, wl, wh;
    real v, vl, vh, wl, wh;
    clip = (wh * softplus((vh - v) / wh) - wl * softplus((vl - v) / wl)) / (vh - vl);
endfunction

analog function real bit;
    input v, vs, w;
    real v, vs, w;
    bit = 0.5 * (1 + tanh((v - 0.5 * vs) / w));
endfunction

analog function real cv;
    input v, c_0, s_j, c_v, v_a, v_b, w_v;
    real v, c_0, s_j, c_v, v_a, v_b, w_v;
    cv = c_0 - s_j * v + c_v * (knee(v, v_a, w_v) + knee(v, v_b, w_v));
endfunction

analog function real omega;
    input l, r, c;
    real l, r, c;
    omega = sqrt(max(1 / (l * c) - (r / l) * (r / l), 1));
endfunction

analog function real amplitude;
    input r_t, n_t, a_on, k_s, g_b, w, w_r, i;
    real r_t, n_t, a_on, k_s, g_b, w, w_r, i, r, d;
    begin
        r = 1 / (1 / (r_t * pow(w / w_r, n_t)) + g_b * pow(w / w_r, 2));
        d = max(r * i - a_on, 0);
        amplitude = (k_s > 1e-9) ? tanh(k_s * d) / k_s : d;
    end
endfunction

analog begin
    vsup = V(vdd, vss);
    b_en = bit(V(en, vss), vsup, V_LW);
    b_hi = bit(V(mode, vss), vsup, V_LW);
    b_0 = bit(V(b0, vss), vsup, V_LW);
    b_1 = bit(V(b1, vss), vsup, V_LW);
    slope = bit(V(s0, vss), vsup, V_LW) + 2 * bit(V(s1, vss), vsup, V_LW)
        + 4 * bit(V(s2, vss), vsup, V_LW);
    v_t = V(vt, vss);

    // c-gm input filter
    I(vtf, vss) <+ 1e-3 * (V(vtf, vss) - v_t);
    I(vtf, vss) <+ 1e-3 * TAU_F * ddt(V(vtf, vss));

    // tail current
    k_g = clip(V(vtf, vss), V_GL, V_GH, W_GL, W_GH);
    i_u = I_UL * k_g + I_UH * (1 - k_g);
    i_t = (1 + (K_H - 1) * b_hi) * (I_0 + slope * i_u);

    // tank capacitance, between the c-v curves of the nearest tail currents
    c_bank = C_B1 * b_0 * (1 - b_1) + C_B2 * (1 - b_0) * b_1 + C_B3 * b_0 * b_1;
    c_1 = cv(v_t, C_01, S_J1, C_V1, V_A1, V_B1, W_V1);
    c_2 = cv(v_t, C_02, S_J2, C_V2, V_A2, V_B2, W_V2);
    c_3 = cv(v_t, C_03, S_J3, C_V3, V_A3, V_B3, W_V3);
    c_4 = cv(v_t, C_04, S_J4, C_V4, V_A4, V_B4, W_V4);
    if (i_t < I_C2) begin
        u = max((i_t - I_C1) / (I_C2 - I_C1), -0.5);
        c_t = c_1 + (c_2 - c_1) * u;
    end else if (i_t < I_C3) begin
        u = (i_t - I_C2) / (I_C3 - I_C2);
        c_t = c_2 + (c_3 - c_2) * u;
    end else begin
        u = min((i_t - I_C3) / (I_C4 - I_C3), 1.5);
        c_t = c_3 + (c_4 - c_3) * u;
    end
    c_t = c_t + c_bank;
    w_t = omega(L_S, R_S, c_t);

    // amplitude against tail current, the tank loss read from the frequency and the bank
    g_bank = G_B1 * b_0 * (1 - b_1) + G_B2 * (1 - b_0) * b_1 + G_B3 * b_0 * b_1;
    a_l = amplitude(R_TL, N_TL, A_ONL, K_SL, g_bank, w_t, `M_TWO_PI * F_R, i_t);
    a_h = amplitude(R_TH, N_TH, A_ONH, K_SH, g_bank, w_t, `M_TWO_PI * F_R, i_t);
    a_t = a_l + (a_h - a_l) * b_hi;

    // phase in radians on phi, against 1 nf
    // the operating point has no solution for a phase that grows, so it holds phi at zero
    I(phi) <+ 1e-9 * ddt(V(phi));
    if ($abstime > 0)
        I(phi) <+ -1e-9 * w_t;
    else
        I(phi) <+ 1e-9 * V(phi);

    V(outp, vdd) <+ 0.5 * b_en * a_t * cos(V(phi));
    V(outn, vdd) <+ -0.5 * b_en * a_t * cos(V(phi));
end
endmodule
