// ------------------------------------------------------------------
// lna.va - behavioural model of the amplifier core
// ------------------------------------------------------------------
// lna_model: the behavioural model of brume-lna (lna_core with its trim DAC and buffer), for the
// records too long for the transistors and for the logic's bench. Small-signal about the operating
// point (every node of the model rests at 0 V against vss), with one cubic term, one white noise
// current and the supply current of the trimmed header.
//
//   rfin --Cdc-- g1 --+-- Cp -- vss
//                     +-- RF || Cgd -- out --+-- gm(I)*(v1 + c3*v1^3), ro(I), Cout -- vss
//                                            +-- buffer: a_buf/(1 + j f/f_buf) --> rfout (a voltage)
//
// With Zo = ro || 1/(jw Cout) the core's input impedance at g1 is
//   Zin = [(RF || 1/(jw Cgd)) + Zo] / (1 + gm*Zo),
// which at low frequency is the specification's Rin = (RF + ro)/(1 + gm*ro); Cp and Cdc then turn it
// into the impedance at the RFIN pin. gm and ro follow the header current as power laws, fitted at
// other codes and frequencies than the ones the model is judged at (finding R24 of the design review;
// the fits are brume_lna/model.py's). The parameters' defaults are the fit at tt on the extracted core
// (`signoff sim signoff/brume_lna.toml model --corner tt --samples 0`); the fit overwrites them at each
// corner. The buffer's output is a voltage: its gain and pole were fitted with RFOUT on the 0.3 pF next
// stage, so the model holds for that load.
//
// Trim: each pin is decoded by a smooth threshold at half the supply (no transition, cross or timer,
// which OpenVAF compiles and gets wrong):
//   bit_k = 0.5*(1 + tanh((V(tk, vss) - V(vdd, vss)/2)/v_smooth)),  code = bit0 + 2 bit1 + 4 bit2 + 8 bit3
// and the model draws i_hdr + i_buf from vdd to vss, with i_hdr = i_unit*(n_fixed + code), so a
// bench reads the code back from the supply current: code = (I - i_buf)/i_unit - n_fixed.

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, vdd, vss, t0, t1, t2, t3);
    inout rfin, rfout, vdd, vss, t0, t1, t2, t3;
    electrical rfin, rfout, vdd, vss, t0, t1, t2, t3;
    electrical g1, out, bp;

    // trim decode and supply current
    parameter real v_smooth = 0.05 from (0:inf);      // V, the threshold's width
    parameter real i_unit = 21.45e-6 from (0:inf);    // A, one header unit
    parameter real n_fixed = 8 from [0:inf);          // header units always on
    parameter real i_buf = 0.195e-3 from [0:inf);     // A, the rest: buffer sink, Iref diode, nbias copy
    // the core: gm = gm_ref*(i_hdr/i_ref)^gm_exp, ro = ro_ref*(i_hdr/i_ref)^(-ro_exp)
    parameter real i_ref = 0.307e-3 from (0:inf);     // A, where gm_ref and ro_ref hold
    parameter real gm_ref = 9.89e-3 from (0:inf);     // S, gmn + k*gmp seen from g1 (vcore held)
    parameter real gm_exp = 0.851;
    parameter real ro_ref = 3.40e3 from (0:inf);      // ohm, ro1 || ro2 (vcore held)
    parameter real ro_exp = 0.828;
    parameter real rf = 16.68e3 from (0:inf);         // ohm, the feedback resistor RF
    parameter real cgd = 115.8e-15 from [0:inf);      // F, g1 to out (Cgd of M1, of M2 through Cg2)
    parameter real cout = 381e-15 from [0:inf);       // F, at out (drains, wiring, the buffer's Cc)
    parameter real cp = 2.39e-12 from [0:inf);        // F, g1 to vss (Cp units, Cgs, clamp, wiring)
    parameter real cdc = 42.1e-12 from (0:inf);       // F, the DC block, RFIN to g1
    parameter real c3 = -117;                         // 1/V^2, cubic term of the core's transconductance
    parameter real gamma_n = 1.46 from [0:inf);       // white noise current at out: 4kT*gamma_n*gm
    // the buffer into the 0.3 pF next stage
    parameter real a_buf = 0.784;                     // V/V, out to RFOUT below its pole
    parameter real f_buf = 1.69e9 from (0:inf);       // Hz, its pole

    real bit0, bit1, bit2, bit3, code, i_hdr, gm, ro, v1;

    analog begin
        bit0 = 0.5*(1 + tanh((V(t0, vss) - 0.5*V(vdd, vss))/v_smooth));
        bit1 = 0.5*(1 + tanh((V(t1, vss) - 0.5*V(vdd, vss))/v_smooth));
        bit2 = 0.5*(1 + tanh((V(t2, vss) - 0.5*V(vdd, vss))/v_smooth));
        bit3 = 0.5*(1 + tanh((V(t3, vss) - 0.5*V(vdd, vss))/v_smooth));
        code = bit0 + 2*bit1 + 4*bit2 + 8*bit3;
        i_hdr = i_unit*(n_fixed + code);
        I(vdd, vss) <+ i_hdr + i_buf;

        gm = gm_ref*pow(i_hdr/i_ref, gm_exp);
        ro = ro_ref*pow(i_hdr/i_ref, -ro_exp);
        v1 = V(g1, vss);

        // input: Cdc, then Cp at g1
        I(rfin, g1) <+ cdc*ddt(V(rfin, g1));
        I(g1, vss) <+ cp*ddt(v1);
        // feedback: RF (with its thermal noise) and Cgd, g1 to out
        I(g1, out) <+ V(g1, out)/rf + cgd*ddt(V(g1, out));
        I(g1, out) <+ white_noise(4*`P_K*$temperature/rf, "rf");
        // output node: gm with its cubic term, ro, Cout, and the transistors' white noise current
        I(out, vss) <+ gm*(v1 + c3*v1*v1*v1) + V(out, vss)/ro + cout*ddt(V(out, vss));
        I(out, vss) <+ white_noise(4*`P_K*$temperature*gamma_n*gm, "core");

        // buffer: bp = a_buf*v(out)/(1 + s/(2 pi f_buf)), a node normalised to 1 S; RFOUT follows it
        I(bp, vss) <+ V(bp, vss) - a_buf*V(out, vss);
        I(bp, vss) <+ ddt(V(bp, vss))/(2*`M_PI*f_buf);
        V(rfout, vss) <+ V(bp, vss);
    end
endmodule
