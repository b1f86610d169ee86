# ------------------------------------------------------------------
# test_lef.py - the macro's LEF as a router reads it
# ------------------------------------------------------------------
"""The macro's LEF as a chip's router reads it (finding R38 of the design review).

Every routing layer (li1, met1 to met5) must be closed over the whole SIZE outline: the OBS
rectangles and the pin shapes of that layer together cover it (the area of their union inside
the outline equals the outline's). Each pin carries its direction and use as the port table of
the README gives them.

The reader is tested here on small LEF texts written for it (tests/cases/lef_*.lef): a closed
macro, one with an uncovered strip, one with a wrong direction, a cut file. The built LEF
(build/layout/brume_lna.lef, from `make gds`) is tested by `make leftest`, which passes it with
--lef; the plain pytest run, before the layout is built, leaves that test out (deselected). A
missing or unreadable LEF fails it.
"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
GRID = 1000          # LEF coordinates in um, to integer nm

# Ports: name -> (DIRECTION, USE)
PORTS = {name: ("INPUT", "SIGNAL")
         for name in ("pd", "clk", "rst_n", "we", "lock", "d0", "d1", "d2", "d3")}
PORTS.update({name: ("OUTPUT", "SIGNAL") for name in ("trim0", "trim1", "trim2", "trim3", "locked")})
PORTS.update({"rfin": ("INPUT", "ANALOG"), "rfout": ("OUTPUT", "ANALOG"),
              "ibias": ("INPUT", "ANALOG"), "vdd": ("INOUT", "POWER"),
              "vss": ("INOUT", "GROUND")})


class LefError(ValueError):
    """A LEF text this reader cannot take as one macro."""


def read_lef(text: str) -> dict:
    """One MACRO's SIZE, its pins (direction, use, shapes by layer) and its OBS shapes by layer;
    rectangles as integer nm (x1, y1, x2, y2)."""
    words = re.sub(r"#[^\n]*", " ", text).replace(";", " ; ").split()
    macro = {"size": None, "pins": {}, "obs": {}}
    i, n, name = 0, len(words), None

    def rect(k: int) -> tuple[tuple[int, int, int, int], int]:
        try:
            x1, y1, x2, y2 = (round(float(w) * GRID) for w in words[k:k + 4])
        except (ValueError, IndexError):
            raise LefError(f"a RECT with no four numbers near word {k}") from None
        if words[k + 4:k + 5] != [";"] or x2 <= x1 or y2 <= y1:
            raise LefError(f"a garbled RECT near word {k}")
        return (x1, y1, x2, y2), k + 5

    def shapes(k: int, into: dict, end: str) -> int:
        """LAYER ... RECT ... lines up to the word end; returns the index after it."""
        layer = None
        while k < n and words[k] != end:
            if words[k] == "LAYER":
                layer = words[k + 1].lower()
                k += 3
            elif words[k] == "RECT":
                if layer is None:
                    raise LefError("a RECT before any LAYER")
                r, k = rect(k + 1)
                into.setdefault(layer, []).append(r)
            else:
                k += 1
        if k >= n:
            raise LefError(f"no {end} closing a shape list")
        return k + 1

    while i < n:
        w = words[i]
        if w == "MACRO":
            if name is not None:
                raise LefError("more than one MACRO")
            name = words[i + 1]
            i += 2
        elif w == "SIZE" and name is not None:
            try:
                if words[i + 2] != "BY" or words[i + 4] != ";":
                    raise ValueError
                macro["size"] = (round(float(words[i + 1]) * GRID), round(float(words[i + 3]) * GRID))
            except (ValueError, IndexError):
                raise LefError("a garbled SIZE") from None
            i += 5
        elif w == "PIN":
            pin_name = words[i + 1].lower()
            pin = {"direction": None, "use": None, "shapes": {}}
            i += 2
            while i + 1 < n and not (words[i] == "END" and words[i + 1].lower() == pin_name):
                if words[i] == "DIRECTION":
                    pin["direction"] = words[i + 1]
                    i += 2
                elif words[i] == "USE":
                    pin["use"] = words[i + 1]
                    i += 2
                elif words[i] == "PORT":
                    i = shapes(i + 1, pin["shapes"], "END")
                else:
                    i += 1
            if i + 1 >= n:
                raise LefError(f"pin {pin_name} is not closed")
            macro["pins"][pin_name] = pin
            i += 2
        elif w == "OBS":
            i = shapes(i + 1, macro["obs"], "END")
        elif w == "END" and name is not None and words[i + 1:i + 2] == [name]:
            if macro["size"] is None:
                raise LefError(f"macro {name} has no SIZE")
            return macro
        else:
            i += 1
    raise LefError("no complete MACRO (missing, or the file is cut)")


def union_area(rects: list[tuple[int, int, int, int]], box: tuple[int, int, int, int]) -> int:
    """The area of the union of rects inside box, by vertical slabs between their x edges."""
    bx1, by1, bx2, by2 = box
    clipped = [(max(x1, bx1), max(y1, by1), min(x2, bx2), min(y2, by2)) for x1, y1, x2, y2 in rects]
    clipped = [r for r in clipped if r[2] > r[0] and r[3] > r[1]]
    xs = sorted({x for r in clipped for x in (r[0], r[2])})
    area = 0
    for xa, xb in zip(xs, xs[1:]):
        spans = sorted((r[1], r[3]) for r in clipped if r[0] <= xa and r[2] >= xb)
        covered, top = 0, None
        for y1, y2 in spans:
            if top is None or y1 > top:
                covered += y2 - y1
                top = y2
            elif y2 > top:
                covered += y2 - top
                top = y2
        area += covered * (xb - xa)
    return area


def open_area(macro: dict, layer: str) -> int:
    """The outline's area (nm²) that neither OBS nor a pin shape of this layer covers."""
    w, h = macro["size"]
    rects = list(macro["obs"].get(layer, []))
    for pin in macro["pins"].values():
        rects += pin["shapes"].get(layer, [])
    return w * h - union_area(rects, (0, 0, w, h))


