// ==============================================================================
// aaf.va                     Behavioural model of the anti-alias filter
// ==============================================================================
// Every internal node carries a differential quantity (p less n), so each
// resistor and capacitor pair of the circuit appears once with its own value,
// and the noise current of a pair is 8kT/R.

`include "disciplines.vams"
`include "constants.vams"

module aaf(inp, inn, outp, outn);

inout inp, inn, outp, outn;
electrical inp, inn, outp, outn;

// differential input, summing nodes, op-amp states, outputs, input noise
electrical vi, s1, a1, v1, s2, a2, v2, e1, e2;

// trim code and trimmed capacitance
parameter integer code   = 3       from [0:7];
parameter real    cfixed = 7.411p  from (0:inf);
parameter real    cbit0  = 0.5294p from [0:inf);
parameter real    cbit1  = 1.0588p from [0:inf);
parameter real    cbit2  = 2.1176p from [0:inf);

// resistor network and source
parameter real rin   = 49k  from (0:inf);
parameter real rsrc  = 1k   from [0:inf);
parameter real rdamp = 50k  from (0:inf);
parameter real rfb   = 50k  from (0:inf);
parameter real r2    = 100k from (0:inf);

// op-amp 1
parameter real a01  = 1000   from (0:inf);
parameter real gbw1 = 13e6   from (0:inf);
parameter real vos1 = 0;
parameter real vn1  = 15e-9  from [0:inf);
parameter real fk1  = 25e3   from [0:inf);

// op-amp 2
parameter real a02  = 1000   from (0:inf);
parameter real gbw2 = 13e6   from (0:inf);
parameter real vos2 = 0;
parameter real vn2  = 15e-9  from [0:inf);
parameter real fk2  = 25e3   from [0:inf);

real c, r1, fourkt, wp1, wp2, vcm;

analog begin

    // C(code) = cfixed + b0 cbit0 + b1 cbit1 + b2 cbit2
    c = cfixed + (code % 2) * cbit0 + ((code / 2) % 2) * cbit1 + ((code / 4) % 2) * cbit2;

    // R1 is the on-chip input resistor in series with the source
    r1 = rin + rsrc;
    fourkt = 4 * `P_K * $temperature;

    // single-pole op-amps, A(s) = a0 / (1 + s a0 / (2 pi gbw))
    wp1 = 2 * `M_PI * gbw1 / a01;
    wp2 = 2 * `M_PI * gbw2 / a02;

    // input
    V(vi) <+ V(inp, inn);
    vcm = (V(inp) + V(inn)) / 2;

    // integrator 1: input crossed, damping and output feedback straight
    I(s1) <+ (V(s1) + V(vi)) / r1     + white_noise(2 * fourkt / r1, "r1");
    I(s1) <+ (V(s1) - V(v1)) / rdamp  + white_noise(2 * fourkt / rdamp, "rdamp");
    I(s1) <+ (V(s1) - V(v2)) / rfb    + white_noise(2 * fourkt / rfb, "rfb");
    I(s1) <+ c * ddt(V(s1) - V(v1));

    // op-amp 1, V1 = -A (S1 + vos1 + en1)
    V(e1) <+ white_noise(vn1 * vn1, "op1") + flicker_noise(vn1 * vn1 * fk1, 1, "op1_flicker");
    I(a1) <+ V(a1) + ddt(V(a1)) / wp1 + a01 * (V(s1) + vos1 + V(e1));
    V(v1) <+ V(a1);

    // integrator 2: V1 crossed
    I(s2) <+ (V(s2) + V(v1)) / r2     + white_noise(2 * fourkt / r2, "r2");
    I(s2) <+ c * ddt(V(s2) - V(v2));

    // op-amp 2, V2 = -A (S2 + vos2 + en2)
    V(e2) <+ white_noise(vn2 * vn2, "op2") + flicker_noise(vn2 * vn2 * fk2, 1, "op2_flicker");
    I(a2) <+ V(a2) + ddt(V(a2)) / wp2 + a02 * (V(s2) + vos2 + V(e2));
    V(v2) <+ V(a2);

    // outputs about the input common mode, as the CMFB holds them
    V(outp) <+ vcm + V(v2) / 2;
    V(outn) <+ vcm - V(v2) / 2;

end

endmodule
