# A test input written by the project (tests/test_lna_ctrl_cells.py), in the form of the stock
# flow's final DEF: a few placed cells, a tap, fill and decap cell, escaped names. Hand-written,
# not a flow output.
VERSION 5.8 ;
DESIGN lna_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 80040 43520 ) ;
COMPONENTS 10 ;
    - _12_ sky130_fd_sc_hd__nand2b_1 + PLACED ( 10120 5440 ) N ;
    - clkload0 sky130_fd_sc_hd__clkbuf_1 + SOURCE TIMING + PLACED ( 31740 19040 ) FS ;
    - code\[0\]$_DFFE_PN0P_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 10120 10880 ) N ;
    - trim\[0\]$_DLATCH_P_ sky130_fd_sc_hd__dlxtp_1 + PLACED ( 12880 16320 ) N ;
    - input1 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 22080 10880 ) N ;
    - output9 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 41400 8160 ) FS ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 5520 5440 ) N ;
    - FILLER_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 5980 5440 ) N ;
    - FILLER_1 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 6440 5440 ) N ;
    - DECAP_0 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 10120 27200 ) N ;
END COMPONENTS
END DESIGN