def check(macro: dict, ports: dict) -> list[str]:
    """Every miss: an open area on a routing layer, a pin missing, extra, or with a wrong
    direction or use."""
    misses = []
    for layer in LAYERS:
        gap = open_area(macro, layer)
        if gap > 0:
            misses.append(f"{layer}: {gap / GRID ** 2:.4f} um2 of the outline open")
    for name, (direction, use) in ports.items():
        pin = macro["pins"].get(name)
        if pin is None:
            misses.append(f"pin {name} missing")
            continue
        if (pin["direction"], pin["use"]) != (direction, use):
            misses.append(f"pin {name}: {pin['direction']} {pin['use']}, not {direction} {use}")
    for name in sorted(set(macro["pins"]) - set(ports)):
        misses.append(f"pin {name} not in the port table")
    return misses


# ---- reader on small LEF texts ----
SMALL = {"a": ("INPUT", "SIGNAL"), "y": ("OUTPUT", "ANALOG")}


def case(name: str) -> dict:
    return read_lef((CASES / name).read_text())


def test_closed_macro_passes():
    macro = case("lef_closed.lef")
    assert macro["size"] == (10000, 8000)
    assert check(macro, SMALL) == []


def test_uncovered_strip_is_caught():
    """met3's OBS stops 0.5 um short of the top edge: 10 x 0.5 um open."""
    misses = check(case("lef_strip.lef"), SMALL)
    assert misses == ["met3: 5.0000 um2 of the outline open"]


def test_wrong_direction_is_caught():
    misses = check(case("lef_wrong_direction.lef"), SMALL)
    assert misses == ["pin y: INPUT ANALOG, not OUTPUT ANALOG"]


def test_union_counts_overlaps_once():
    # Overlap counted once: 7
    assert union_area([(0, 0, 2, 2), (1, 1, 3, 3)], (0, 0, 3, 3)) == 7
    assert union_area([(1, 1, 3, 3), (0, 0, 2, 2)], (0, 0, 3, 3)) == 7
    assert union_area([(0, 0, 2, 2)], (1, 0, 3, 3)) == 2


def test_cut_or_garbled_lef_fails():
    text = (CASES / "lef_closed.lef").read_text()
    with pytest.raises(LefError):
        read_lef(text[: len(text) // 2])
    with pytest.raises(LefError):
        read_lef(text.replace("RECT 0.000 0.000 10.000 8.000 ;", "RECT 0.000 0.000 ten 8.000 ;", 1))
    with pytest.raises(LefError):
        read_lef("")


# ---- the built macro (make leftest) ----
@pytest.mark.built_lef
def test_built_lef(built_lef):
    try:
        text = Path(built_lef).read_text()
    except OSError as err:
        pytest.fail(f"the built LEF {built_lef} cannot be read: {err.strerror} (make gds)")
    macro = read_lef(text)
    assert check(macro, PORTS) == []
