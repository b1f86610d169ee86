"""The g1 clamp of lna_amp (finding R14): its capacitance, which Cp absorbs, and its leakage.

The clamp's lines are taken from cells/lna_amp.spice as written, so the figures in its comment
(17 fF at tt, 14 to 19 fF over the corners, flat over g1 = 0.55 to 0.70 V) are checked here, and
the transient-friendly rs_int=0 is kept on every unit.
"""

import re

import pytest

from conftest import CORNERS, ROOT, kit_header, run_ngspice

DECK = ROOT / "tests" / "cases" / "clamp_cap.sp"
CELL = ROOT / "cells" / "lna_amp.spice"


def clamp_lines():
    lines = [l for l in CELL.read_text().splitlines() if re.match(r"XDC[LH]\d+ ", l)]
    assert len(lines) == 8, "the clamp is 4 + 4 diode units"
    assert all(l.split()[1:3] in (["vss", "g1"], ["g1", "vdd"]) for l in lines)
    return lines


def test_every_unit_has_no_internal_series_node():
    assert all("rs_int=0" in l.split() for l in clamp_lines())


@pytest.mark.parametrize("corner, low, high", [("tt", 15.5, 18.5), ("ss_hot", 17.5, 20.5),
                                               ("ff_cold", 12.5, 15.5)])
@pytest.mark.parametrize("vg1", [0.55, 0.70])
def test_clamp_capacitance(tmp_path, corner, low, high, vg1):
    (tmp_path / "hdr.spice").write_text(kit_header(corner))
    deck = DECK.read_text().replace("@HEADER@", str(tmp_path / "hdr.spice")) \
        .replace("@VDD@", str(CORNERS[corner][1])).replace("@VG1@", str(vg1)) \
        .replace("@CLAMP@", "\n".join(clamp_lines()))
    figures, log = run_ngspice(tmp_path, deck, modcheck=False)
    assert set(figures) >= {"c_clamp_ff", "g_clamp_us", "i_clamp_na"}, log[-3000:]
    assert low < figures["c_clamp_ff"] < high
    assert abs(figures["g_clamp_us"]) < 0.1
    assert figures["i_clamp_na"] < 1.0
