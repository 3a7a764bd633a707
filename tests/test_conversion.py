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


@pytest.mark.parametrize("text, value", [("3.5p", 3.5), ("3.5pF", 3.5), ("3500f", 3.5), ("3.5", 3.5), ("5p", 5.0),
                                         ("120fF", 0.12), ("2e0", 2.0)])
def test_capacitance(text, value):
    assert conversion.parse_capacitance(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "3.5n", "p", "-3p", "nan", "inf", "3.5 pF pF"])
def test_bad_capacitance(text):
    with pytest.raises(ValueError):
        conversion.parse_capacitance(text)


@pytest.mark.parametrize("text, value", [("-0.05", -0.05), ("-50f", -0.05), ("+12fF", 0.012), ("0.2p", 0.2)])
def test_signed_capacitance(text, value):
    assert conversion.parse_capacitance(text, signed=True) == pytest.approx(value)


@pytest.mark.parametrize("text", ["nan", "-inf", "--1p", ""])
def test_bad_signed_capacitance(text):
    with pytest.raises(ValueError):
        conversion.parse_capacitance(text, signed=True)


@pytest.mark.parametrize("arguments", [["--cext", "7p"], ["--cext", "1.5p"], ["--cext", "three"], ["--code", "16"],
                                       ["--cext", "3.5e-12"], ["--cext", "nan"], ["--offset", "nan"],
                                       ["--offset", "inf"], ["--offset", "-4"], ["--offset", "1e9"],
                                       ["--offset", "0.1x"]])
def test_convert_refuses_bad_arguments(arguments, capsys, tmp_path):
    assert convert.main(arguments + ["--out", str(tmp_path / "runs")]) == 2
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_convert_takes_one_unit_rule():
    args = convert.argparse.Namespace(cext="3500f", code=3, offset="-20f", rleak=None)
    assert convert.check(args) == pytest.approx((3.5, -0.02, None))
    args = convert.argparse.Namespace(cext="3.5", code=3, offset="-0.02", rleak=None)
    assert convert.check(args) == pytest.approx((3.5, -0.02, None))


def test_run_folders_are_numbered(tmp_path):
    first = convert.run_folder(tmp_path)
    second = convert.run_folder(tmp_path)
    assert (first.name, second.name) == ("run_001", "run_002")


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
