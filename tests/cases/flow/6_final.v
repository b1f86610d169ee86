// A test input written by the project (tests/test_lna_ctrl_cells.py), in the form of the stock
// flow's final netlist: lna_ctrl's ports, escaped names, a bus, a pin left open, a tap and a fill
// cell in the netlist (no devices), cells in Liberty's pin order.
module lna_ctrl (clk,
    lock,
    locked,
    pd,
    pdc,
    rst_n,
    we,
    d,
    trim);
 input clk;
 input lock;
 output locked;
 input pd;
 output pdc;
 input rst_n;
 input we;
 input [3:0] d;
 output [3:0] trim;

 wire net1;
 wire \code[0] ;

 sky130_fd_sc_hd__nand2b_1 _12_ (.Y(pdc),
    .B(rst_n),
    .A_N(pd));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk));
 sky130_fd_sc_hd__dfrtp_1 \code[0]$_DFFE_PN0P_  (.D(d[0]),
    .Q(\code[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__dlxtp_1 \trim[0]$_DLATCH_P_  (.D(\code[0] ),
    .Q(trim[0]),
    .GATE(pdc));
 sky130_fd_sc_hd__buf_1 input1 (.A(lock),
    .X(net1));
 sky130_fd_sc_hd__buf_1 output9 (.A(net1),
    .X(locked));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
endmodule
