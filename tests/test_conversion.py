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


# ---------------------------------------------------------------------------
# Decks shared between the runs of one sign-off
# ---------------------------------------------------------------------------
def shared_deck(tmp_path, name, header_vdd, temp=27, vdd=1.2, title="Filtamp trim conversion", cells="R1 a 0 1k"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(f"* typ vdd={header_vdd}\n.temp 27\n.param vdd={header_vdd}\n.param vlow=0.75\n")
    (folder / "cells.spice").write_text(f"* cells of {name}\n{cells}\n")
    return conversion.deck(folder / "header.spice", folder / "cells.spice", 3.5, 3, temp, vdd, 0.3, title)


@pytest.fixture
def image(tmp_path):
    path = tmp_path / "seq.vvp"
    path.write_text("image one\n")
    return path


def test_key_ignores_what_ngspice_does_not_read(tmp_path, image):
    # the header's supply is set again by the deck, and titles and comments differ
    low = shared_deck(tmp_path, "low", 1.08)
    high = shared_deck(tmp_path, "high", 1.32, title="Filtamp model bench conversion")
    assert conversion.deck_key(low, image) == conversion.deck_key(high, image)


@pytest.mark.parametrize("change", [
    {"vdd": 1.08}, {"vdd": 1.32}, {"temp": -40}, {"temp": 125}, {"cells": "R1 a 0 2k"},
])
def test_key_follows_what_ngspice_reads(tmp_path, image, change):
    base = conversion.deck_key(shared_deck(tmp_path, "base", 1.2), image)
    other = conversion.deck_key(shared_deck(tmp_path, "other", 1.2, **change), image)
    assert base != other


def test_key_follows_the_sequencer_image(tmp_path, image):
    text = shared_deck(tmp_path, "one", 1.2)
    before = conversion.deck_key(text, image)
    image.write_text("image two\n")
    assert conversion.deck_key(text, image) != before


def test_key_refuses_a_missing_include(tmp_path, image):
    text = shared_deck(tmp_path, "one", 1.2)
    (tmp_path / "one" / "cells.spice").unlink()
    with pytest.raises(ValueError):
        conversion.deck_key(text, image)


def test_store_lies_beside_the_spec_folder(tmp_path):
    run_dir = tmp_path / "out" / "spec" / "accuracy" / "typ_vdd_1.08"
    assert conversion.store_folder({"SIGNOFF_DIR": str(run_dir)}) == tmp_path / "out" / "shared-runs"
    assert conversion.store_folder({}) is None
    assert conversion.store_folder({"SIGNOFF_DIR": str(tmp_path / "out" / "accuracy")}) is None


def fake_runs(monkeypatch, fail=False):
    calls = []

    def run_alone(folder, text, name="conversion", figures=None, progress=None, image=None):
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if fail:
            raise conversion.Stopped("count ext", "doAnalyses: TRAN:  Timestep too small", folder / f"{name}.log")
        (folder / f"{name}.log").write_text(GOOD.replace("1.310000e+02", f"{130 + len(calls)}"))
        return conversion.parse_log((folder / f"{name}.log").read_text())

    monkeypatch.setattr(conversion, "run_alone", run_alone)
    return calls


def test_same_deck_runs_once(tmp_path, image, monkeypatch):
    calls = fake_runs(monkeypatch)
    store = tmp_path / "shared-runs"
    first = conversion.run(tmp_path / "a" / "trim_code3", shared_deck(tmp_path, "low", 1.08), image=image, store=store)
    second = conversion.run(tmp_path / "b" / "trim_code3", shared_deck(tmp_path, "high", 1.32), image=image,
                            store=store)
    assert len(calls) == 1
    assert first == second and first.count_ext == 131
    assert (tmp_path / "b" / "trim_code3" / "conversion.log").read_text() == \
        (tmp_path / "a" / "trim_code3" / "conversion.log").read_text()
    assert str(tmp_path / "a" / "trim_code3") in (tmp_path / "b" / "trim_code3" / "shared.txt").read_text()


def test_other_deck_runs_again(tmp_path, image, monkeypatch):
    calls = fake_runs(monkeypatch)
    store = tmp_path / "shared-runs"
    conversion.run(tmp_path / "a", shared_deck(tmp_path, "typ", 1.2), image=image, store=store)
    other = conversion.run(tmp_path / "b", shared_deck(tmp_path, "cold", 1.2, temp=-40), image=image, store=store)
    assert len(calls) == 2 and other.count_ext == 132


def test_failed_run_is_never_run_again(tmp_path, image, monkeypatch):
    calls = fake_runs(monkeypatch, fail=True)
    store = tmp_path / "shared-runs"
    text = shared_deck(tmp_path, "typ", 1.2)
    with pytest.raises(conversion.Stopped):
        conversion.run(tmp_path / "a", text, image=image, store=store)
    with pytest.raises(RuntimeError, match="failed before.*Timestep too small"):
        conversion.run(tmp_path / "b", text, image=image, store=store)
    assert len(calls) == 1
    assert not (tmp_path / "b").exists()


def test_core_tokens_hold_runs_to_the_cores(tmp_path):
    import threading
    import time
    order = []
    release = threading.Event()

    def first():
        with conversion.core_token(tmp_path, cores=1) as token:
            order.append(("first", token))
            release.wait(5)
        order.append(("first done", token))

    thread = threading.Thread(target=first)
    thread.start()
    while not order:
        time.sleep(0.01)
    second = threading.Thread(target=lambda: order.append(("second", conversion.core_token(tmp_path, cores=1).__enter__())))
    second.start()
    time.sleep(0.3)
    assert [step for step, _ in order] == ["first"]
    release.set()
    thread.join(5)
    second.join(5)
    assert [step for step, _ in order] == ["first", "first done", "second"]


def test_core_tokens_take_each_core(tmp_path):
    with conversion.core_token(tmp_path, cores=2) as one:
        with conversion.core_token(tmp_path, cores=2) as two:
            assert {one, two} == {0, 1}


def test_no_tokens_outside_signoff():
    with conversion.core_token(None) as token:
        assert token is None
