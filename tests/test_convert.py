# ---------------------------------------------------------------------------
# test_convert.py    make convert inputs and stopped runs
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from filtamp import conversion, convert

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def make_check(*settings):
    """make convert-check with the given make variables, as a user would type them."""
    return subprocess.run(["make", "-s", "--no-print-directory", "convert-check", *settings], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"PYTHON": "python3"})


def fields(text):
    return {line.split(None, 1)[0]: line.split(None, 1)[1] for line in text.splitlines() if line.strip()}


def fake_ngspice(folder, log):
    """An ngspice that prints a stored log and then hangs, as ngspice does after a stop."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{log}'\nexec sleep 60\n")
    script.chmod(0o755)
    return folder


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("make") is None, reason="needs make")
def test_make_takes_a_negative_offset():
    result = make_check("OFFSET=-20f")
    assert result.returncode == 0, result.stderr
    values = fields(result.stdout)
    assert values["offset"] == "-20 fF"
    assert values["cext"] == "3.5 pF"
    assert values["code"] == "3"


@pytest.mark.skipif(shutil.which("make") is None, reason="needs make")
def test_make_takes_one_unit_rule():
    result = make_check("CEXT=2500f", "OFFSET=-0.035", "CODE=4", "RLEAK=1G")
    assert result.returncode == 0, result.stderr
    values = fields(result.stdout)
    assert values == {"cext": "2.5 pF", "code": "4", "offset": "-35 fF", "rleak": "1e+09 Ohm"}


@pytest.mark.skipif(shutil.which("make") is None, reason="needs make")
@pytest.mark.parametrize("settings", [["CEXT=abc"], ["CEXT="], ["CEXT=3.5n"], ["CEXT=1.9p"], ["CODE=x"],
                                      ["CODE="], ["CODE=16"], ["OFFSET=-2"], ["OFFSET=--20f"], ["OFFSET=nan"],
                                      ["RLEAK=1m"], ["RLEAK=10M"], ["RLEAK=fast"]])
def test_make_refuses_garbled_or_missing_input(settings):
    result = make_check(*settings)
    assert result.returncode != 0
    assert "error" in result.stderr.lower()
    assert result.stdout == ""


@pytest.mark.parametrize("argv, offset", [(["--offset", "-20f"], -0.020), (["--offset=-20f"], -0.020),
                                          (["--offset", "-0.02"], -0.020), (["--offset", "+20fF"], 0.020)])
def test_negative_offset_through_the_python_command_line(argv, offset):
    args = convert.arguments().parse_args(convert.joined(argv))
    assert convert.check(args) == pytest.approx((3.5, offset, None), abs=1e-9)


def test_check_runs_nothing(tmp_path, capsys):
    assert convert.main(["--offset", "-20f", "--check", "--out", str(tmp_path / "runs")]) == 0
    assert "offset         -20 fF" in capsys.readouterr().out
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("text, ohm", [("1G", 1e9), ("1e9", 1e9), ("500M", 5e8), ("500meg", 5e8),
                                       ("2 GOhm", 2e9), ("0.2T", 2e11)])
def test_leak_resistance(text, ohm):
    assert convert.parse_resistance(text) == pytest.approx(ohm)


# ---------------------------------------------------------------------------
# Stopped and finished runs
# ---------------------------------------------------------------------------

def test_stopped_run_quotes_its_line_and_no_later_phase(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", CASES / "stopped_count_ext.log")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    image = tmp_path / "filtamp_seq.vvp"
    image.write_text("")
    phases = []
    with pytest.raises(conversion.Stopped) as stop:
        conversion.run(tmp_path / "run_001", "deck\n.end\n", progress=phases.append, image=image)
    assert phases == ["charge ext", "count ext"]
    assert stop.value.phase == "count ext"
    assert stop.value.line.startswith("doAnalyses: TRAN:  Timestep too small; time = 3.88036e-05")
    assert 'trouble with node "avdd"' in str(stop.value)
    assert "charge int" not in str(stop.value)
    assert stop.value.log.read_text().startswith("\nNote: No compatibility mode selected!")


def test_finished_run_reports_every_phase_and_its_counts():
    with open(CASES / "good_conversion.log") as log:
        lines, phase, failure = conversion.follow(log, progress=None)
    assert (phase, failure) == ("done", None)
    result = conversion.parse_log("".join(lines))
    assert (result.count_ext, result.count_int, result.code) == (103, 104, 3)
    assert result.conversion_us == pytest.approx(181.0492)
    assert result.supply_ua == pytest.approx(0.241)


def test_stop_is_found_in_a_stored_log():
    with open(CASES / "stopped_count_ext.log") as log:
        lines, phase, failure = conversion.follow(log)
    assert phase == "count ext"
    assert "Timestep too small" in failure
    assert not any("charge int" in line for line in lines)
