// lna_ctrl: brume-lna's trim register. It holds the 4-bit bias trim code that drives lna_dac's
// t0..t3 (trim[0] the LSB, one header unit; trim[3] eight units), and the core's power-down.
// - rst_n low (asynchronous): code 4'b1000, the DAC's mid-scale, and unlocked. The register keeps
//   nothing across a reset: the host writes the stored code again, with lock set.
// - Rising clk with we = 1 while unlocked: code <= d and locked <= lock.
// - Once locked, every write is refused until the next reset.
// - pdc, the core's power-down, is the PD pin or a reset: pd | ~rst_n. A reset while the
//   amplifier runs therefore powers the core down, and it wakes at the reset code.
// - trim follows the code through a latch open only while pdc is high: a code written while the
//   amplifier runs is held and reaches the DAC at the next power-down, so no code step ever
//   lands on a running header (design notes, 17 and 20).
// Five flip-flops (bit 3 with an asynchronous set, bits 2..0 and the lock with an asynchronous
// clear), four latches and the power-down gate.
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
  localparam logic [3:0] ResetCode = 4'b1000;

  logic [3:0] code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= ResetCode;
      locked <= 1'b0;
    end else if (we && !locked) begin
      code   <= d;
      locked <= lock;
    end
  end

  assign pdc = pd | ~rst_n;

  always_latch begin
    if (pdc) trim <= code;
  end
endmodule
