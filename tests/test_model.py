# ---------------------------------------------------------------------------
# test_model.py    Model parameters, model runs and the trim file
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

from filtamp import model, production_trim, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"

# 20 fC a volt through 16 fC at 0.75 V, so 25 fC at 1.2 V, and one level
# (1.0 V) 1 fC above that line
LEVELS = {"v_level0": 1.2, "v_level1": 1.1, "v_level2": 1.0, "v_level3": 0.9, "v_level4": 0.75,
          "q_level0": 25.0, "q_level1": 23.0, "q_level2": 22.0, "q_level3": 19.0, "q_level4": 16.0,
          "q_dbl_fc": 40.0, "delay_ns": 4.0}
ARRAY = {"base_error_ff": 10.0, "group0_error_ff": 1.0, "group1_error_ff": -2.0, "group2_error_ff": 3.0,
         "group3_error_ff": -4.0}


def rail(c_rail, v_dec, v_mid=0.75, vlow_dec=0.735):
    """Rail bench figures of a rail of c_rail farads, charge 16 fC a cycle at 0.75 V."""
    return {"first_lost": 20, "drop_mv": 16e-15 / c_rail * 1e3 * (1 + 20 * (v_mid - 0.75) / 16),
            "rail_mid": v_mid, "v_dec": v_dec, "vlow_dec": vlow_dec}


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_charge_is_linear_between_levels_and_beyond_the_ends():
    points = model.curve(LEVELS)
    assert model.charge(1.2, points) == pytest.approx(25e-15)
    assert model.charge(0.75, points) == pytest.approx(16e-15)
    assert model.charge(1.0, points) == pytest.approx(22e-15)
    assert model.charge(0.95, points) == pytest.approx(20.5e-15)
    assert model.charge(0.70, points) == pytest.approx(16e-15 - 0.05 * 20e-15)
    assert model.charge(1.25, points) == pytest.approx(26e-15)


def test_curve_refuses_levels_out_of_order():
    with pytest.raises(ValueError):
        model.curve({**LEVELS, "v_level3": 1.05})
    with pytest.raises(ValueError):
        model.curve({key: value for key, value in LEVELS.items() if key != "q_level2"})


def test_rail_capacitance_from_its_drop():
    points = model.curve(LEVELS)
    assert model.rail_capacitance(rail(5e-12, 0.72), points) == pytest.approx(5e-12)
    assert model.rail_capacitance(rail(2.5e-12, 0.72, v_mid=0.8), points) == pytest.approx(2.5e-12)
    with pytest.raises(ValueError):
        model.rail_capacitance({**rail(5e-12, 0.72), "drop_mv": 0.0}, points)


def test_fit_line_known_answer_in_either_order():
    points = [(1.0, 3.0), (2.0, 5.0), (4.0, 9.0)]
    assert model.fit_line(points) == pytest.approx((1.0, 2.0))
    assert model.fit_line(points[::-1]) == pytest.approx((1.0, 2.0))
    with pytest.raises(ValueError):
        model.fit_line([(1.0, 3.0), (1.0, 4.0)])


def test_parameters_known_answer():
    # rails of 2.4 and 5.4 pF outside the pin's 2.3 and 5.3 pF, and 3.9 pF at code 3
    rails = {2.0: rail(2.4e-12, 0.720 - 2e-3 * 1e-12 / 2.4e-12), 5.0: rail(5.4e-12, 0.720 - 2e-3 * 1e-12 / 5.4e-12)}
    inner = rail(3.9e-12 + 11e-15, 0.720 - 2e-3 * 1e-12 / (3.9e-12 + 11e-15))
    values = model.parameters(LEVELS, ARRAY, rails, inner, 0.75, 0.3, 3)
    assert values["c_common_ext"] == pytest.approx(0.1e-12)
    assert values["c_int_base"] == pytest.approx(2.31e-12)
    assert [values[f"c_group{group}"] for group in range(4)] == pytest.approx([0.501e-12, 0.998e-12, 2.003e-12,
                                                                               3.996e-12])
    # code 3 holds base, group 0 and group 1: 3.809 pF, so 0.102 pF is common
    assert values["c_common_int"] == pytest.approx(3.911e-12 - 3.809e-12)
    assert values["offset"] == pytest.approx(0.720 - 0.735)
    assert values["sag_c"] == pytest.approx(-2e-15)
    assert values["droop"] == pytest.approx(0.015)
    assert values["dbl_ratio"] == pytest.approx(1.6)
    assert [values[f"v_level{level}"] for level in range(5)] == [1.2, 1.1, 1.0, 0.9, 0.75]
    assert values["q_level2"] == pytest.approx(22e-15)
    assert values["delay"] == pytest.approx(4e-9)


