# ------------------------------------------------------------------
# test_run_verdict.py - make run's verdict on written logs
# ------------------------------------------------------------------
"""brume_lna.run_verdict: make run's verdict from signoff sim's output and signoff/pending."""

from brume_lna.run_verdict import main

LOG = """\
ac tt: trim_end=0, trim_code=7, s11_max_db=-31.8, gain_db=24.5
whole tt: trim_code=7, gain_db=24.19, startup_us=1.136, vterm_max_v=2.1955 and 11 more
row gain, met: 24.5 dB (at least 16) at tt
row function_tt, met: 24.19 dB (at least 16) at tt
row vterm, missed: 2.1955 V (at most 1.95) at tt
row trim_code, measured: 7 at tt
Not a sign-off. Configured netlists; runs in build/run/sim/spec
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain | at least 16 | 24.5 | dB | tt | 24.5 | 24.5 | met |
| Whole circuit | at least 16 | 24.19 | dB | tt | 24.19 | 24.19 | met |
| Oxide | at most 1.95 | 2.1955 | V | tt | 2.1955 | 2.1955 | missed |
| Trim code |  | 7 |  | tt | 7 | 7 | measured |
"""

PENDING = """\
# comment lines and keys with no colon are the project's own
brume_lna:spec:vterm    the oxide bar over the register's kit cells, three attempts recorded
brume_mix               the mixer, not built yet
"""


def run(tmp_path, log=LOG, table=TABLE, pending=PENDING, name="brume_lna"):
    (tmp_path / "sim.log").write_text(log)
    (tmp_path / "table.md").write_text(table)
    (tmp_path / "pending").write_text(pending)
    return main([str(tmp_path / "sim.log"), "--table", str(tmp_path / "table.md"),
                 "--pending", str(tmp_path / "pending"), "--name", name])


