# ------------------------------------------------------------------
# test_wrdata.py - wrdata reader on good and malformed files
# ------------------------------------------------------------------
import numpy as np
import pytest

from brume_lna.wrdata import WrdataError, read_wrdata

GOOD = """\
 frequency         s_1_1             s_1_1             s_2_1             s_2_1             s_1_2             s_1_2             s_2_2             s_2_2
 1.0000000000e+06  5.9999991473e-01 -2.2619463891e-04  3.9999994315e-01 -1.5079642594e-04  3.9999994315e-01 -1.5079642594e-04  5.9999996210e-01 -1.0053095063e-04
 2.0000000000e+06  5.9999965893e-01 -4.5238924578e-04  3.9999977262e-01 -3.0159283052e-04  3.9999977262e-01 -3.0159283052e-04  5.9999984841e-01 -2.0106188689e-04
"""

TRAN = """\
 time              v(rfout)          v(vsrc)
 0.0000000000e+00  0.0000000000e+00  1.0000000000e-03
 1.0000000000e-11 -2.5000000000e-03  2.0000000000e-03
"""


def test_good_sparameter_file_pairs_complex_columns(tmp_path):
    p = tmp_path / "sp.txt"
    p.write_text(GOOD)
    d = read_wrdata(p)
    assert d.names == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert d.scale_name == "frequency"
    np.testing.assert_array_equal(d.scale, [1e6, 2e6])
    assert not np.iscomplexobj(d["frequency"])
    assert d["s_1_1"][0] == complex(5.9999991473e-01, -2.2619463891e-04)
    assert d["s_2_1"][1] == complex(3.9999977262e-01, -3.0159283052e-04)
    assert d["s_2_2"][1] == complex(5.9999984841e-01, -2.0106188689e-04)


def test_good_transient_file_reads_real_columns(tmp_path):
    p = tmp_path / "tran.txt"
    p.write_text(TRAN)
    d = read_wrdata(p, require=("v(rfout)",))
    np.testing.assert_array_equal(d.real("v(rfout)"), [0.0, -2.5e-3])
    np.testing.assert_array_equal(d["v(vsrc)"], [1e-3, 2e-3])


def test_missing_file_raises(tmp_path):
    with pytest.raises(WrdataError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_raises(tmp_path, text):
    p = tmp_path / "empty.txt"
    p.write_text(text)
    with pytest.raises(WrdataError, match="empty"):
        read_wrdata(p)


def test_names_only_raises(tmp_path):
    p = tmp_path / "names.txt"
    p.write_text(TRAN.splitlines()[0] + "\n")
    with pytest.raises(WrdataError, match="no data rows"):
        read_wrdata(p)


def test_short_row_raises(tmp_path):
    p = tmp_path / "short.txt"
    p.write_text(TRAN + " 2.0000000000e-11 -1.0000000000e-03\n")
    with pytest.raises(WrdataError, match="line 4 has 2 columns where the names give 3"):
        read_wrdata(p)


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-Infinity"])
def test_non_finite_raises(tmp_path, token):
    p = tmp_path / "nan.txt"
    p.write_text(TRAN.replace("-2.5000000000e-03", token))
    with pytest.raises(WrdataError, match=rf"line 3, column 2 \('v\(rfout\)'\).*not a finite"):
        read_wrdata(p)


def test_overflowing_number_raises(tmp_path):
    p = tmp_path / "big.txt"
    p.write_text(TRAN.replace("-2.5000000000e-03", "1.0e+999"))
    with pytest.raises(WrdataError, match="finite"):
        read_wrdata(p)


@pytest.mark.parametrize("token", ["2.5e-0x3", "1,5", "1_000", "--1", "0x10", "e5"])
def test_garbled_number_raises(tmp_path, token):
    p = tmp_path / "garbled.txt"
    p.write_text(TRAN.replace("2.0000000000e-03", token))
    with pytest.raises(WrdataError, match=r"line 3, column 3 \('v\(vsrc\)'\).*not a number"):
        read_wrdata(p)


def test_missing_column_raises_and_names_what_is_there(tmp_path):
    p = tmp_path / "tran.txt"
    p.write_text(TRAN)
    d = read_wrdata(p)
    with pytest.raises(WrdataError, match=r"no column 'v\(out\)'.*v\(rfout\)"):
        d["v(out)"]
    with pytest.raises(WrdataError, match="no column"):
        read_wrdata(p, require=("v(out)",))


def test_blank_line_between_rows_raises(tmp_path):
    p = tmp_path / "blocks.txt"
    lines = TRAN.splitlines()
    p.write_text("\n".join(lines[:2] + [""] + lines[2:]) + "\n")
    with pytest.raises(WrdataError, match="blank"):
        read_wrdata(p)


def test_header_of_numbers_raises(tmp_path):
    p = tmp_path / "nonames.txt"
    p.write_text("\n".join(TRAN.splitlines()[1:]) + "\n")
    with pytest.raises(WrdataError, match="not column names"):
        read_wrdata(p)


def test_name_repeated_apart_raises(tmp_path):
    p = tmp_path / "apart.txt"
    p.write_text(" time  v(a)  v(b)  v(a)\n 0.0  1.0  2.0  3.0\n")
    with pytest.raises(WrdataError, match="appears again"):
        read_wrdata(p)


def test_real_of_complex_column_raises(tmp_path):
    p = tmp_path / "sp.txt"
    p.write_text(GOOD)
    with pytest.raises(WrdataError, match="complex"):
        read_wrdata(p).real("s_2_1")
