// ------------------------------------------------------------------
// lna_ctrl_reset_tb.sv - reset test, fails on unknown outputs
// ------------------------------------------------------------------
// d_cosim starts its outputs at zero: only plain Icarus sees x.
`timescale 1ns / 1ps
module lna_ctrl_reset_tb;
  logic clk, rst_n, we, lock, pd;
  logic [3:0] d;
  logic [3:0] trim;
  logic locked, pdc;
  int unknown_outputs = 0;
  int reset_failures = 0;
  int checks = 0;
  bit clock_on = 1'b0;

  lna_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .we(we),
      .lock(lock),
      .pd(pd),
      .d(d),
      .trim(trim),
      .locked(locked),
      .pdc(pdc)
  );

  // 50 MHz clock, held first
  initial clk = 1'b0;
  always #10 if (clock_on) clk = ~clk;

  // Count unknowns and wrong values
  task automatic check(input string what, input logic [3:0] code, input logic lk,
                       input logic pc);
    checks++;
    foreach (trim[i]) if ($isunknown(trim[i])) unknown_outputs++;
    if ($isunknown(locked)) unknown_outputs++;
    if ($isunknown(pdc)) unknown_outputs++;
    if (trim !== code || locked !== lk || pdc !== pc) begin
      reset_failures++;
      $display("check %0d (%s) at %0t: trim %b locked %b pdc %b, expected %b %b %b: FAIL", checks,
               what, $time, trim, locked, pdc, code, lk, pc);
    end else begin
      $display("check %0d (%s) at %0t: trim %b locked %b pdc %b", checks, what, $time, trim,
               locked, pdc);
    end
  endtask

  initial begin
    // Reset, inputs unknown, no clock
    rst_n = 1'b0;
    we = 1'bx;
    lock = 1'bx;
    pd = 1'bx;
    d = 4'bxxxx;
    #5 check("reset, clock stopped, inputs unknown", 4'b1000, 1'b0, 1'b1);
    // Clock starts, reset held
    clock_on = 1'b1;
    #45 check("reset, clock running, inputs unknown", 4'b1000, 1'b0, 1'b1);
    // Release: amplifier active
    we = 1'b0;
    lock = 1'b0;
    pd = 1'b0;
    d = 4'b0000;
    #3 rst_n = 1'b1;
    #60 check("released, active, idle for three edges", 4'b1000, 1'b0, 1'b0);
    // Locked write while active: held
    @(negedge clk) begin
      we = 1'b1;
      lock = 1'b1;
      d = 4'b0011;
    end
    @(negedge clk) we = 1'b0;
    #1 check("written 3 with lock while active: held", 4'b1000, 1'b1, 1'b0);
    // PD rises: code applied
    pd = 1'b1;
    #2 check("PD high: 3 applied", 4'b0011, 1'b1, 1'b1);
    // Reset while active
    #2 pd = 1'b0;
    we = 1'b1;
    d = 4'b1100;
    #2 rst_n = 1'b0;
    #2 check("reset while active from locked, clock running", 4'b1000, 1'b0, 1'b1);
    #40 check("reset held, write pending", 4'b1000, 1'b0, 1'b1);
    @(negedge clk) begin
      we = 1'b0;
      rst_n = 1'b1;
    end
    #50 check("released again, active, idle", 4'b1000, 1'b0, 1'b0);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", reset_failures);
    $finish;
  end
endmodule
