// ==============================================================================
// aaf4.va                    Behavioural model of the fourth-order filter
// ==============================================================================
// The four integrators of the leapfrog, in the differential form of aaf.va:
// every internal node carries p less n, each resistor pair appears once with
// the value of one side, and its noise current is 8kT/R. A crossed branch
// brings the negative of its state to the summing node. Each string is a tee
// of two halves with two thirds of its body capacitance in the middle, which
// gives it the phase lag w R C / 6 of a uniform line. Its noise sits across
// the half at the source, four times as dense, so that it reaches the
// summing node at full value below the line's corner. This OpenVAF gave a wrong
// AC response with the noise on the half at the summing node and a ddt at
// the middle node.

`include "disciplines.vams"
`include "constants.vams"

module aaf4(inp, inn, outp, outn);

inout inp, inn, outp, outn;
electrical inp, inn, outp, outn;

// differential input, summing nodes, op-amp states, outputs, input noise
electrical vi;

// middle of each resistor string, where its body capacitance is lumped
electrical min1, md1, mf12, m21, m23, m32, m34, m43, md4;
electrical s1, a1, v1, e1;
electrical s2, a2, v2, e2;
electrical s3, a3, v3, e3;
electrical s4, a4, v4, e4;

// trim code and trimmed capacitance
parameter integer code   = 3       from [0:7];
parameter real    cfixed = 7.411p  from (0:inf);
parameter real    cbit0  = 0.5294p from [0:inf);
parameter real    cbit1  = 1.0588p from [0:inf);
parameter real    cbit2  = 2.1176p from [0:inf);

// resistor network, one side of each pair, and source
parameter real rin1 = 25.8k  from (0:inf);
parameter real rsrc = 1k     from [0:inf);
parameter real rd1  = 53.6k  from (0:inf);
parameter real rf12 = 53.6k  from (0:inf);
parameter real r21  = 129k   from (0:inf);
parameter real r23  = 129k   from (0:inf);
parameter real r32  = 129k   from (0:inf);
parameter real r34  = 129k   from (0:inf);
parameter real r43  = 53.6k  from (0:inf);
parameter real rd4  = 53.6k  from (0:inf);

// body capacitance of the strings, per ohm of resistance, since every string
// is made of one unit
parameter real cbody = 0     from [0:inf);

// op-amp 1
parameter real a01  = 1000   from (0:inf);
parameter real gbw1 = 10e6   from (0:inf);
parameter real vos1 = 0;
parameter real vn1  = 22e-9  from [0:inf);
parameter real fk1  = 12e3   from [0:inf);

// op-amp 2
parameter real a02  = 1000   from (0:inf);
parameter real gbw2 = 10e6   from (0:inf);
parameter real vos2 = 0;
parameter real vn2  = 22e-9  from [0:inf);
parameter real fk2  = 12e3   from [0:inf);

// op-amp 3
parameter real a03  = 1000   from (0:inf);
parameter real gbw3 = 10e6   from (0:inf);
parameter real vos3 = 0;
parameter real vn3  = 22e-9  from [0:inf);
parameter real fk3  = 12e3   from [0:inf);

// op-amp 4
parameter real a04  = 1000   from (0:inf);
parameter real gbw4 = 10e6   from (0:inf);
parameter real vos4 = 0;
parameter real vn4  = 22e-9  from [0:inf);
parameter real fk4  = 12e3   from [0:inf);

real c, r1, fourkt, wp1, wp2, wp3, wp4, vcm;

