// ------------------------------------------------------------------
// trim_current.va - stand-in for the model's trim interface
// ------------------------------------------------------------------
// A stand-in for the Verilog-A model's trim interface only (module lna_model, terminals rfin rfout
// vdd vss t0 t1 t2 t3), written by the project as a test input for the logic bench
// (tests/test_logic_bench.py): the trim pins decoded by the model's smooth threshold and the supply
// current i_unit*(n_fixed + code) + i_buf, nothing of the amplifier. With reversed = 1 it weighs
// the bits in the wrong order (t0 the MSB), a known slip for the bench to count.
`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, vdd, vss, t0, t1, t2, t3);
    inout rfin, rfout, vdd, vss, t0, t1, t2, t3;
    electrical rfin, rfout, vdd, vss, t0, t1, t2, t3;
    parameter real v_smooth = 0.05 from (0:inf);
    parameter real i_unit = 21.5e-6 from (0:inf);
    parameter real n_fixed = 8 from [0:inf);
    parameter real i_buf = 0.15e-3 from [0:inf);
    parameter integer reversed = 0 from [0:1];
    real bit0, bit1, bit2, bit3, code;

    analog begin
        bit0 = 0.5*(1 + tanh((V(t0, vss) - 0.5*V(vdd, vss))/v_smooth));
        bit1 = 0.5*(1 + tanh((V(t1, vss) - 0.5*V(vdd, vss))/v_smooth));
        bit2 = 0.5*(1 + tanh((V(t2, vss) - 0.5*V(vdd, vss))/v_smooth));
        bit3 = 0.5*(1 + tanh((V(t3, vss) - 0.5*V(vdd, vss))/v_smooth));
        if (reversed)
            code = 8*bit0 + 4*bit1 + 2*bit2 + bit3;
        else
            code = bit0 + 2*bit1 + 4*bit2 + 8*bit3;
        I(vdd, vss) <+ i_unit*(n_fixed + code) + i_buf;
        // no signal path: RFIN and RFOUT each 1 kohm to vss
        I(rfin, vss) <+ V(rfin, vss)/1e3;
        I(rfout, vss) <+ V(rfout, vss)/1e3;
    end
endmodule