def test_parameters_one_level_without_a_slope():
    rails = {3.5: rail(3.9e-12, 0.722)}
    values = model.parameters(LEVELS, ARRAY, rails, rail(3.9e-12, 0.718), 0.75, 0.3, 3, sag_slope=False)
    assert values["sag_c"] == 0.0
    assert values["offset"] == pytest.approx(0.720 - 0.735)


@pytest.mark.parametrize("broken", [
    lambda levels, array: levels.pop("q_dbl_fc"),
    lambda levels, array: levels.update(v_level4=1.3),
    lambda levels, array: levels.update(delay_ns=0.0),
    lambda levels, array: array.pop("group3_error_ff"),
    lambda levels, array: array.update(base_error_ff=-3000.0),
])
def test_parameters_refuse_missing_or_disordered_figures(broken):
    levels, array = dict(LEVELS), dict(ARRAY)
    broken(levels, array)
    rails = {2.0: rail(2.4e-12, 0.72), 5.0: rail(5.4e-12, 0.72)}
    with pytest.raises(ValueError):
        model.parameters(levels, array, rails, rail(3.9e-12, 0.72), 0.75, 0.3, 3)


def test_parameter_file_round_trip_and_garbled_lines(tmp_path):
    values = {name: float(number + 1) for number, name in enumerate(model.NAMES)}
    path = tmp_path / "model.params"
    model.write_parameters(path, values, "test")
    assert model.read_parameters(path) == values
    path.write_text(path.read_text().replace("sag_c", "sag_x"))
    with pytest.raises(ValueError):
        model.read_parameters(path)
    path.write_text("\n".join(line for line in (tmp_path / "model.params").read_text().splitlines()
                              if not line.startswith("sag")))
    with pytest.raises(ValueError):
        model.read_parameters(path)


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
# A charge of 10 fC a cycle at every level, no droop or sag, and a
# decision level of 0.751 V: 4.5 pF on the pin with 0.5 pF beside it drops
# 2 mV a cycle from 1.2 V, so 225 races are won, and code 3 (3.5 pF) with
# 0.5 pF drops 2.5 mV a cycle, so 180 are won.

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_model_counts_known_answer(image):
    params = CASES / "constant_charge.params"
    n_ext, n_int, out_of_range, time_us = model.convert(image, params, 4.5, 3, 1.2, 0.75, cpad_pf=0.0)
    assert (n_ext, n_int, out_of_range) == (225, 180, False)
    # two charges of 34 cycles, two guard cycles and the counts, 0.59 us each
    assert 0.59 * (2 * 35 + 225 + 180) < time_us < 0.59 * (2 * 35 + 225 + 180 + 4)


def test_model_count_saturates(image):
    n_ext, n_int, out_of_range, _ = model.convert(image, CASES / "constant_charge.params", 12.0, 3, 1.2,
                                                  cpad_pf=0.0)
    assert (n_ext, n_int, out_of_range) == (511, 180, True)


