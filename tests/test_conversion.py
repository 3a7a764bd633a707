# ---------------------------------------------------------------------------
# test_conversion.py    Conversion log reading and arguments
# ---------------------------------------------------------------------------
import pytest

from filtamp import conversion, convert

GOOD = """Circuit: Filtamp conversion
count_ext = 1.310000e+02
count_int = 9.300000e+01
code_out = 3.000000e+00
conversion_us = 1.826000e+02
supply_ua = 9.100000e-02
"""


def test_op_warning_is_not_a_failure():
    assert conversion.parse_log("Warning: Dynamic gmin stepping failed\n" + GOOD).count_ext == 131


def test_good_log():
    result = conversion.parse_log(GOOD)
    assert (result.count_ext, result.count_int, result.code) == (131, 93, 3)
    assert result.conversion_us == pytest.approx(182.6)
    assert result.supply_ua == pytest.approx(0.091)


@pytest.mark.parametrize("broken", [
    GOOD.replace("count_int = 9.300000e+01\n", ""),
    GOOD.replace("1.310000e+02", "1.31x"),
    GOOD.replace("1.310000e+02", "1.315000e+02"),
    GOOD.replace("9.300000e+01", "-9.300000e+01"),
    GOOD + "Error: measure t_done failed!\n",
    GOOD + " meas tran t_done when v(done)=0.5 rise=1 failed!\n",
    GOOD + "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n",
    "",
])
def test_broken_log_fails(broken):
    with pytest.raises(RuntimeError):
        conversion.parse_log(broken)


@pytest.mark.parametrize("text, value", [("3.5p", 3.5), ("3.5pF", 3.5), ("3500f", 3.5), ("3.5e-12", 3.5), ("5p", 5.0)])
def test_capacitance(text, value):
    assert conversion.parse_capacitance(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "3.5n", "p", "-3p"])
def test_bad_capacitance(text):
    with pytest.raises(ValueError):
        conversion.parse_capacitance(text)


@pytest.mark.parametrize("arguments", [["--cext", "7p"], ["--cext", "1.5p"], ["--cext", "three"], ["--code", "16"]])
def test_convert_refuses_bad_arguments(arguments, capsys, tmp_path):
    assert convert.main(arguments + ["--out", str(tmp_path)]) == 2
    assert "error:" in capsys.readouterr().err


def test_deck_carries_code_and_capacitor(tmp_path):
    text = conversion.deck("h.spice", "c.spice", 5.0, 6, 27, 1.2, 0.5)
    assert ".param cext=5.0p code0=0 code1=1 code2=1 code3=0" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text and ".param cpad=0.5p" in text
    assert "$ROOT" not in text


def test_inline_reads_includes_and_drops_comments(tmp_path):
    (tmp_path / "inner.spice").write_text("* note\nR1 a b 1k\n.end\n")
    (tmp_path / "outer.sp").write_text("V1 a 0 1\n.include inner.spice\n")
    assert conversion.inline(tmp_path / "outer.sp") == ["V1 a 0 1", "R1 a b 1k"]


def test_inline_refuses_a_loop(tmp_path):
    (tmp_path / "loop.sp").write_text(".include loop.sp\n")
    with pytest.raises(ValueError):
        conversion.inline(tmp_path / "loop.sp")
