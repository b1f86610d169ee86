// ------------------------------------------------------------------
// lna_ctrl_cosim.sv - d_cosim wrapper of the trim register
// ------------------------------------------------------------------
// The deck's node lists run MSB first.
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
