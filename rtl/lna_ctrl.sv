// ------------------------------------------------------------------
// lna_ctrl.sv - trim register, lock and power-down gate
// ------------------------------------------------------------------
// trim moves only in power-down: no code step on a running header.
`timescale 1ns / 1ps
module lna_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic       lock,
    input  logic       pd,
    input  logic [3:0] d,
    output logic [3:0] trim,
    output logic       locked,
    output logic       pdc
);
  // Reset code: DAC mid-scale
  localparam logic [3:0] ResetCode = 4'b1000;

  logic [3:0] code;

  // Write-once code and lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= ResetCode;
      locked <= 1'b0;
    end else if (we && !locked) begin
      code   <= d;
      locked <= lock;
    end
  end

  // Core power-down: PD or reset
  assign pdc = pd | ~rst_n;

  // Trim latch, open in power-down
  always_latch begin
    if (pdc) trim <= code;
  end
endmodule