def test_model_refuses_a_garbled_parameter_file(image, tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text((CASES / "constant_charge.params").read_text().replace("sag_c", "sag_zero"))
    with pytest.raises(RuntimeError):
        model.convert(image, path, 4.5, 3, 1.2)
    with pytest.raises(RuntimeError):
        model.convert(image, tmp_path / "missing.params", 4.5, 3, 1.2)


def test_model_takes_a_rail_a_little_under_its_parts(image, tmp_path):
    # 0.1 pF less beside the array leaves 3.4 pF at code 3, 2.94 mV of drop a
    # cycle, so 153 races are won
    path = tmp_path / "negative.params"
    path.write_text((CASES / "constant_charge.params").read_text().replace(
        "c_common_int = 0.5e-12", "c_common_int = -0.1e-12"))
    assert model.convert(image, path, 4.5, 3, 1.2, cpad_pf=0.0)[:2] == (225, 153)
    path.write_text((CASES / "constant_charge.params").read_text().replace(
        "c_common_ext = 0.5e-12", "c_common_ext = -0.9e-12"))
    with pytest.raises(RuntimeError):
        model.convert(image, path, 0.5, 3, 1.2, cpad_pf=0.0)


def test_production_trim_finds_the_balance(image):
    # 3.5 pF with 0.3 pF of pad against code 3 (3.5 pF) with 0.3 pF beside it
    # balances with the pad twin as the only difference
    code, offset, separation, history = production_trim.search(image, CASES / "balanced_pad.params", 1.2)
    assert code == 3
    assert abs(offset) < 0.02
    assert separation >= 6
    assert [one for one, _, _ in history] == [3, 4]


# ---------------------------------------------------------------------------
# Trim file
# ---------------------------------------------------------------------------

def test_trim_file_round_trip(tmp_path):
    path = tmp_path / "trim.txt"
    trim.save(path, 4, -0.0213, "test")
    assert trim.load(path) == (4, pytest.approx(-0.0213))


@pytest.mark.parametrize("text", ["code = 3\n", "offset_ff = 1.0\n", "code = three\noffset_ff = 1\n",
                                  "code = 16\noffset_ff = 1\n", "code = 3\noffset_ff = 1\ngain = 2\n",
                                  "code = 3\ncode = 4\noffset_ff = 1\n"])
def test_trim_file_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "trim.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim.load(path)


def test_convert_reads_the_trim_file(tmp_path):
    path = tmp_path / "trim.txt"
    trim.save(path, 5, -0.020, "test")
    done = subprocess.run(["make", "-s", "--no-print-directory", "convert-check", f"TRIM={path}"], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"PYTHON": "python3"})
    assert done.returncode == 0, done.stderr
    assert "code           5" in done.stdout
    assert "offset         -20 fF" in done.stdout
    done = subprocess.run(["make", "-s", "--no-print-directory", "convert-check", f"TRIM={tmp_path / 'none.txt'}"],
                          cwd=ROOT, capture_output=True, text=True, env=os.environ | {"PYTHON": "python3"})
    assert done.returncode != 0


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

def test_worst_difference_either_count_and_order():
    from filtamp import model_bench
    pairs = [(59, 95, 60, 95), (132, 107, 132, 104)]
    assert model_bench.worst_difference(pairs) == 3
    assert model_bench.worst_difference(pairs[::-1]) == 3
    assert model_bench.worst_difference([(100, 100, 98, 100)]) == 2
    assert model_bench.worst_difference([(98, 100, 100, 100)]) == 2
    with pytest.raises(ValueError):
        model_bench.worst_difference([])


def test_levels_from_chain_are_linear_between_its_two_levels():
    chain = {"q_start_fc": 25.0, "q_stop_fc": 16.0, "q_dbl_fc": 40.0, "v_start": 1.2, "v_stop": 0.8, "delay_ns": 4.0}
    levels = model.levels_from_chain(chain)
    assert [levels[f"v_level{level}"] for level in range(5)] == pytest.approx([1.2, 1.1, 1.0, 0.9, 0.8])
    assert [levels[f"q_level{level}"] for level in range(5)] == pytest.approx([25.0, 22.75, 20.5, 18.25, 16.0])
    assert model.charge(0.95, model.curve(levels)) == pytest.approx(19.375e-15)
    with pytest.raises(ValueError):
        model.levels_from_chain({key: value for key, value in chain.items() if key != "v_stop"})
