// ------------------------------------------------------------------
// brume_lna_view_tb.v - behavioural view's test bench
// ------------------------------------------------------------------
// The behavioural view views/brume_lna.v on its pins: reset code 8 with PD floating, a write while
// active held until the next power-down, lock, and a reset while active. Written by the project
// as a test input for tests/test_views.py; prints one line per check and 'failures = N'.
`timescale 1ns / 1ps
module brume_lna_view_tb;
  reg pd, clk, rst_n, we, lock;
  reg [3:0] d;
  wire trim0, trim1, trim2, trim3, locked;
  integer failures = 0;
  brume_lna dut (.rfin(), .rfout(), .vdd(), .vss(), .ibias(), .pd(pd), .clk(clk), .rst_n(rst_n),
                 .we(we), .lock(lock), .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]),
                 .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .locked(locked));
  task check(input [3:0] code, input lk, input [8*24-1:0] what);
    begin
      if ({trim3, trim2, trim1, trim0} !== code || locked !== lk) begin
        failures = failures + 1;
        $display("FAIL %0s: trim %b locked %b, expected %b %b", what,
                 {trim3, trim2, trim1, trim0}, locked, code, lk);
      end else $display("ok %0s", what);
    end
  endtask
  task write(input [3:0] code, input lk);
    begin
      d = code; lock = lk; we = 1; #5 clk = 1; #5 clk = 0; we = 0; lock = 0;
    end
  endtask
  initial begin
    pd = 1'bz; clk = 0; rst_n = 0; we = 0; lock = 0; d = 0;
    #10 check(4'b1000, 0, "reset, PD floating");
    rst_n = 1; pd = 0; #10;
    write(4'b0011, 0); #10 check(4'b1000, 0, "write while active held");
    pd = 1; #10 check(4'b0011, 0, "applied in power-down");
    write(4'b0110, 1); #10 check(4'b0110, 1, "locked write in PD");
    write(4'b1111, 0); #10 check(4'b0110, 1, "write refused, locked");
    pd = 0; #10 rst_n = 0; #10 check(4'b1000, 0, "reset while active");
    rst_n = 1; #10 check(4'b1000, 0, "after reset");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
