# vterm, attempt 1: the register as Yosys mapped it

The row vterm (the oxide bar over every thin-oxide device of the macro, 1.95 V at most) on the
register as Yosys mapped rtl/lna_ctrl.sv: 15 sky130_fd_sc_hd cells as the kit's schematic
netlists, no port buffers, no clock tree, beside the extracted core on the macro top.

- Run: `signoff sim signoff/brume_lna.toml whole --corner tt --samples 0`, before the register
  went through the stock flow (design notes, 22).
- Figure: vterm_max_v 2.27 V at tt, inside a flip-flop of the kit (a node between two stacked
  devices swinging past a rail at the cell's own edge).
- Why it stays out of reach: the swing is the kit's cell netlist charged by BSIM4's quasi-static
  channel-charge partition; every flip-flop, latch and mux of sky130_fd_sc_hd has such stacks,
  and the register needs them. The next attempt is the flow's own mapping (2-flow-mapping.md).
