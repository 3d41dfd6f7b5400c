// ---------------------------------------------------------------------------
// kitrac_filter.va    state-space model of the Kitrac leapfrog
// ---------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// logic level of a code pin, continuous so that OpenVAF can compile it
`define LEVEL(pin) (0.5 * (1 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / 0.02)))

// ---------------------------------------------------------------------------
// Opamp of unit transconductors
// ---------------------------------------------------------------------------
// Gm(s) = gm [kf + (1 - kf)/(1 + s/wp1)] / (1 + s/wp3), with the cubic
// term a3 on the state q. Output conductance go and capacitance co are
// differential, the input capacitance cin is a side, and cx feeds each
// output through to the opposite input. en is the input-referred white
// noise. The output common mode is held at vocm.
`define OPAMP(ip, in, op, on, noise, p, q, gm, kf, fp1, fp3, go, co, cin, cx, a3, en) \
    I(noise) <+ V(noise); \
    I(noise) <+ white_noise(en * en, "opamp"); \
    I(p) <+ V(p) - V(ip, in) - V(noise); \
    I(p) <+ ddt(V(p)) / (`M_TWO_PI * fp1); \
    I(q) <+ V(q) - kf * (V(ip, in) + V(noise)) - (1 - kf) * V(p); \
    I(q) <+ ddt(V(q)) / (`M_TWO_PI * fp3); \
    I(on, op) <+ gm * compress(V(q), a3); \
    I(op, on) <+ go * V(op, on) + co * ddt(V(op, on)); \
    I(op) <+ gcm * (0.5 * (V(op) + V(on)) - vocm); \
    I(on) <+ gcm * (0.5 * (V(op) + V(on)) - vocm); \
    I(ip) <+ cin * ddt(V(ip)); \
    I(in) <+ cin * ddt(V(in)); \
    I(op, in) <+ cx * ddt(V(op, in)); \
    I(on, ip) <+ cx * ddt(V(on, ip));