analog begin

    // C(code) = cfixed + b0 cbit0 + b1 cbit1 + b2 cbit2, the same in all four
    c = cfixed + (code % 2) * cbit0 + ((code / 2) % 2) * cbit1 + ((code / 4) % 2) * cbit2;

    // the on-chip input resistor in series with the source
    r1 = rin1 + rsrc;
    fourkt = 4 * `P_K * $temperature;

    // single-pole op-amps, A(s) = a0 / (1 + s a0 / (2 pi gbw))
    wp1 = 2 * `M_PI * gbw1 / a01;
    wp2 = 2 * `M_PI * gbw2 / a02;
    wp3 = 2 * `M_PI * gbw3 / a03;
    wp4 = 2 * `M_PI * gbw4 / a04;

    // input
    V(vi) <+ V(inp, inn);
    vcm = (V(inp) + V(inn)) / 2;

    // integrator 1, g1 dV1/dt = Vi - V1 - V2: input crossed, V1 and V2 straight
    I(s1, min1) <+ V(s1, min1) / (r1 / 2);
    I(min1) <+ (V(min1) + V(vi)) / (r1 / 2) + white_noise(8 * fourkt / r1, "rin1")
        + 2.0 / 3.0 * cbody * r1 * ddt(V(min1));
    I(s1, md1) <+ V(s1, md1) / (rd1 / 2);
    I(md1) <+ (V(md1) - V(v1)) / (rd1 / 2) + white_noise(8 * fourkt / rd1, "rd1")
        + 2.0 / 3.0 * cbody * rd1 * ddt(V(md1));
    I(s1, mf12) <+ V(s1, mf12) / (rf12 / 2);
    I(mf12) <+ (V(mf12) - V(v2)) / (rf12 / 2) + white_noise(8 * fourkt / rf12, "rf12")
        + 2.0 / 3.0 * cbody * rf12 * ddt(V(mf12));
    I(s1) <+ c * ddt(V(s1) - V(v1));

    // op-amp 1, V1 = -A (S1 + vos1 + en1)
    V(e1) <+ white_noise(vn1 * vn1, "op1") + flicker_noise(vn1 * vn1 * fk1, 1, "op1_flicker");
    I(a1) <+ V(a1) + ddt(V(a1)) / wp1 + a01 * (V(s1) + vos1 + V(e1));
    V(v1) <+ V(a1);

    // integrator 2, g2 dV2/dt = V1 - V3: V1 crossed, V3 straight
    I(s2, m21) <+ V(s2, m21) / (r21 / 2);
    I(m21) <+ (V(m21) + V(v1)) / (r21 / 2) + white_noise(8 * fourkt / r21, "r21")
        + 2.0 / 3.0 * cbody * r21 * ddt(V(m21));
    I(s2, m23) <+ V(s2, m23) / (r23 / 2);
    I(m23) <+ (V(m23) - V(v3)) / (r23 / 2) + white_noise(8 * fourkt / r23, "r23")
        + 2.0 / 3.0 * cbody * r23 * ddt(V(m23));
    I(s2) <+ c * ddt(V(s2) - V(v2));

    // op-amp 2, V2 = -A (S2 + vos2 + en2)
    V(e2) <+ white_noise(vn2 * vn2, "op2") + flicker_noise(vn2 * vn2 * fk2, 1, "op2_flicker");
    I(a2) <+ V(a2) + ddt(V(a2)) / wp2 + a02 * (V(s2) + vos2 + V(e2));
    V(v2) <+ V(a2);

    // integrator 3, g3 dV3/dt = V2 - V4: V2 crossed, V4 straight
    I(s3, m32) <+ V(s3, m32) / (r32 / 2);
    I(m32) <+ (V(m32) + V(v2)) / (r32 / 2) + white_noise(8 * fourkt / r32, "r32")
        + 2.0 / 3.0 * cbody * r32 * ddt(V(m32));
    I(s3, m34) <+ V(s3, m34) / (r34 / 2);
    I(m34) <+ (V(m34) - V(v4)) / (r34 / 2) + white_noise(8 * fourkt / r34, "r34")
        + 2.0 / 3.0 * cbody * r34 * ddt(V(m34));
    I(s3) <+ c * ddt(V(s3) - V(v3));

    // op-amp 3, V3 = -A (S3 + vos3 + en3)
    V(e3) <+ white_noise(vn3 * vn3, "op3") + flicker_noise(vn3 * vn3 * fk3, 1, "op3_flicker");
    I(a3) <+ V(a3) + ddt(V(a3)) / wp3 + a03 * (V(s3) + vos3 + V(e3));
    V(v3) <+ V(a3);

    // integrator 4, g4 dV4/dt = V3 - V4: V3 crossed, V4 straight
    I(s4, m43) <+ V(s4, m43) / (r43 / 2);
    I(m43) <+ (V(m43) + V(v3)) / (r43 / 2) + white_noise(8 * fourkt / r43, "r43")
        + 2.0 / 3.0 * cbody * r43 * ddt(V(m43));
    I(s4, md4) <+ V(s4, md4) / (rd4 / 2);
    I(md4) <+ (V(md4) - V(v4)) / (rd4 / 2) + white_noise(8 * fourkt / rd4, "rd4")
        + 2.0 / 3.0 * cbody * rd4 * ddt(V(md4));
    I(s4) <+ c * ddt(V(s4) - V(v4));

    // op-amp 4, V4 = -A (S4 + vos4 + en4)
    V(e4) <+ white_noise(vn4 * vn4, "op4") + flicker_noise(vn4 * vn4 * fk4, 1, "op4_flicker");
    I(a4) <+ V(a4) + ddt(V(a4)) / wp4 + a04 * (V(s4) + vos4 + V(e4));
    V(v4) <+ V(a4);

    // outputs about the input common mode, as the CMFB holds them
    V(outp) <+ vcm + V(v4) / 2;
    V(outn) <+ vcm - V(v4) / 2;

end

endmodule
