`include "constants.vams"
`include "disciplines.vams"

// time runs in units of 1/(2 pi 1 GHz), so that poles and numerators are
// numbers near one
`define W0 6.283185307179586e9

// second-order section on two internal nodes,
// x1 = P / (s^2 - S s + P) u and x2 = s x1 / sqrt(P)
`define SECTION(x1, x2, S, P, u) \
    I(x1) <+ ddt(V(x1)) / `W0 - sqrt(P) * V(x2); \
    I(x2) <+ ddt(V(x2)) / `W0 - sqrt(P) * ((u) - V(x1)) - (S) * V(x2);

// its response (n0 + n1 s) / (s^2 - S s + P)
`define RESPONSE(x1, x2, P, n0, n1) ((n0) / (P) * V(x1) + (n1) / sqrt(P) * V(x2))

// unused sections keep S = -2 and P = 1 with zero numerators
`define POLES(S, P) parameter real S = -2 from (-inf:0); parameter real P = 1 from (0:inf);
`define ZERO(n0, n1) parameter real n0 = 0; parameter real n1 = 0;

module legwin(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;

    // states of the input side, driven by V(rfin)
    electrical in1a, in1b, in2a, in2b, in3a, in3b, in4a, in4b, in5a, in5b, in6a, in6b, in7a, in7b, in8a, in8b;
    // states of the output side, one set for each drive and one for V(rfout)
    electrical nmos1a, nmos1b, nmos2a, nmos2b, nmos3a, nmos3b, nmos4a, nmos4b, nmos5a, nmos5b, nmos6a, nmos6b, nmos7a, nmos7b, nmos8a, nmos8b;
    electrical pmos1a, pmos1b, pmos2a, pmos2b, pmos3a, pmos3b, pmos4a, pmos4b, pmos5a, pmos5b, pmos6a, pmos6b, pmos7a, pmos7b, pmos8a, pmos8b;
    electrical out1a, out1b, out2a, out2b, out3a, out3b, out4a, out4b, out5a, out5b, out6a, out6b, out7a, out7b, out8a, out8b;

    // input admittance in S, drive transfers in V/V
    `POLES(in_sum_1, in_product_1) `ZERO(yin_n0_1, yin_n1_1) `ZERO(gate_n0_1, gate_n1_1) `ZERO(pgate_n0_1, pgate_n1_1)
    `POLES(in_sum_2, in_product_2) `ZERO(yin_n0_2, yin_n1_2) `ZERO(gate_n0_2, gate_n1_2) `ZERO(pgate_n0_2, pgate_n1_2)
    `POLES(in_sum_3, in_product_3) `ZERO(yin_n0_3, yin_n1_3) `ZERO(gate_n0_3, gate_n1_3) `ZERO(pgate_n0_3, pgate_n1_3)
    `POLES(in_sum_4, in_product_4) `ZERO(yin_n0_4, yin_n1_4) `ZERO(gate_n0_4, gate_n1_4) `ZERO(pgate_n0_4, pgate_n1_4)
    `POLES(in_sum_5, in_product_5) `ZERO(yin_n0_5, yin_n1_5) `ZERO(gate_n0_5, gate_n1_5) `ZERO(pgate_n0_5, pgate_n1_5)
    `POLES(in_sum_6, in_product_6) `ZERO(yin_n0_6, yin_n1_6) `ZERO(gate_n0_6, gate_n1_6) `ZERO(pgate_n0_6, pgate_n1_6)
    `POLES(in_sum_7, in_product_7) `ZERO(yin_n0_7, yin_n1_7) `ZERO(gate_n0_7, gate_n1_7) `ZERO(pgate_n0_7, pgate_n1_7)
    `POLES(in_sum_8, in_product_8) `ZERO(yin_n0_8, yin_n1_8) `ZERO(gate_n0_8, gate_n1_8) `ZERO(pgate_n0_8, pgate_n1_8)
    parameter real yin_d = 0, gate_d = 0, pgate_d = 0;

    // drive to output short-circuit current in S, output admittance in S
    `POLES(out_sum_1, out_product_1) `ZERO(nmos_n0_1, nmos_n1_1) `ZERO(pmos_n0_1, pmos_n1_1) `ZERO(yout_n0_1, yout_n1_1)
    `POLES(out_sum_2, out_product_2) `ZERO(nmos_n0_2, nmos_n1_2) `ZERO(pmos_n0_2, pmos_n1_2) `ZERO(yout_n0_2, yout_n1_2)
    `POLES(out_sum_3, out_product_3) `ZERO(nmos_n0_3, nmos_n1_3) `ZERO(pmos_n0_3, pmos_n1_3) `ZERO(yout_n0_3, yout_n1_3)
    `POLES(out_sum_4, out_product_4) `ZERO(nmos_n0_4, nmos_n1_4) `ZERO(pmos_n0_4, pmos_n1_4) `ZERO(yout_n0_4, yout_n1_4)
    `POLES(out_sum_5, out_product_5) `ZERO(nmos_n0_5, nmos_n1_5) `ZERO(pmos_n0_5, pmos_n1_5) `ZERO(yout_n0_5, yout_n1_5)
    `POLES(out_sum_6, out_product_6) `ZERO(nmos_n0_6, nmos_n1_6) `ZERO(pmos_n0_6, pmos_n1_6) `ZERO(yout_n0_6, yout_n1_6)
    `POLES(out_sum_7, out_product_7) `ZERO(nmos_n0_7, nmos_n1_7) `ZERO(pmos_n0_7, pmos_n1_7) `ZERO(yout_n0_7, yout_n1_7)
    `POLES(out_sum_8, out_product_8) `ZERO(nmos_n0_8, nmos_n1_8) `ZERO(pmos_n0_8, pmos_n1_8) `ZERO(yout_n0_8, yout_n1_8)
    parameter real nmos_d = 0, pmos_d = 0, yout_d = 0;

    // y = x - a3 x^3 on each drive, in 1/V^2
    parameter real a3_gate = 0, a3_pgate = 0;

    real yin, gate, pgate, drive_gate, drive_pgate, isc, yout;

    analog begin
        // input side
        `SECTION(in1a, in1b, in_sum_1, in_product_1, V(rfin))
        `SECTION(in2a, in2b, in_sum_2, in_product_2, V(rfin))
        `SECTION(in3a, in3b, in_sum_3, in_product_3, V(rfin))
        `SECTION(in4a, in4b, in_sum_4, in_product_4, V(rfin))
        `SECTION(in5a, in5b, in_sum_5, in_product_5, V(rfin))
        `SECTION(in6a, in6b, in_sum_6, in_product_6, V(rfin))
        `SECTION(in7a, in7b, in_sum_7, in_product_7, V(rfin))
        `SECTION(in8a, in8b, in_sum_8, in_product_8, V(rfin))
        yin = yin_d * V(rfin)
            + `RESPONSE(in1a, in1b, in_product_1, yin_n0_1, yin_n1_1)
            + `RESPONSE(in2a, in2b, in_product_2, yin_n0_2, yin_n1_2)
            + `RESPONSE(in3a, in3b, in_product_3, yin_n0_3, yin_n1_3)
            + `RESPONSE(in4a, in4b, in_product_4, yin_n0_4, yin_n1_4)
            + `RESPONSE(in5a, in5b, in_product_5, yin_n0_5, yin_n1_5)
            + `RESPONSE(in6a, in6b, in_product_6, yin_n0_6, yin_n1_6)
            + `RESPONSE(in7a, in7b, in_product_7, yin_n0_7, yin_n1_7)
            + `RESPONSE(in8a, in8b, in_product_8, yin_n0_8, yin_n1_8);
        gate = gate_d * V(rfin)
            + `RESPONSE(in1a, in1b, in_product_1, gate_n0_1, gate_n1_1)
            + `RESPONSE(in2a, in2b, in_product_2, gate_n0_2, gate_n1_2)
            + `RESPONSE(in3a, in3b, in_product_3, gate_n0_3, gate_n1_3)
            + `RESPONSE(in4a, in4b, in_product_4, gate_n0_4, gate_n1_4)
            + `RESPONSE(in5a, in5b, in_product_5, gate_n0_5, gate_n1_5)
            + `RESPONSE(in6a, in6b, in_product_6, gate_n0_6, gate_n1_6)
            + `RESPONSE(in7a, in7b, in_product_7, gate_n0_7, gate_n1_7)
            + `RESPONSE(in8a, in8b, in_product_8, gate_n0_8, gate_n1_8);
        pgate = pgate_d * V(rfin)
            + `RESPONSE(in1a, in1b, in_product_1, pgate_n0_1, pgate_n1_1)
            + `RESPONSE(in2a, in2b, in_product_2, pgate_n0_2, pgate_n1_2)
            + `RESPONSE(in3a, in3b, in_product_3, pgate_n0_3, pgate_n1_3)
            + `RESPONSE(in4a, in4b, in_product_4, pgate_n0_4, pgate_n1_4)
            + `RESPONSE(in5a, in5b, in_product_5, pgate_n0_5, pgate_n1_5)
            + `RESPONSE(in6a, in6b, in_product_6, pgate_n0_6, pgate_n1_6)
            + `RESPONSE(in7a, in7b, in_product_7, pgate_n0_7, pgate_n1_7)
            + `RESPONSE(in8a, in8b, in_product_8, pgate_n0_8, pgate_n1_8);
        I(rfin) <+ yin;

        // the two stage 2 gate drives
        drive_gate = gate - a3_gate * gate * gate * gate;
        drive_pgate = pgate - a3_pgate * pgate * pgate * pgate;

        // output side
        `SECTION(nmos1a, nmos1b, out_sum_1, out_product_1, drive_gate)
        `SECTION(pmos1a, pmos1b, out_sum_1, out_product_1, drive_pgate)
        `SECTION(out1a, out1b, out_sum_1, out_product_1, V(rfout))
        `SECTION(nmos2a, nmos2b, out_sum_2, out_product_2, drive_gate)
        `SECTION(pmos2a, pmos2b, out_sum_2, out_product_2, drive_pgate)
        `SECTION(out2a, out2b, out_sum_2, out_product_2, V(rfout))
        `SECTION(nmos3a, nmos3b, out_sum_3, out_product_3, drive_gate)
        `SECTION(pmos3a, pmos3b, out_sum_3, out_product_3, drive_pgate)
        `SECTION(out3a, out3b, out_sum_3, out_product_3, V(rfout))
        `SECTION(nmos4a, nmos4b, out_sum_4, out_product_4, drive_gate)
        `SECTION(pmos4a, pmos4b, out_sum_4, out_product_4, drive_pgate)
        `SECTION(out4a, out4b, out_sum_4, out_product_4, V(rfout))
        `SECTION(nmos5a, nmos5b, out_sum_5, out_product_5, drive_gate)
        `SECTION(pmos5a, pmos5b, out_sum_5, out_product_5, drive_pgate)
        `SECTION(out5a, out5b, out_sum_5, out_product_5, V(rfout))
        `SECTION(nmos6a, nmos6b, out_sum_6, out_product_6, drive_gate)
        `SECTION(pmos6a, pmos6b, out_sum_6, out_product_6, drive_pgate)
        `SECTION(out6a, out6b, out_sum_6, out_product_6, V(rfout))
        `SECTION(nmos7a, nmos7b, out_sum_7, out_product_7, drive_gate)
        `SECTION(pmos7a, pmos7b, out_sum_7, out_product_7, drive_pgate)
        `SECTION(out7a, out7b, out_sum_7, out_product_7, V(rfout))
        `SECTION(nmos8a, nmos8b, out_sum_8, out_product_8, drive_gate)
        `SECTION(pmos8a, pmos8b, out_sum_8, out_product_8, drive_pgate)
        `SECTION(out8a, out8b, out_sum_8, out_product_8, V(rfout))
        isc = nmos_d * drive_gate + pmos_d * drive_pgate
            + `RESPONSE(nmos1a, nmos1b, out_product_1, nmos_n0_1, nmos_n1_1)
            + `RESPONSE(pmos1a, pmos1b, out_product_1, pmos_n0_1, pmos_n1_1)
            + `RESPONSE(nmos2a, nmos2b, out_product_2, nmos_n0_2, nmos_n1_2)
            + `RESPONSE(pmos2a, pmos2b, out_product_2, pmos_n0_2, pmos_n1_2)
            + `RESPONSE(nmos3a, nmos3b, out_product_3, nmos_n0_3, nmos_n1_3)
            + `RESPONSE(pmos3a, pmos3b, out_product_3, pmos_n0_3, pmos_n1_3)
            + `RESPONSE(nmos4a, nmos4b, out_product_4, nmos_n0_4, nmos_n1_4)
            + `RESPONSE(pmos4a, pmos4b, out_product_4, pmos_n0_4, pmos_n1_4)
            + `RESPONSE(nmos5a, nmos5b, out_product_5, nmos_n0_5, nmos_n1_5)
            + `RESPONSE(pmos5a, pmos5b, out_product_5, pmos_n0_5, pmos_n1_5)
            + `RESPONSE(nmos6a, nmos6b, out_product_6, nmos_n0_6, nmos_n1_6)
            + `RESPONSE(pmos6a, pmos6b, out_product_6, pmos_n0_6, pmos_n1_6)
            + `RESPONSE(nmos7a, nmos7b, out_product_7, nmos_n0_7, nmos_n1_7)
            + `RESPONSE(pmos7a, pmos7b, out_product_7, pmos_n0_7, pmos_n1_7)
            + `RESPONSE(nmos8a, nmos8b, out_product_8, nmos_n0_8, nmos_n1_8)
            + `RESPONSE(pmos8a, pmos8b, out_product_8, pmos_n0_8, pmos_n1_8);
        yout = yout_d * V(rfout)
            + `RESPONSE(out1a, out1b, out_product_1, yout_n0_1, yout_n1_1)
            + `RESPONSE(out2a, out2b, out_product_2, yout_n0_2, yout_n1_2)
            + `RESPONSE(out3a, out3b, out_product_3, yout_n0_3, yout_n1_3)
            + `RESPONSE(out4a, out4b, out_product_4, yout_n0_4, yout_n1_4)
            + `RESPONSE(out5a, out5b, out_product_5, yout_n0_5, yout_n1_5)
            + `RESPONSE(out6a, out6b, out_product_6, yout_n0_6, yout_n1_6)
            + `RESPONSE(out7a, out7b, out_product_7, yout_n0_7, yout_n1_7)
            + `RESPONSE(out8a, out8b, out_product_8, yout_n0_8, yout_n1_8);
        I(rfout) <+ yout - isc;
    end
endmodule