// Bank of resistance r in two halves with its thermal noise. A positive
// time constant is the lead capacitor across it, a negative one the trim
// string's capacitance at its middle; both keep the model passive, where a
// negative capacitor would stop a transient.
`define RES(a, b, m, r) \
    I(a, m) <+ 2 * V(a, m) / (r); \
    I(m, b) <+ 2 * V(m, b) / (r); \
    I(a, m) <+ white_noise(8 * `P_K * $temperature / (r), "thermal"); \
    I(m, b) <+ white_noise(8 * `P_K * $temperature / (r), "thermal"); \
    I(a, b) <+ max(tbank, 0) / (r) * ddt(V(a, b)); \
    I(m) <+ 4 * max(-tbank, 0) / (r) * ddt(V(m));

// x - a3 x^3 near zero; a bare cubic folds over at large x and lets a
// transient run away, so it is written as the tanh with that cubic term
`define COMPRESS \
    analog function real compress; \
        input x, a3; \
        real x, a3; \
        begin \
            if (a3 > 0) \
                compress = tanh(x * sqrt(3 * a3)) / sqrt(3 * a3); \
            else \
                compress = x; \
        end \
    endfunction

module kitrac_filter(inp, inn, outp, outn, bw1, bw0, trim4, trim3, trim2, trim1, trim0, vdd, vss);
    inout inp, inn, outp, outn;
    input bw1, bw0, trim4, trim3, trim2, trim1, trim0, vdd, vss;
    electrical inp, inn, outp, outn, bw1, bw0, trim4, trim3, trim2, trim1, trim0, vdd, vss;

    // virtual grounds, opamp outputs and opamp states
    electrical g1p, g1n, g2p, g2n, g3p, g3n, o1p, o1n, o2p, o2n;
    electrical noise1, noise2, noise3, p1, p2, p3, q1, q2, q3;

    // middles of the banks
    electrical rin_p, rin_n, rd_p, rd_n, r21_p, r21_n, rg_p, rg_n, r12_p, r12_n, r32_p, r32_n, r23_p, r23_n;

    // -----------------------------------------------------------------------
    // Passives
    // -----------------------------------------------------------------------
    parameter real c1   = 0.951e-12;  // integrating capacitors, a side
    parameter real c2   = 2.194e-12;
    parameter real c3   = 2.518e-12;
    parameter real gcm  = 1e-3;

    // -----------------------------------------------------------------------
    // Banks of each setting
    // -----------------------------------------------------------------------
    parameter real r0_5 = 20e3, r0_10 = 20e3, r0_20 = 20e3;     // unit branch at T = 1
    parameter real tbank_5 = 0, tbank_10 = 0, tbank_20 = 0;     // lead capacitor less the trim string's delay
    parameter real cvg1_5 = 0, cvg1_10 = 0, cvg1_20 = 0;        // virtual grounds, a side: bank strings and wire
    parameter real cvg2_5 = 0, cvg2_10 = 0, cvg2_20 = 0;
    parameter real cvg3_5 = 0, cvg3_10 = 0, cvg3_20 = 0;
    parameter real cout1_5 = 0, cout1_10 = 0, cout1_20 = 0;     // opamp outputs, a side: bank bodies and wire
    parameter real cout2_5 = 0, cout2_10 = 0, cout2_20 = 0;
    parameter real cout3_5 = 0, cout3_10 = 0, cout3_20 = 0;

    // -----------------------------------------------------------------------
    // Opamps: OA1 and OA2 (a), OA3 with its fixed-load unit (x)
    // -----------------------------------------------------------------------
    parameter real gm_a_5 = 1e-3, gm_a_10 = 1e-3, gm_a_20 = 1e-3;
    parameter real kf_a_5 = 0.1, kf_a_10 = 0.1, kf_a_20 = 0.1;
    parameter real fp1_a_5 = 1e6, fp1_a_10 = 1e6, fp1_a_20 = 1e6;
    parameter real fp3_a_5 = 1e9, fp3_a_10 = 1e9, fp3_a_20 = 1e9;
    parameter real go_a_5 = 1e-5, go_a_10 = 1e-5, go_a_20 = 1e-5;
    parameter real co_a_5 = 0, co_a_10 = 0, co_a_20 = 0;
    parameter real cin_a_5 = 0, cin_a_10 = 0, cin_a_20 = 0;
    parameter real cx_a_5 = 0, cx_a_10 = 0, cx_a_20 = 0;
    parameter real a3_a_5 = 0, a3_a_10 = 0, a3_a_20 = 0;
    parameter real en_a_5 = 0, en_a_10 = 0, en_a_20 = 0;

    parameter real gm_x_5 = 1e-3, gm_x_10 = 1e-3, gm_x_20 = 1e-3;
    parameter real kf_x_5 = 0.1, kf_x_10 = 0.1, kf_x_20 = 0.1;
    parameter real fp1_x_5 = 1e6, fp1_x_10 = 1e6, fp1_x_20 = 1e6;
    parameter real fp3_x_5 = 1e9, fp3_x_10 = 1e9, fp3_x_20 = 1e9;
    parameter real go_x_5 = 1e-5, go_x_10 = 1e-5, go_x_20 = 1e-5;
    parameter real co_x_5 = 0, co_x_10 = 0, co_x_20 = 0;
    parameter real cin_x_5 = 0, cin_x_10 = 0, cin_x_20 = 0;
    parameter real cx_x_5 = 0, cx_x_10 = 0, cx_x_20 = 0;
    parameter real a3_x_5 = 0, a3_x_10 = 0, a3_x_20 = 0;
    parameter real en_x_5 = 0, en_x_10 = 0, en_x_20 = 0;

    `COMPRESS

    real b0, b1, w5, w10, w20, unit_count, code, trim, r, vocm;
    real r0, tbank, cvg1, cvg2, cvg3, cout1, cout2, cout3;
    real gm_a, kf_a, fp1_a, fp3_a, go_a, co_a, cin_a, cx_a, a3_a, en_a;
    real gm_x, kf_x, fp1_x, fp3_x, go_x, co_x, cin_x, cx_x, a3_x, en_x;

    analog begin
        // codes
        b0 = `LEVEL(bw0);
        b1 = `LEVEL(bw1);
        w5 = (1 - b0) * (1 - b1);
        w10 = b0 * (1 - b1);
        w20 = b1;
        unit_count = w5 + 2 * w10 + 4 * w20;
        code = 16 * `LEVEL(trim4) + 8 * `LEVEL(trim3) + 4 * `LEVEL(trim2) + 2 * `LEVEL(trim1) + `LEVEL(trim0);
        trim = 0.75 + 0.0177 * code;
        vocm = V(vdd, vss) / 3;

        // banks of the setting
        r0 = w5 * r0_5 + w10 * r0_10 + w20 * r0_20;
        tbank = w5 * tbank_5 + w10 * tbank_10 + w20 * tbank_20;
        cvg1 = w5 * cvg1_5 + w10 * cvg1_10 + w20 * cvg1_20;
        cvg2 = w5 * cvg2_5 + w10 * cvg2_10 + w20 * cvg2_20;
        cvg3 = w5 * cvg3_5 + w10 * cvg3_10 + w20 * cvg3_20;
        cout1 = w5 * cout1_5 + w10 * cout1_10 + w20 * cout1_20;
        cout2 = w5 * cout2_5 + w10 * cout2_10 + w20 * cout2_20;
        cout3 = w5 * cout3_5 + w10 * cout3_10 + w20 * cout3_20;
        r = r0 * trim / unit_count;

        // opamp parameters of the setting
        gm_a = w5 * gm_a_5 + w10 * gm_a_10 + w20 * gm_a_20;
        kf_a = w5 * kf_a_5 + w10 * kf_a_10 + w20 * kf_a_20;
        fp1_a = w5 * fp1_a_5 + w10 * fp1_a_10 + w20 * fp1_a_20;
        fp3_a = w5 * fp3_a_5 + w10 * fp3_a_10 + w20 * fp3_a_20;
        go_a = w5 * go_a_5 + w10 * go_a_10 + w20 * go_a_20;
        co_a = w5 * co_a_5 + w10 * co_a_10 + w20 * co_a_20;
        cin_a = w5 * cin_a_5 + w10 * cin_a_10 + w20 * cin_a_20;
        cx_a = w5 * cx_a_5 + w10 * cx_a_10 + w20 * cx_a_20;
        a3_a = w5 * a3_a_5 + w10 * a3_a_10 + w20 * a3_a_20;
        en_a = w5 * en_a_5 + w10 * en_a_10 + w20 * en_a_20;
        gm_x = w5 * gm_x_5 + w10 * gm_x_10 + w20 * gm_x_20;
        kf_x = w5 * kf_x_5 + w10 * kf_x_10 + w20 * kf_x_20;
        fp1_x = w5 * fp1_x_5 + w10 * fp1_x_10 + w20 * fp1_x_20;
        fp3_x = w5 * fp3_x_5 + w10 * fp3_x_10 + w20 * fp3_x_20;
        go_x = w5 * go_x_5 + w10 * go_x_10 + w20 * go_x_20;
        co_x = w5 * co_x_5 + w10 * co_x_10 + w20 * co_x_20;
        cin_x = w5 * cin_x_5 + w10 * cin_x_10 + w20 * cin_x_20;
        cx_x = w5 * cx_x_5 + w10 * cx_x_10 + w20 * cx_x_20;
        a3_x = w5 * a3_x_5 + w10 * a3_x_10 + w20 * a3_x_20;
        en_x = w5 * en_x_5 + w10 * en_x_10 + w20 * en_x_20;

        // OA1: input, damping, feedback from OA2, 2 R to ground
        `RES(inp, g1p, rin_p, r)
        `RES(inn, g1n, rin_n, r)
        `RES(o1p, g1n, rd_p, r)
        `RES(o1n, g1p, rd_n, r)
        `RES(o2p, g1n, r21_p, r)
        `RES(o2n, g1p, r21_n, r)
        `RES(g1p, vss, rg_p, 2 * r)
        `RES(g1n, vss, rg_n, 2 * r)
        I(o1p, g1n) <+ c1 * ddt(V(o1p, g1n));
        I(o1n, g1p) <+ c1 * ddt(V(o1n, g1p));
        `OPAMP(g1p, g1n, o1p, o1n, noise1, p1, q1, gm_a, kf_a, fp1_a, fp3_a,
               go_a, co_a, cin_a, cx_a, a3_a, en_a)

        // OA2: from OA1 and OA3
        `RES(o1p, g2p, r12_p, r)
        `RES(o1n, g2n, r12_n, r)
        `RES(outp, g2n, r32_p, r)
        `RES(outn, g2p, r32_n, r)
        I(o2p, g2n) <+ c2 * ddt(V(o2p, g2n));
        I(o2n, g2p) <+ c2 * ddt(V(o2n, g2p));
        `OPAMP(g2p, g2n, o2p, o2n, noise2, p2, q2, gm_a, kf_a, fp1_a, fp3_a,
               go_a, co_a, cin_a, cx_a, a3_a, en_a)

        // OA3: output integrator
        `RES(o2p, g3p, r23_p, r)
        `RES(o2n, g3n, r23_n, r)
        I(outp, g3n) <+ c3 * ddt(V(outp, g3n));
        I(outn, g3p) <+ c3 * ddt(V(outn, g3p));
        `OPAMP(g3p, g3n, outp, outn, noise3, p3, q3, gm_x, kf_x, fp1_x, fp3_x,
               go_x, co_x, cin_x, cx_x, a3_x, en_x)

        // parasitics of the banks and wires
        I(g1p) <+ cvg1 * ddt(V(g1p));
        I(g1n) <+ cvg1 * ddt(V(g1n));
        I(g2p) <+ cvg2 * ddt(V(g2p));
        I(g2n) <+ cvg2 * ddt(V(g2n));
        I(g3p) <+ cvg3 * ddt(V(g3p));
        I(g3n) <+ cvg3 * ddt(V(g3n));
        I(o1p) <+ cout1 * ddt(V(o1p));
        I(o1n) <+ cout1 * ddt(V(o1n));
        I(o2p) <+ cout2 * ddt(V(o2p));
        I(o2n) <+ cout2 * ddt(V(o2n));
        I(outp) <+ cout3 * ddt(V(outp));
        I(outn) <+ cout3 * ddt(V(outn));
    end
endmodule

// ---------------------------------------------------------------------------
// One opamp alone, for its block deck
// ---------------------------------------------------------------------------
module kitrac_opamp(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn;
    input vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;
    electrical noise, p, q;

    parameter real gm  = 1e-3;
    parameter real kf  = 0.1;
    parameter real fp1 = 1e6;
    parameter real fp3 = 1e9;
    parameter real go  = 1e-5;
    parameter real co  = 0;
    parameter real cin = 0;
    parameter real cx  = 0;
    parameter real a3  = 0;
    parameter real en  = 0;
    parameter real gcm = 1e-3;

    real vocm;

    `COMPRESS

    analog begin
        vocm = V(vdd, vss) / 3;
        `OPAMP(inp, inn, outp, outn, noise, p, q, gm, kf, fp1, fp3, go, co, cin, cx, a3, en)
    end
endmodule
