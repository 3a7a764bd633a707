# ---------------------------------------------------------------------------
# test_accuracy.py    Which conversion the accuracy bench reports where
# ---------------------------------------------------------------------------
# The simulator is replaced by a table: each conversion's counts and time
# follow from its capacitor, code, temperature and supply, so a figure taken
# from the wrong conversion reads a different number.
import pytest

from filtamp import accuracy, conversion

# trim at 27 C, 1.2 V on 3.5 pF: code 3 balances best, 2 and 4 are 11 apart
TRIM_INT = {2: 84, 3: 95, 4: 107}


def fake_deck(header, netlist, cext_pf, code, temp, vdd, cpad_pf, title):
    return (cext_pf, code, temp, vdd)


def fake_time(cext_pf, temp, vdd):
    # a distinct time for every point: 1 us per 0.1 pF, plus the supply and
    # the temperature, so a 5.0 pF reading at the corner differs from the
    # same capacitor at -40 C, 1.32 V
    return 100 + 10 * cext_pf + 100 * (vdd - 1) + (temp + 40) / 10


def run_bench(monkeypatch, tmp_path, capsys, vdd, temp, fail_cold=False):
    runs = []

    def fake_run(folder, point):
        cext, code, point_temp, point_vdd = point
        runs.append(folder.name)
        if fail_cold and folder.name.startswith("cold_high"):
            raise RuntimeError("ngspice failed: timestep too small")
        if folder.name.startswith("trim"):
            return conversion.Conversion(96, TRIM_INT[code], code, 150.0, 0.2)
        return conversion.Conversion(round(27 * cext), 95, code, fake_time(cext, point_temp, point_vdd), 0.2)

    monkeypatch.setattr(conversion, "deck", fake_deck)
    monkeypatch.setattr(conversion, "run", fake_run)
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}.items():
        monkeypatch.setenv(name, value)
    assert accuracy.main() == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures, runs


def test_cold_high_runs_its_own_conversion_at_a_warm_corner(monkeypatch, tmp_path, capsys):
    figures, runs = run_bench(monkeypatch, tmp_path, capsys, vdd=1.32, temp=27)
    assert figures["trim_code"] == [3]
    assert "cold_high_5.0p" in runs
    assert figures["conversion_cold_high_us"] == [pytest.approx(fake_time(5.0, -40, 1.32), abs=0.01)]
    assert figures["conversion_us"] == [pytest.approx(fake_time(5.0, 27, 1.32), abs=0.01)]


def test_cold_high_is_the_reading_at_a_cold_corner(monkeypatch, tmp_path, capsys):
    figures, runs = run_bench(monkeypatch, tmp_path, capsys, vdd=1.32, temp=-40)
    assert "cold_high_5.0p" not in runs
    assert runs.count("read_5.0p") == 1
    assert figures["conversion_cold_high_us"] == figures["conversion_us"]


@pytest.mark.parametrize("temp", [27, -40])
def test_no_cold_high_figure_at_the_low_supply(monkeypatch, tmp_path, capsys, temp):
    figures, runs = run_bench(monkeypatch, tmp_path, capsys, vdd=1.08, temp=temp)
    assert "conversion_cold_high_us" not in figures
    assert "cold_high_5.0p" not in runs


def test_a_failed_cold_high_conversion_fails_the_bench(monkeypatch, tmp_path, capsys):
    with pytest.raises(RuntimeError, match="timestep too small"):
        run_bench(monkeypatch, tmp_path, capsys, vdd=1.32, temp=27, fail_cold=True)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        accuracy.main()
