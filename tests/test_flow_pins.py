# ------------------------------------------------------------------
# test_flow_pins.py - trim register's fixed pin places
# ------------------------------------------------------------------
"""The register's fixed pins (flow/lna_ctrl_pins.tcl), which the stock flow places and the macro top
(layout/brume_lna.tcl) wires to by the same file: every port of lna_ctrl once, each on a routing
track of its layer (so that the flow moves none), inside the die of flow/config.mk and touching
its edge, none overlapping another.
"""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

PORTS = {"clk", "rst_n", "we", "lock", "pd", "d[0]", "d[1]", "d[2]", "d[3]",
         "trim[0]", "trim[1]", "trim[2]", "trim[3]", "locked", "pdc"}
# the kit's routing tracks (the flow's make_tracks.tcl): offset and pitch across the pin's edge
TRACKS = {"met2": (0.23, 0.46), "met3": (0.34, 0.68)}


def _pins():
    """Each place_pin of the file as (name, layer, x1, y1, x2, y2), in um (run in tclsh)."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    script = ("proc place_pin {args} { puts [list [dict get $args -pin_name] [dict get $args -layer] "
              "{*}[dict get $args -location] {*}[dict get $args -pin_size]] }\n"
              "source {%s}\n" % (ROOT / "flow" / "lna_ctrl_pins.tcl"))
    run = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=30,
                         check=True)
    pins = []
    for line in run.stdout.splitlines():
        name, layer, x, y, w, h = line.replace("{", "").replace("}", "").split()
        x, y, w, h = (float(v) for v in (x, y, w, h))
        pins.append((name, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2))
    return pins


def _die():
    text = (ROOT / "flow" / "config.mk").read_text()
    values = re.search(r"^export DIE_AREA = (.*)$", text, re.M).group(1).split()
    return [float(v) for v in values]


PINS = _pins()


def test_every_port_once():
    names = [p[0] for p in PINS]
    assert sorted(names) == sorted(PORTS)


@pytest.mark.parametrize("pin", PINS, ids=[p[0] for p in PINS])
def test_pin_on_a_track_at_the_die_edge(pin):
    name, layer, x1, y1, x2, y2 = pin
    dx1, dy1, dx2, dy2 = _die()
    assert dx1 <= x1 and x2 <= dx2 and dy1 <= y1 and y2 <= dy2, f"{name} is not inside the die"
    offset, pitch = TRACKS[layer]
    if layer == "met2":           # vertical: top or bottom edge, centred on an x track
        assert y1 == pytest.approx(dy1) or y2 == pytest.approx(dy2), name
        centre = (x1 + x2) / 2
    else:                         # horizontal: left or right edge, centred on a y track
        assert x1 == pytest.approx(dx1) or x2 == pytest.approx(dx2), name
        centre = (y1 + y2) / 2
    steps = (centre - offset) / pitch
    assert steps == pytest.approx(round(steps), abs=1e-6), f"{name} at {centre} is off the track"


def test_pins_apart():
    for i, a in enumerate(PINS):
        for b in PINS[i + 1:]:
            if a[1] != b[1]:
                continue
            apart = a[4] + 0.14 <= b[2] or b[4] + 0.14 <= a[2] or \
                a[5] + 0.14 <= b[3] or b[5] + 0.14 <= a[3]
            assert apart, f"{a[0]} and {b[0]} overlap or touch"
