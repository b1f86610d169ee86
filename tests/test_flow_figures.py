# ------------------------------------------------------------------
# test_flow_figures.py - flow bench figures on known reports
# ------------------------------------------------------------------
"""flow/figures.sh, the flow bench's figures, on reports written here with known answers: the
violations summed from the three reports, the worse slack of the two corners whichever comes
first, and a missing or garbled report refused."""

import re
import subprocess

import pytest

from conftest import ROOT

ROUTE_DRC = """violation type: Short
	srcs: net_a net_b
	bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met1
violation type: Metal Spacing
	srcs: net_c
	bbox = ( 3.0, 2.0 ) - ( 3.2, 2.1 ) on Layer met2
"""
ROUTE_LOG = """[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def _work(tmp_path, slack_lines, route_drc=ROUTE_DRC, drc_count="3\n", route_log=ROUTE_LOG):
    reports = tmp_path / "reports" / "sky130hd" / "lna_ctrl" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "lna_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for path, text in [(reports / "5_route_drc.rpt", route_drc), (reports / "6_drc_count.rpt", drc_count),
                       (logs / "5_2_route.log", route_log),
                       (tmp_path / "slack.log", "OpenROAD banner\n" + "\n".join(slack_lines) + "\n")]:
        if text is not None:
            path.write_text(text)
    return tmp_path


def _figures(work):
    out = subprocess.run(["bash", str(ROOT / "flow" / "figures.sh"), str(work)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}
    return out.returncode, figures, out.stdout + out.stderr


SLOW_FIRST = ["setup_slack_slow_ns = 2.5000", "hold_slack_slow_ns = 0.3000",
              "setup_slack_fast_ns = 7.2500", "hold_slack_fast_ns = -0.0400"]
FAST_FIRST = ["setup_slack_fast_ns = -1.5000", "hold_slack_fast_ns = 0.9000",
              "setup_slack_slow_ns = 4.0000", "hold_slack_slow_ns = 0.1200"]


def test_violations_add_up_and_the_worse_corner_counts(tmp_path):
    code, figures, log = _figures(_work(tmp_path, SLOW_FIRST))
    assert code == 0, log
    # 2 route violations, 3 DRC markers, 1 antenna net (the last check, not the first's 4)
    assert figures["violations"] == 6, log
    assert figures["setup_slack_ns"] == 2.5 and figures["hold_slack_ns"] == -0.04, log


def test_the_worse_corner_counts_in_the_other_order(tmp_path):
    code, figures, log = _figures(_work(tmp_path, FAST_FIRST, route_drc="", drc_count="0\n",
                                        route_log="[INFO ANT-0002] Found 0 net violations.\n"))
    assert code == 0, log
    assert figures["violations"] == 0, log
    assert figures["setup_slack_ns"] == -1.5 and figures["hold_slack_ns"] == 0.12, log


@pytest.mark.parametrize("change", [
    {"route_drc": None}, {"drc_count": None}, {"drc_count": "three\n"}, {"route_log": None},
    {"route_log": "[INFO GRT-0012] Found 0 antenna violations.\n"},
])
def test_a_missing_or_garbled_report_is_refused(tmp_path, change):
    code, figures, log = _figures(_work(tmp_path, SLOW_FIRST, **change))
    assert code != 0 and not figures, log


@pytest.mark.parametrize("slack", [
    SLOW_FIRST[:3],                                           # one corner's hold missing
    SLOW_FIRST + ["setup_slack_slow_ns = 1.0000"],            # a corner twice
    [s.replace("2.5000", "nan") for s in SLOW_FIRST],         # not a number
    [],
])
def test_missing_or_garbled_slack_is_refused(tmp_path, slack):
    code, figures, log = _figures(_work(tmp_path, slack))
    assert code != 0 and not figures, log
