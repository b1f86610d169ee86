// lna_ctrl: brume-lna's trim register. It holds the 4-bit bias trim code that drives lna_dac's
// t0..t3 (trim[0] the LSB, one header unit; trim[3] eight units).
// - rst_n low (asynchronous): code 4'b1000, the DAC's mid-scale, and unlocked. The register keeps
//   nothing across a reset: the host writes the stored code again, with lock set.
// - Rising clk with we = 1 while unlocked: trim <= d and locked <= lock.
// - Once locked, every write is refused until the next reset.
// Five flip-flops: four for the code (bit 3 with an asynchronous set, bits 2..0 with an
// asynchronous clear) and one for the lock.
`timescale 1ns / 1ps
module lna_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic       lock,
    input  logic [3:0] d,
    output logic [3:0] trim,
    output logic       locked
);
  localparam logic [3:0] ResetCode = 4'b1000;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim   <= ResetCode;
      locked <= 1'b0;
    end else if (we && !locked) begin
      trim   <= d;
      locked <= lock;
    end
  end
endmodule
