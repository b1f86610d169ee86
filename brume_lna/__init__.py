# ------------------------------------------------------------------
# __init__.py - measurements of the brume-lna benches
# ------------------------------------------------------------------
"""Measurements of the brume-lna benches.

Each module reads a file that ngspice writes with ``wrdata`` (``set wr_singlescale`` and
``set wr_vecnames``) and prints its figures as ``name = number`` lines:

- ``wrdata``: the reader, strict about every malformed or non-finite entry.
- ``stability``: Rollett K (least) and |Delta| (greatest) from S-parameters over a band.
- ``twotone``: input IP3 from a two-tone transient, worse of the two IM3 sides.
- ``noise``: noise figure from ``.noise`` spectra, source at 290 K.

``logic_cells`` writes the trim register as the stock flow routed it, the kit's cells for SPICE
(cells/lna_ctrl.spice).

``records`` writes the Monte Carlo and crossings records (docs/mc.md, docs/crossings.md) from what
``signoff sim`` leaves (values.csv, its output, the runs' logs).
"""
