# vterm, attempt 3: the host's pin edges slowed tenfold

The row vterm's register part with the host's pin edges slowed from 1 ns to 10 ns, to see
whether the swing follows the pins.

- Run: a deck of the register alone (its flow netlist as the kit's schematic cells, the whole
  bench's pin sequence, ngspice with signoff's start-up file), at tt (design notes, 22).
- Figure: 2.32 V with 10 ns edges against 2.35 V with 1 ns edges, inside the kit's cells.
- Why it stays out of reach: the cells' inner edges are made by their own inverters and the
  flow's port buffers, whatever the pins do; slower pins move the figure by 30 mV.
