// ------------------------------------------------------------------
// brume_lna.v - macro's behavioural view for chip logic simulation
// ------------------------------------------------------------------
// brume_lna: the macro's behavioural view, for a chip's logic simulation. The trim register's
// function on the macro's pins, as rtl/lna_ctrl.sv builds it (reset code 8, a write with lock
// freezes the code until reset, trim0..trim3 follow the written code only while the core is
// powered down: PD high or RST_N low); the analog pins (RFIN, RFOUT, IBIAS) and the supplies
// are wires that nothing drives here. Plain Verilog-2005, self-contained; the core's power-down
// (PD or not RST_N) is visible as the internal net pdc. A floating PD pin reads as power-down in
// silicon (its weak pull-up): here a z or x on PD opens the latch like a 1.
`timescale 1ns / 1ps
module brume_lna (
    inout  wire rfin,
    inout  wire rfout,
    inout  wire vdd,
    inout  wire vss,
    inout  wire ibias,
    input  wire pd,
    input  wire clk,
    input  wire rst_n,
    input  wire we,
    input  wire lock,
    input  wire d0,
    input  wire d1,
    input  wire d2,
    input  wire d3,
    output reg  trim0,
    output reg  trim1,
    output reg  trim2,
    output reg  trim3,
    output reg  locked
);
  reg [3:0] code;
  // the weak pull-up: anything but a driven 0 powers down
  wire pd_pin = (pd === 1'b0) ? 1'b0 : 1'b1;
  wire pdc = pd_pin | ~rst_n;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= 4'b1000;
      locked <= 1'b0;
    end else if (we && !locked) begin
      code   <= {d3, d2, d1, d0};
      locked <= lock;
    end
  end

  always @(pdc or code) begin
    if (pdc) {trim3, trim2, trim1, trim0} = code;
  end
endmodule
