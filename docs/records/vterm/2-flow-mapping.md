# vterm, attempt 2: the stock flow's mapping, drawn and extracted with the macro

The row vterm on the register as the kit's stock OpenROAD flow placed and routed it (40 cells:
port buffers, clock tree from clkbuf_1 and clkbuf_2, hold buffers), drawn whole with the core
(layout/brume_lna.tcl) and extracted.

- Run: `signoff run signoff/brume_lna.toml` on commit 3726b0e (brume_lna's layout key).
- Figure: vterm_max_v 2.20 V at tt, 2.13 to 2.24 V over the five corners, every time inside the
  register's kit cells (the largest at the reset while active, drain to source of a device of a
  code flip-flop, dfrtp_1, 1.8 to 3.3 ns after RST_N's fall).
- Since, on the macro with the core's own devices mended (design notes, 25): 2.19, 2.19, 2.13,
  2.23 and 2.16 V at tt, ss_cold, ss_hot, ff_cold and ff_hot, still inside the kit's cells,
  while vterm_own over the devices outside them holds at 1.94 V at most.
- Why it stays out of reach: the port buffers and the cells' own inverters set the inner edges;
  the mapping changes which cell swings, not that one does.
