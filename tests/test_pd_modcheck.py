# ------------------------------------------------------------------
# test_pd_modcheck.py - PD pull-up against the kit's parameter check
# ------------------------------------------------------------------
"""lna_pd's PD pull-up against the kit's own model parameter check (finding R17).

signoff's start-up file sets ng_nomodcheck, which lets a device whose model bin fails BSIM's
parameter check run on (pfet_01v8 w 0.42 l 20 stops at the ss corner with 'Pclm is not
positive'). Here the cell's deck (tests/cases/lna_pd_modcheck.sp) runs at the five corners with a
start-up file that leaves ng_nomodcheck out: the run must finish, the pull-up must draw a fraction
of a microamp from a pin driven low, and an open pin must stay near VDD.
"""

import re

import pytest

from conftest import CORNERS, ROOT, kit_header, run_ngspice

DECK = ROOT / "tests" / "cases" / "lna_pd_modcheck.sp"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pd_pullup_passes_the_model_check(tmp_path, corner):
    (tmp_path / "hdr.spice").write_text(kit_header(corner))
    deck = DECK.read_text().replace("@HEADER@", str(tmp_path / "hdr.spice")) \
        .replace("@CELL@", str(ROOT / "cells" / "lna_pd.spice")).replace("@VDD@", str(CORNERS[corner][1]))
    figures, log = run_ngspice(tmp_path, deck, modcheck=True)
    assert not re.search(r"fatal|not positive|error", log, re.I), log[-3000:]
    assert set(figures) >= {"ipu_ua", "vfloat_rel"}, log[-3000:]
    assert 0.2 < figures["ipu_ua"] < 1.0
    assert figures["vfloat_rel"] > 0.95
