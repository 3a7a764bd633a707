# ---------------------------------------------------------------------------
# test_records.py    Parameter sets and records of the model
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from filtamp import model, records

CASES = Path(__file__).resolve().parent / "cases" / "model"


def parameter_tree(base, folders, source="balanced_pad.params"):
    for folder in folders:
        run, name = folder.split("/")
        path = base / run / "spec" / "model" / name
        path.mkdir(parents=True)
        shutil.copy(CASES / source, path / "model.params")


def test_parameter_sets_read_corner_temperature_and_supply(tmp_path):
    parameter_tree(tmp_path, ["typ/typ_vdd_1.2", "slow/slow_vdd_1.08", "slow-trim/slow_temp_27.0_vdd_1.2"])
    sets = records.parameter_sets(tmp_path)
    assert set(sets) == {("typ", 27.0, 1.2), ("slow", -40.0, 1.08), ("slow", 27.0, 1.2)}
    assert records.pick(sets, "slow", 27, 1.2).parent.name == "slow_temp_27.0_vdd_1.2"
    with pytest.raises(ValueError):
        records.pick(sets, "fast", 125, 1.32)


def test_parameter_sets_refuse_a_folder_without_a_supply(tmp_path):
    parameter_tree(tmp_path, ["typ/typ"])
    with pytest.raises(ValueError):
        records.parameter_sets(tmp_path)


def test_linearity_and_pin_leakage_records(tmp_path, monkeypatch):
    folders = [f"{corner}/{corner}_vdd_{vdd}" for corner in records.CORNERS for vdd in (1.08, 1.32)]
    folders += ["typ/typ_vdd_1.2", "slow-trim/slow_temp_27.0_vdd_1.2", "fast-trim/fast_temp_27.0_vdd_1.2"]
    parameter_tree(tmp_path / "params", folders)
    sets = records.parameter_sets(tmp_path / "params")
    image = model.build(tmp_path / "model")
    monkeypatch.setattr(records, "SWEEP_PF", [2.0, 5.0])
    worst = records.linearity(image, sets, tmp_path / "linearity.csv")
    lines = (tmp_path / "linearity.csv").read_text().splitlines()
    assert len(lines) == 1 + 3 * 2 * 2
    assert worst == pytest.approx(max(abs(float(line.split(",")[-1])) for line in lines[1:]), abs=0.06)

    # a leak of V/R drains the pin between launches: at 1 GOhm and 1.2 V,
    # 1.2 nA takes 0.7 fC a cycle against 10 fC of charge, so the reading
    # falls by several percent, and at 100 GOhm by well under a tenth of that
    monkeypatch.setattr(records, "LEAK_OHM", [1e9, 1e11])
    allowed = records.pin_leakage(image, sets, tmp_path / "leak.csv")
    rows = [line.split(",") for line in (tmp_path / "leak.csv").read_text().splitlines()[1:]]
    low = [float(row[-1]) for row in rows if row[0] == "typ" and float(row[3]) == 1e9 and row[4] == "5.0"]
    high = [float(row[-1]) for row in rows if row[0] == "typ" and float(row[3]) == 1e11 and row[4] == "5.0"]
    assert low[0] < -150 and abs(high[0]) < 60
    assert allowed["typ"] == 1e11
