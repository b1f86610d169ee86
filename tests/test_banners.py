# ------------------------------------------------------------------
# test_banners.py - every source file carries the project's banner
# ------------------------------------------------------------------
"""Every source file opens with the project's one ruled banner, in its own comment syntax:

    * ------------------------------------------------------------------
    * NAME - a description of fewer than ten words
    * ------------------------------------------------------------------

NAME is the file's own name. The banner is the first thing in the file, after a shebang or a SPICE
deck's title line. Files are found by pattern, so a new source file without a banner fails here.
A file left for a later style pass is listed in SECOND_PASS, expected to fail (strict: a
banner there turns the test red until its mark is taken off); the list is empty.

    python3 -m pytest -q tests/test_banners.py
"""

import re

import pytest

from conftest import ROOT

# Source files by pattern
PATTERNS = (
    "cells/*.spice", "benches/*.sp", "benches/*.sh", "benches/lib/*.spice", "benches/lib/*.ctl",
    "benches/logic/*.sv", "layout/*.tcl", "layout/*.py", "rtl/*.sv", "brume_lna/*.py",
    "flow/*.mk", "flow/*.sh", "flow/*.tcl", "flow/*.sdc", "model/*.va", "views/*.v",
    "tests/*.py", "tests/cases/*.sp", "tests/cases/*.v", "tests/cases/*.va",
    "Makefile", ".ci/run", "signoff/*.toml", "crossings/*.toml",
)
# Locked copies, never edited
EXCLUDED = re.compile(r"\.limits\.toml$")

# Comment syntax by suffix
SYNTAX = {".spice": "*", ".sp": "*", ".ctl": "*", ".sv": "//", ".v": "//", ".va": "//"}

RULE = "-" * 66
MAX_WORDS = 9

# Left for the second pass
SECOND_PASS: set[str] = set()


def source_files() -> list[str]:
    found = set()
    for pattern in PATTERNS:
        for path in ROOT.glob(pattern):
            rel = path.relative_to(ROOT).as_posix()
            if path.is_file() and not EXCLUDED.search(rel):
                found.add(rel)
    return sorted(found)


def banner_problem(rel: str, text: str) -> str | None:
    """What is wrong with the file's banner, or None."""
    path = ROOT / rel
    mark = SYNTAX.get(path.suffix, "#")
    lines = text.splitlines()
    at = 0
    if lines and lines[0].startswith("#!"):
        at = 1
    elif path.suffix == ".sp":
        at = 1
    head = lines[at:at + 3]
    rule = f"{mark} {RULE}"
    if len(head) < 3 or head[0] != rule or head[2] != rule:
        return f"no ruled banner at line {at + 1}"
    m = re.fullmatch(re.escape(mark) + r" (\S+) - (.+)", head[1])
    if not m:
        return f"line {at + 2} is not 'NAME - description'"
    if m.group(1) != path.name:
        return f"banner names {m.group(1)}, not {path.name}"
    words = len(m.group(2).split())
    if words > MAX_WORDS:
        return f"description of {words} words"
    return None


FILES = source_files()


def _param(rel: str):
    if rel in SECOND_PASS:
        return pytest.param(rel, marks=pytest.mark.xfail(strict=True,
                                                         reason="second pass pending"))
    return rel


@pytest.mark.parametrize("rel", [_param(rel) for rel in FILES])
def test_source_file_has_banner(rel):
    problem = banner_problem(rel, (ROOT / rel).read_text())
    assert problem is None, f"{rel}: {problem}"


def test_second_pass_list_names_source_files():
    assert SECOND_PASS <= set(FILES), sorted(SECOND_PASS - set(FILES))
    assert len(FILES) > 60


# Known answers for the check itself
@pytest.mark.parametrize("rel, text, ok", [
    ("cells/x.spice", f"* {RULE}\n* x.spice - a cell\n* {RULE}\n.subckt x a\n", True),
    ("benches/x.sp", f"* title\n* {RULE}\n* x.sp - a bench\n* {RULE}\n", True),
    ("benches/x.sp", f"* {RULE}\n* x.sp - a bench\n* {RULE}\n", False),
    ("flow/x.sh", f"#!/usr/bin/env bash\n# {RULE}\n# x.sh - a script\n# {RULE}\n", True),
    ("rtl/x.sv", f"// {RULE}\n// y.sv - another name\n// {RULE}\n", False),
    ("rtl/x.sv", f"// {RULE}\n// x.sv - one two three four five six seven eight nine ten\n"
                 f"// {RULE}\n", False),
    ("brume_lna/x.py", f"# {RULE[:-1]}\n# x.py - short rule\n# {RULE[:-1]}\n", False),
    ("brume_lna/x.py", '"""No banner."""\n', False),
    ("brume_lna/x.py", "", False),
])
def test_banner_check_known_answers(rel, text, ok):
    assert (banner_problem(rel, text) is None) == ok
