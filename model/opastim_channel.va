// ---------------------------------------------------------------------------
// opastim_channel.va             behavioural model of one stimulator channel
// ---------------------------------------------------------------------------
// The model stands for the bias and the stage together. The benches pass
// every parameter that their block runs measure, at the same corner and
// mismatch draw, on the model card. The defaults are designed values, and
// only tau_wake, the headroom voltages, r_short and vwidth keep them in
// every bench. The dnl bench holds the output at vret at trim code 8 in
// operating points, where the trim map, conductances and edge constants do
// not act. The phases follow cath and anod in either order and with any gap
// between them, because each has its own lag.

`include "constants.vams"
`include "disciplines.vams"

// Smooth logic level, 0 to 1 about half the reference
`define level(x, reference, width) (0.5 * (1.0 + tanh(((x) - 0.5 * (reference)) / (width))))
`define blend(low, high, s) ((low) + ((high) - (low)) * (s))

module opastim_channel(out, vret, en, cath, anod, short, code0, code1, code2, code3, code4,
                       trim0, trim1, trim2, trim3, vdd, vccd, vss);
    inout out, vret, vdd, vccd, vss;
    input en, cath, anod, short, code0, code1, code2, code3, code4;
    input trim0, trim1, trim2, trim3;
    electrical out, vret, en, cath, anod, short, code0, code1, code2, code3, code4;
    electrical trim0, trim1, trim2, trim3, vdd, vccd, vss;
    electrical en_state, cath_state, anod_state;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    // bit currents, cathodic, each bit alone with the output at vret (A)
    parameter real ibit0 = 3.16e-6  from (0:inf);
    parameter real ibit1 = 6.32e-6  from (0:inf);
    parameter real ibit2 = 12.64e-6 from (0:inf);
    parameter real ibit3 = 25.28e-6 from (0:inf);
    parameter real ibit4 = 50.56e-6 from (0:inf);

    // anodic over cathodic current at trim code 8, at codes 1 to 31 (1)
    parameter real ratio1  = 1.0 from (0:inf);
    parameter real ratio2  = 1.0 from (0:inf);
    parameter real ratio4  = 1.0 from (0:inf);
    parameter real ratio8  = 1.0 from (0:inf);
    parameter real ratio16 = 1.0 from (0:inf);
    parameter real ratio31 = 1.0 from (0:inf);

    // anodic current at code 31 and trim code N over that at trim code 8
    // (1), designed map 0.94 + 0.0075 N
    parameter real trim_ratio0  = 0.9400 from (0:inf);
    parameter real trim_ratio1  = 0.9475 from (0:inf);
    parameter real trim_ratio2  = 0.9550 from (0:inf);
    parameter real trim_ratio3  = 0.9625 from (0:inf);
    parameter real trim_ratio4  = 0.9700 from (0:inf);
    parameter real trim_ratio5  = 0.9775 from (0:inf);
    parameter real trim_ratio6  = 0.9850 from (0:inf);
    parameter real trim_ratio7  = 0.9925 from (0:inf);
    parameter real trim_ratio8  = 1.0000 from (0:inf);
    parameter real trim_ratio9  = 1.0075 from (0:inf);
    parameter real trim_ratio10 = 1.0150 from (0:inf);
    parameter real trim_ratio11 = 1.0225 from (0:inf);
    parameter real trim_ratio12 = 1.0300 from (0:inf);
    parameter real trim_ratio13 = 1.0375 from (0:inf);
    parameter real trim_ratio14 = 1.0450 from (0:inf);
    parameter real trim_ratio15 = 1.0525 from (0:inf);

    // output conductance at code 31 and trim code 8 (S), designed bound
    // of 25 MOhm a side; it scales with the current at other codes
    parameter real gcath = 40e-9;
    parameter real ganod = 40e-9;

    // voltage across each side at which its current is 0.5 % low (V),
    // designed cascode-pair headroom
    parameter real vhead_cath = 0.5 from (0:inf);
    parameter real vhead_anod = 0.5 from (0:inf);

    // charge delay of each phase edge, the lag's time constant (s)
    parameter real tau_cath_on  = 300e-9 from (0:inf);
    parameter real tau_cath_off = 50e-9  from (0:inf);
    parameter real tau_anod_on  = 300e-9 from (0:inf);
    parameter real tau_anod_off = 50e-9  from (0:inf);

    // shorting path from out to vret (Ohm), transmission gate and a poly
    // resistor of 3.5 to 6 kOhm
    parameter real r_short = 4.4e3 from (0:inf);

    // wake lag from en (s), designed bias-node settling of 1.2 us to 2 %
    parameter real tau_wake = 300e-9 from (0:inf);

    // width of the smooth input thresholds (V), a modelling constant far
    // under the logic swing
    parameter real vwidth = 0.05 from (0:inf);

    real vlogic, vsupply, voffset;
    real u_en, u_cath, u_anod, u_short;
    real b0, b1, b2, b3, b4, t0, t1, t2, t3;
    real isum, ifull, ratio, trim_ratio;
    real t_00, t_01, t_10, t_11, t_0, t_1;
    real i_cath, i_anod;

    analog begin
        vlogic  = V(vccd, vss);
        vsupply = V(vdd, vss);
        voffset = V(out, vret);

        // inputs
        u_en    = `level(V(en, vss),    vlogic, vwidth);
        u_cath  = `level(V(cath, vss),  vlogic, vwidth);
        u_anod  = `level(V(anod, vss),  vlogic, vwidth);
        u_short = `level(V(short, vss), vlogic, vwidth);
        b0 = `level(V(code0, vss), vlogic, vwidth);
        b1 = `level(V(code1, vss), vlogic, vwidth);
        b2 = `level(V(code2, vss), vlogic, vwidth);
        b3 = `level(V(code3, vss), vlogic, vwidth);
        b4 = `level(V(code4, vss), vlogic, vwidth);
        t0 = `level(V(trim0, vss), vsupply, vwidth);
        t1 = `level(V(trim1, vss), vsupply, vwidth);
        t2 = `level(V(trim2, vss), vsupply, vwidth);
        t3 = `level(V(trim3, vss), vsupply, vwidth);

        // lags; each phase rises with its on constant and falls with its
        // off constant, so the charge lost at its edges is their difference
        I(en_state) <+ V(en_state) - u_en;
        I(en_state) <+ tau_wake * ddt(V(en_state));
        I(cath_state) <+ V(cath_state) - u_cath;
        I(cath_state) <+ `blend(tau_cath_off, tau_cath_on, u_cath) * ddt(V(cath_state));
        I(anod_state) <+ V(anod_state) - u_anod;
        I(anod_state) <+ `blend(tau_anod_off, tau_anod_on, u_anod) * ddt(V(anod_state));

        // DAC
        isum  = b0 * ibit0 + b1 * ibit1 + b2 * ibit2 + b3 * ibit3 + b4 * ibit4;
        ifull = ibit0 + ibit1 + ibit2 + ibit3 + ibit4;

        // mirror ratio, piecewise linear in the logarithm of the current
        if (isum <= ibit0)
            ratio = ratio1;
        else if (isum <= ibit1)
            ratio = `blend(ratio1, ratio2, ln(isum / ibit0) / ln(ibit1 / ibit0));
        else if (isum <= ibit2)
            ratio = `blend(ratio2, ratio4, ln(isum / ibit1) / ln(ibit2 / ibit1));
        else if (isum <= ibit3)
            ratio = `blend(ratio4, ratio8, ln(isum / ibit2) / ln(ibit3 / ibit2));
        else if (isum <= ibit4)
            ratio = `blend(ratio8, ratio16, ln(isum / ibit3) / ln(ibit4 / ibit3));
        else if (isum < ifull)
            ratio = `blend(ratio16, ratio31, ln(isum / ibit4) / ln(ifull / ibit4));
        else
            ratio = ratio31;

        // trim, multilinear in the four bits
        t_00 = `blend(`blend(trim_ratio0,  trim_ratio1,  t0), `blend(trim_ratio2,  trim_ratio3,  t0), t1);
        t_01 = `blend(`blend(trim_ratio4,  trim_ratio5,  t0), `blend(trim_ratio6,  trim_ratio7,  t0), t1);
        t_10 = `blend(`blend(trim_ratio8,  trim_ratio9,  t0), `blend(trim_ratio10, trim_ratio11, t0), t1);
        t_11 = `blend(`blend(trim_ratio12, trim_ratio13, t0), `blend(trim_ratio14, trim_ratio15, t0), t1);
        t_0 = `blend(t_00, t_01, t2);
        t_1 = `blend(t_10, t_11, t2);
        trim_ratio = `blend(t_0, t_1, t3);

        // output conductance about vret, headroom to each rail
        i_cath = isum * (1.0 + gcath / ifull * voffset)
               * tanh(3.0 * V(out, vss) / vhead_cath);
        i_anod = isum * ratio * trim_ratio * (1.0 - ganod / (ifull * ratio31) * voffset)
               * tanh(3.0 * V(vdd, out) / vhead_anod);

        I(out, vss) <+ V(en_state) * V(cath_state) * i_cath;
        I(vdd, out) <+ V(en_state) * V(anod_state) * i_anod;

        // shorting path, whether awake or asleep
        I(out, vret) <+ u_short * V(out, vret) / r_short;
    end
endmodule
