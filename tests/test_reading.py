# ---------------------------------------------------------------------------
# test_reading.py    Reading formula and trim search
# ---------------------------------------------------------------------------
import pytest

from filtamp import reading, trim

# Chip with 10 counts/pF, C_c = 0.5 pF and a code-3 array that is really 4.0 pF
K, COMMON, ARRAY_GAIN = 10, 0.5, 4.0 / 3.5


def counts(cap_pf):
    return round(K * (cap_pf + COMMON))


def test_code_capacitance():
    assert reading.code_pf(0) == 2.0
    assert reading.code_pf(3) == 3.5
    assert reading.code_pf(15) == 9.5


@pytest.mark.parametrize("code", [-1, 16, 3.0, "3", None, True])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        reading.code_pf(code)


def test_trim_transfers_standard():
    n_ext, n_int = counts(3.5), counts(4.0)
    offset = reading.residual_offset_pf(3, n_ext, n_int)
    assert offset == pytest.approx(3.5 * 40 / 45 - 3.5)
    assert reading.trimmed_pf(3, offset, COMMON) == pytest.approx(4.5)


@pytest.mark.parametrize("cap", [2.0, 3.5, 5.0])
def test_reading_known_answer(cap):
    offset = reading.residual_offset_pf(3, counts(3.5), counts(4.0))
    assert reading.reading_pf(counts(cap), counts(4.0), 3, offset, COMMON) == pytest.approx(cap, abs=1e-9)


def test_sign_and_scale_of_offset_matter():
    offset = reading.residual_offset_pf(3, counts(3.5), counts(4.0))
    right = reading.reading_pf(counts(2.0), counts(4.0), 3, offset, COMMON)
    swapped = reading.reading_pf(counts(2.0), counts(4.0), 3, -offset, COMMON)
    doubled = reading.reading_pf(counts(2.0), counts(4.0), 3, 2 * offset, COMMON)
    assert abs(swapped - right) > 0.25 and abs(doubled - right) > 0.25


def test_counts_in_both_orders():
    offset = reading.residual_offset_pf(3, counts(3.5), counts(4.0))
    assert reading.reading_pf(counts(5.0), counts(4.0), 3, offset, COMMON) == pytest.approx(5.0)
    assert reading.reading_pf(counts(4.0), counts(5.0), 3, offset, COMMON) != pytest.approx(5.0)


def test_untrimmed():
    assert reading.untrimmed_pf(55, 38, 3) == pytest.approx(3.5 * 55 / 38)


@pytest.mark.parametrize("n_ext, n_int", [(10, 0), (-1, 10), (10.5, 10), ("10", 10), (None, 10)])
def test_bad_counts_fail(n_ext, n_int):
    with pytest.raises(ValueError):
        reading.reading_pf(n_ext, n_int, 3, 0.0, COMMON)


def test_bad_common_and_offset_fail():
    with pytest.raises(ValueError):
        reading.trimmed_pf(3, 0.0, -0.1)
    with pytest.raises(ValueError):
        reading.trimmed_pf(3, -3.5, 0.2)


def chip(gain, common=0.2, k=24):
    def convert(code):
        return round(k * (3.5 + common)), round(k * (gain * reading.code_pf(code) + common))
    return convert


def best_by_hand(convert):
    return min(reading.CODES, key=lambda code: (abs(convert(code)[0] - convert(code)[1]), code))


@pytest.mark.parametrize("gain", [1.0, 0.9, 1.1, 0.6, 1.6])
def test_search_finds_balance(gain):
    convert = chip(gain)
    code, offset, history = trim.search(convert)
    assert code == best_by_hand(convert)
    n_ext, n_int = convert(code)
    assert offset == pytest.approx(reading.code_pf(code) * n_ext / n_int - 3.5)
    assert len(history) <= 4 or gain in (0.6, 1.6)


def test_search_from_either_side():
    convert = chip(0.9)
    assert trim.search(convert, first=0)[0] == trim.search(convert, first=15)[0] == best_by_hand(convert)


def test_search_stops_at_range_end():
    assert trim.search(chip(3.0))[0] == 0
    assert trim.search(chip(0.3))[0] == 15


def test_search_fails_on_bad_conversion():
    with pytest.raises(ValueError):
        trim.search(lambda code: (40, 0))


def test_separation_known_answer():
    # differences 10, 2 and -7 counts at codes 2, 3 and 4
    history = [(2, 90, 80), (3, 90, 88), (4, 90, 97)]
    assert trim.separation(3, history) == 5


def test_separation_either_side():
    assert trim.separation(3, [(3, 90, 88), (4, 90, 97)]) == 5
    assert trim.separation(3, [(2, 90, 80), (3, 90, 88)]) == 8
    assert trim.separation(4, [(3, 90, 80), (4, 90, 91)]) == 9


@pytest.mark.parametrize("gain", [1.02, 0.9, 1.1])
def test_separation_from_search_matches_hand(gain):
    convert = chip(gain, common=0.25)
    code, _, history = trim.search(convert)
    gaps = {one: abs(convert(one)[0] - convert(one)[1]) for one in reading.CODES}
    nearest = min(gaps[one] for one in (code - 1, code + 1) if one in gaps)
    assert trim.separation(code, history) == nearest - gaps[code]


def test_separation_needs_the_code():
    with pytest.raises(ValueError):
        trim.separation(5, [(3, 90, 88)])
    assert trim.separation(3, [(3, 90, 88)]) is None


def test_counts_per_250ff_known_answer():
    # 58 counts over 3 pF is 4.833 counts per 250 fF
    assert reading.counts_per_250ff(2.0, 48, 5.0, 106) == pytest.approx(58 / 12)
    assert reading.counts_per_250ff(2.0, 48, 2.5, 58) == pytest.approx(5.0)


def test_counts_per_250ff_falling_count_is_negative():
    assert reading.counts_per_250ff(2.0, 106, 5.0, 48) == pytest.approx(-58 / 12)


@pytest.mark.parametrize("low, high", [(5.0, 2.0), (3.5, 3.5), (-1.0, 2.0)])
def test_counts_per_250ff_needs_rising_capacitance(low, high):
    with pytest.raises(ValueError):
        reading.counts_per_250ff(low, 48, high, 106)


@pytest.mark.parametrize("n_low, n_high", [(None, 106), (48, "106"), (-1, 106), (48.5, 106)])
def test_counts_per_250ff_needs_counts(n_low, n_high):
    with pytest.raises(ValueError):
        reading.counts_per_250ff(2.0, n_low, 5.0, n_high)
