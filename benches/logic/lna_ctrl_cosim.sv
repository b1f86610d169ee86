// The wrapper that ngspice's d_cosim runs in Icarus (benches/logic.sp): one input and one output
// vector, as d_cosim passes them. In the deck's node lists the first node is each vector's most
// significant bit: [clk rst_n we lock pd d3 d2 d1 d0] and [locked pdc trim3 trim2 trim1 trim0].
`timescale 1ns / 1ps
module lna_ctrl_cosim (
    input  logic [8:0] pins_in,
    output logic [5:0] pins_out
);
  lna_ctrl u_ctrl (
      .clk   (pins_in[8]),
      .rst_n (pins_in[7]),
      .we    (pins_in[6]),
      .lock  (pins_in[5]),
      .pd    (pins_in[4]),
      .d     (pins_in[3:0]),
      .trim  (pins_out[3:0]),
      .locked(pins_out[5]),
      .pdc   (pins_out[4])
  );
endmodule