def test_a_miss_on_the_list_passes_and_is_printed(tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "OPEN: row vterm missed: 2.1955 V (at most 1.95) at tt" in out
    assert "pending brume_lna:spec:vterm: the oxide bar" in out
    assert "make run: OPEN (1 of 4 rows missed" in out


def test_a_miss_not_on_the_list_fails(tmp_path, capsys):
    assert run(tmp_path, pending="brume_lna:spec:vtherm  a near miss of the row's name\n") == 1
    assert "FAIL: row vterm missed and not on signoff/pending" in capsys.readouterr().out


def test_the_list_of_another_configuration_does_not_cover(tmp_path):
    assert run(tmp_path, pending="brume_macro:spec:vterm  another configuration's row\n") == 1
    assert run(tmp_path, name="brume_macro") == 1


def test_wildcards_and_a_whole_check(tmp_path):
    assert run(tmp_path, pending="brume_*:spec:vt*  any vterm row\n") == 0
    assert run(tmp_path, pending="brume_lna:spec  every row\n") == 0
    assert run(tmp_path, pending="brume_lna:faults:vterm  another check\n") == 1


def test_nothing_missed_passes(tmp_path, capsys):
    log = LOG.replace("row vterm, missed", "row vterm, met")
    assert run(tmp_path, log=log, table=TABLE.replace("| missed |", "| met |"), pending="") == 0
    assert "every one of 4 rows met or measured" in capsys.readouterr().out


def test_a_crash_fails(tmp_path, capsys):
    # Crash: no closing line
    log = LOG.split("Not a sign-off.")[0] + "Traceback (most recent call last):\n  KeyError: 'x'\n"
    assert run(tmp_path, log=log, table="") == 1
    assert "did not reach its closing line" in capsys.readouterr().out


def test_a_failed_run_fails_even_with_its_row_pending(tmp_path, capsys):
    log = LOG.replace("whole tt: trim_code=7, gain_db=24.19, startup_us=1.136, vterm_max_v=2.1955 and 11 more",
                      "whole tt: ngspice: Timestep too small; see build/run/sim/spec/whole/tt/run.log")
    log = log.replace("row vterm, missed: 2.1955 V (at most 1.95) at tt",
                      "row vterm, not measured: 1 of 1 runs gave no value: at tt, ngspice: Timestep too small")
    table = TABLE.replace("| missed |", "| not measured |")
    assert run(tmp_path, log=log, table=table) == 1
    out = capsys.readouterr().out
    assert "FAIL: a run failed: whole tt: ngspice: Timestep too small" in out
    assert "FAIL: row vterm not measured" in out


def test_a_failed_bench_with_no_row_fails(tmp_path):
    log = LOG.replace("ac tt: trim_end=0,", "clocked tt: 1 of 1 runs failed: post exited 2\nac tt: trim_end=0,")
    assert run(tmp_path, log=log) == 1


def test_a_garbled_table_fails(tmp_path, capsys):
    # Garbled tables
    assert run(tmp_path, table=TABLE.replace("| missed |", "| met |")) == 2
    assert "disagree" in capsys.readouterr().out
    assert run(tmp_path, table=TABLE.rsplit("|", 3)[0]) == 2
    assert run(tmp_path, table=TABLE.replace("Status", "Verdict")) == 2
    assert run(tmp_path, table="") == 2


def test_a_garbled_log_fails(tmp_path):
    assert run(tmp_path, log=LOG.replace("row vterm, missed", "row vterm, mised")) == 2
    no_rows = "\n".join(l for l in LOG.splitlines() if not l.startswith("row ")) + "\n"
    assert run(tmp_path, log=no_rows) == 2


def test_a_missing_input_fails(tmp_path):
    (tmp_path / "sim.log").write_text(LOG)
    (tmp_path / "table.md").write_text(TABLE)
    assert main([str(tmp_path / "sim.log"), "--table", str(tmp_path / "table.md"),
                 "--pending", str(tmp_path / "nothing"), "--name", "brume_lna"]) == 2
    assert main([str(tmp_path / "none.log"), "--table", str(tmp_path / "table.md"),
                 "--pending", str(tmp_path / "table.md"), "--name", "brume_lna"]) == 2


def test_two_runs_are_judged_together(tmp_path, capsys):
    # Two runs: core, then macro
    (tmp_path / "a.log").write_text("ac tt: gain_db=24.5\nrow gain, met: 24.5 dB (at least 16) at tt\n"
                                    "Not a sign-off. Configured netlists; runs in a\n")
    (tmp_path / "a.md").write_text(TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n"
                                   + TABLE.splitlines()[2] + "\n")
    (tmp_path / "b.log").write_text(LOG)
    (tmp_path / "b.md").write_text(TABLE)
    (tmp_path / "pending").write_text(PENDING)
    args = [str(tmp_path / "a.log"), str(tmp_path / "b.log"), "--table", str(tmp_path / "a.md"),
            str(tmp_path / "b.md"), "--pending", str(tmp_path / "pending"), "--name", "brume_lna"]
    assert main(args) == 0
    assert "make run: OPEN (1 of 5 rows missed" in capsys.readouterr().out
    # Second run crashed
    (tmp_path / "b.log").write_text(LOG.split("Not a sign-off.")[0])
    assert main(args) == 1
    # a log without its table
    assert main(args[:2] + ["--table", str(tmp_path / "a.md")] + args[5:]) == 2


def test_a_stretch_row_missed_gates_nothing(tmp_path, capsys):
    # Stretch rows, escaped pipe
    log = LOG.replace("row trim_code, measured: 7 at tt",
                      "row trim_code, measured: 7 at tt\nrow nf_stretch, missed: 2.6 dB (at most 2.5) at tt")
    table = TABLE.replace("| Trim code |  | 7 |  | tt | 7 | 7 | measured |",
                          "| Trim code |  | 7 |  | tt | 7 | 7 | measured (stretch) |\n"
                          "| Noise \\|F\\| at 403 MHz, typical | at most 2.5 | 2.6 | dB | tt | 2.6 | 2.6 | missed (stretch) |")
    assert run(tmp_path, log=log, table=table) == 0
    out = capsys.readouterr().out
    assert "stretch row nf_stretch missed (it gates nothing)" in out
    assert "make run: OPEN (1 of 5 rows missed" in out
    # Same miss, gating row
    assert run(tmp_path, log=log, table=table.replace("| missed (stretch) |", "| missed |")) == 1
