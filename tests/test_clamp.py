# ------------------------------------------------------------------
# test_clamp.py - g1 clamp's capacitance and leakage
# ------------------------------------------------------------------
"""The g1 clamp of lna_amp (finding R14): its capacitance, which Cp absorbs, and its leakage.

The clamp's lines are taken from cells/lna_amp.spice as written, so the figures in its comment
(9.6 fF at tt, 8.7 to 10.6 fF over the corners, flat over g1 = 0.55 to 0.70 V) are checked here,
and every unit is a MOS whose gate, source and bulk sit on the rail it clamps to.
"""

import re

import pytest

from conftest import CORNERS, ROOT, kit_header, run_ngspice

DECK = ROOT / "tests" / "cases" / "clamp_cap.sp"
CELL = ROOT / "cells" / "lna_amp.spice"


def clamp_lines():
    lines = [l for l in CELL.read_text().splitlines() if re.match(r"XCL[NP]\d+ ", l)]
    assert len(lines) == 8, "the clamp is 4 + 4 MOS units"
    return lines


def test_every_unit_is_off_with_its_gate_on_its_rail():
    for line in clamp_lines():
        nodes, model = line.split()[1:5], line.split()[5]
        rail = "vss" if "nfet" in model else "vdd"
        assert nodes == ["g1", rail, rail, rail], line


@pytest.mark.parametrize("corner, low, high", [("tt", 9.0, 10.2), ("ss_hot", 9.9, 11.1),
                                               ("ff_cold", 8.1, 9.3)])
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
