# ------------------------------------------------------------------
# test_records.py - Monte Carlo and crossings records on hand-written runs
# ------------------------------------------------------------------
"""The Monte Carlo and crossings records, on the hand-written runs in tests/cases/records.

Known answers of the three mc samples: trim codes 9, 8, 10 (mean 9, sigma 1); gain 25.0, 26.0,
27.5 dB (mean 26.1667, sigma sqrt(3.16667/2) = 1.2583); S11 -28.0, -31.5, -25.25 dB (mean -28.25,
sigma sqrt(19.625/2) = 3.1325); NF 3.0, 2.9, 3.1 dB (mean 3.0, sigma 0.1). The noise bench's
codes are 9, 8, 11: two of three agree with the ac bench's.
"""

import math
import shutil
from pathlib import Path

import pytest

from brume_lna import records
from brume_lna.records import RecordError

CASES = Path(__file__).resolve().parent / "cases" / "records"
CROSS = ["runs/cross_ok", "runs/cross_miss", "runs/cross_fail"]


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A copy of the test project, as the current folder (the writer runs from a project's root)."""
    copy = tmp_path / "project"
    shutil.copytree(CASES, copy)
    monkeypatch.chdir(copy)
    return copy


def mc(samples=3):
    case = records.read_case("runs/mc", ["ac", "noise"])
    return records.mc_record(case, records.read_config(case.config), samples)


def crossings(folders=CROSS):
    cases = [records.read_case(folder, ["ac", "supply"]) for folder in folders]
    return records.crossings_record(cases, records.read_config, ["ac", "supply"])


def table_line(text, first, section=""):
    """The cells of the one table line that starts with first (in the named section, if given)."""
    if section:
        text = text.split(f"## {section}\n", 1)[1].split("\n## ", 1)[0]
    found = [line for line in text.splitlines() if line.startswith(f"| {first} |")]
    assert len(found) == 1, first
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_spread_known_answer_in_both_orders():
    for values in ([25.0, 26.0, 27.5], [27.5, 26.0, 25.0]):
        got = records.spread(values)
        assert (got["n"], got["min"], got["max"]) == (3, 25.0, 27.5)
        assert got["mean"] == pytest.approx(26.16667, abs=1e-5)
        assert got["sigma"] == pytest.approx(1.25831, abs=1e-5)


def test_spread_needs_two_finite_values():
    for values in ([1.0], [], [1.0, math.nan]):
        with pytest.raises(RecordError):
            records.spread(values)


def test_worst_case_in_both_orders():
    s11 = {"name": "s11", "max": -10}
    gain = {"name": "gain", "min": 16}
    assert records.worst_case(s11, [("a", -12.0), ("b", -9.0)]) == ("b", -9.0)
    assert records.worst_case(s11, [("b", -9.0), ("a", -12.0)]) == ("b", -9.0)
    assert records.worst_case(gain, [("a", 16.5), ("b", 20.0)]) == ("a", 16.5)
    assert records.worst_case(gain, [("b", 20.0), ("a", 16.5)]) == ("a", 16.5)
    with pytest.raises(RecordError):
        records.worst_case({"name": "spread"}, [("a", 1.0)])
    with pytest.raises(RecordError):
        records.worst_case(gain, [])


def test_mc_record_known_answers(root):
    text, ok = mc()
    assert ok
    assert table_line(text, "trim code")[2:7] == ["3", "8", "10", "9.00", "1.00"]
    assert table_line(text, "gain at 403 MHz (dB)")[2:8] == ["3", "25.000", "27.500", "26.16667", "1.2583", "25.700"]
    assert table_line(text, "S11, worst over 401 to 406 MHz (dB)")[2:7] == ["3", "-31.50", "-25.25", "-28.2500", "3.132"]
    assert table_line(text, "noise figure at 403 MHz (dB)")[2:8] == ["3", "2.900", "3.100", "3.00000", "0.1000", "2.940"]
    assert table_line(text, "samples")[1:] == ["0"] * 8 + ["1", "1", "1"] + ["0"] * 5
    assert "found the same code in 2 of 3 samples" in text
    assert "Netlist: schematic lna_core" in text
    assert "`signoff sim signoff/lna.toml ac noise --corner tt --samples 3 -j 2 --out runs/mc/sim`" in text
    assert table_line(text, "nf_stretch")[2] == "missed on the schematic (stretch)"


def test_mc_sample_count_must_match(root):
    with pytest.raises(RecordError, match="--samples 4"):
        mc(4)


def test_mc_log_and_values_csv_must_agree(root):
    log = root / "runs/mc/sim/spec/ac/tt_sample_2/run.log"
    log.write_text(log.read_text().replace("gain_db = 26.0", "gain_db = 26.5"))
    with pytest.raises(RecordError, match="sample 2"):
        mc()


@pytest.mark.parametrize("path, old, new", [
    ("runs/mc/sim/spec/noise/tt_sample_3/post.log", "nf_db = 3.1", "nf_db = 3.1x"),
    ("runs/mc/sim/spec/noise/tt_sample_3/post.log", "nf_db = 3.1", "nf = 3.1"),
    ("runs/mc/sim/spec/ac/tt_sample_1/run.log", "trim_code = 9", "trim_code = 9\ntrim_code = 10"),
    ("runs/mc/sim/spec/values.csv", "25.0,dB", "25.0;dB"),
    ("runs/mc/sim/spec/values.csv", "row,where", "row,place"),
    ("runs/mc/stdout", "row gain,", "row gain? "),
    ("runs/mc/exit", "0", "zero"),
    ("runs/mc/command", "--out runs/mc/sim", ""),
])
def test_mc_garbled_input_fails(root, path, old, new):
    file = root / path
    assert old in file.read_text()
    file.write_text(file.read_text().replace(old, new, 1))
    with pytest.raises(RecordError):
        mc()


@pytest.mark.parametrize("path", ["runs/mc/sim/spec/values.csv", "runs/mc/stdout", "runs/mc/seconds",
                                  "runs/mc/sim/spec/noise/tt_sample_2/post.log",
                                  "runs/mc/sim/spec/ac/tt_sample_3/run.log"])
def test_mc_missing_input_fails(root, path):
    (root / path).unlink()
    with pytest.raises(RecordError):
        mc()


def test_a_failed_run_that_signoff_reports_is_recorded(root):
    (root / "runs/mc/sim/spec/noise/tt_sample_2/post.log").unlink()
    out = root / "runs/mc/stdout"
    out.write_text(out.read_text().replace(
        "noise tt mismatch: trim_end=0, trim_code=8..11(sigma 1.53), nf_db=2.9..3.1(sigma 0.1)",
        "noise tt mismatch: 1 of 3 runs failed: ngspice: Timestep too small; see x/run.log"))
    (root / "runs/mc/exit").write_text("1\n")
    text, ok = mc()
    assert not ok
    assert "- noise: 1 of 3 runs gave no figures (samples 2): 1 of 3 runs failed" in text
    assert table_line(text, "noise figure at 403 MHz (dB)")[2] == "2"


def test_exit_code_must_agree_with_the_output(root):
    (root / "runs/mc/exit").write_text("1\n")
    with pytest.raises(RecordError, match="exit 1"):
        mc()


def test_crossings_record(root):
    text, ok = crossings()
    assert not ok
    assert table_line(text, "cross_ok", "Cases")[1] == "ss_lowrc_cold: ss, res low, cap low, 1.71 V, -20 C"
    assert table_line(text, "cross_miss", "Cases")[1] == "ss_hot: ss, res high, cap high, 1.71 V, 85 C, lext_scale = 0.95"
    assert table_line(text, "cross_fail", "Cases")[1] == "tt: tt, res typical, cap typical, 1.71 V, 27 C"
    assert table_line(text, "cross_ok", "Cases")[2:6] == ["2, 2", "2", "0", "0"]
    assert table_line(text, "cross_miss", "Cases")[2:6] == ["0, 0", "1", "1", "0"]  # idd: tt only
    assert table_line(text, "cross_fail", "Cases")[2:6] == ["9, -", "2", "1", "supply"]
    assert "| cross_ok | supply | idd_ma | 0.71 | idd | <= 0.65 mA | missed (held at tt only) |" in text
    assert "- cross_miss, ac: row s11 missed (limit <= -10 dB): -8.6 dB" in text
    assert "- cross_miss: the trim search ended at an end of its range (trim_end = 1) in ac (code 0), supply (code 0)" in text
    assert "- cross_fail, supply: the run failed: ngspice: Timestep too small" in text
    assert "- cross_fail, supply: row idd not measured (limit <= 0.65 mA): none: the supply run failed" in text
    assert "| cross_fail | supply | idd_ma | none: the supply run failed | idd | <= 0.65 mA | not measured |" in text
    assert "Netlist: schematic lna_core" in text


def test_crossings_worst_case_in_both_orders(root):
    for folders in (CROSS, CROSS[::-1]):
        text, _ = crossings(folders)
        assert table_line(text, "s11")[2:] == ["-8.6 dB", "cross_miss"]
        assert table_line(text, "gain")[2:] == ["21.2 dB", "cross_miss"]
        # idd binds only at tt: cross_miss (ss_hot) and cross_ok are left out, cross_fail has none
        assert all(not line.startswith("| idd |") for line in text.split("## Each figure")[0].splitlines())


def test_crossings_all_met(root):
    text, ok = crossings(["runs/cross_ok"])
    assert ok
    assert "Nothing: every run gave its figures" in text


def test_netlist_from_the_layout_key(root):
    config = records.read_config("signoff/lna.toml")
    assert records.netlist_of(config) == "schematic"
    config["library"]["layout"] = "layout/{cell}.gds"
    assert records.netlist_of(config) == "extracted (layout key)"
    assert records.netlist_of({"cell": [{"name": "lna_core", "layout": "x.gds"}]}) == "extracted (layout key)"
    assert records.netlist_of({"cell": [{"name": "lna_buf", "layout": "x.gds"}]}) == "schematic"


def test_netlist_must_agree_with_what_signoff_simulated(root):
    limits = root / "signoff/lna.toml"
    limits.write_text(limits.read_text().replace('schematic = "cells/{cell}.spice"',
                                                 'schematic = "cells/{cell}.spice"\nlayout = "layout/{cell}.gds"'))
    with pytest.raises(RecordError, match="extracted"):
        mc()


def test_crossings_missing_or_garbled_input_fails(root):
    (root / "runs/cross_ok/sim/spec/values.csv").unlink()
    with pytest.raises(RecordError, match="values.csv"):
        crossings()
    shutil.copytree(CASES / "runs/cross_ok", root / "runs/cross_ok", dirs_exist_ok=True)
    out = root / "runs/cross_miss/stdout"
    out.write_text(out.read_text().replace("supply ss_hot lext_scale=0.95: ", "supply ss_hot lext_scale=0.95 "))
    with pytest.raises(RecordError, match="no summary line for bench supply"):
        crossings()


def test_main_writes_nothing_on_bad_input(root, capsys):
    (root / "runs/mc/sim/spec/values.csv").write_text("garbage\n")
    out = root / "mc.md"
    assert records.main(["mc", "runs/mc", "--samples", "3", "--out", str(out)]) == 2
    assert not out.exists()
    assert "records:" in capsys.readouterr().err


def test_main_exit_codes(root):
    out = root / "mc.md"
    assert records.main(["mc", "runs/mc", "--samples", "3", "--out", str(out)]) == 0
    assert out.read_text().startswith("# brume-lna: Monte Carlo record")
    out = root / "crossings.md"
    assert records.main(["crossings", *CROSS, "--benches", "ac,supply", "--out", str(out)]) == 1
    assert "## What missed or stopped working" in out.read_text()
