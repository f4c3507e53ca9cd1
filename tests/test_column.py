import numpy as np
import pytest

from cases.synthetic import LSB, VCM, column_samples, column_waves
from measure import MeasureError
from measure.figures import column, endpoint_inl
from measure.raw import read_vectors

COUNTS = np.arange(17)
IDEAL = VCM - COUNTS * LSB
PATTERN = 0x5A3C


def measured(raw_of, samples, pattern=PATTERN, **waves):
    path = raw_of(column_waves(samples, **waves))
    return column(read_vectors(path, ["v(out)", "v(smp)"]), pattern)


def test_ideal_column(raw_of):
    result = measured(raw_of, column_samples(PATTERN))
    assert result["errors"] == 0
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["step_mv"] == pytest.approx(37.5)
    assert result["offset_mv"] == pytest.approx(0, abs=1e-9)
    assert [result[f"level_{n:02d}"] for n in COUNTS] == pytest.approx(IDEAL)


@pytest.mark.parametrize("offset, step, count_errors", [
    (-0.010, 0.039, 22),
    (0.015, 0.036, 28),
])
def test_gain_and_offset_leave_no_inl(raw_of, offset, step, count_errors):
    levels = VCM + offset - COUNTS * step
    result = measured(raw_of, column_samples(PATTERN, levels=levels))
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["step_mv"] == pytest.approx(step * 1e3)
    assert result["offset_mv"] == pytest.approx(offset * 1e3)
    assert result["count_errors"] == count_errors
    assert result["read_errors"] == 0


@pytest.mark.parametrize("peak", [0.3, -0.3])
def test_bow_peaks_at_count_8(raw_of, peak):
    levels = IDEAL + peak * LSB * COUNTS * (16 - COUNTS) / 64
    result = measured(raw_of, column_samples(PATTERN, levels=levels))
    assert result["inl_lsb"] == pytest.approx(abs(peak), rel=1e-6)
    assert result["count_errors"] == 0

    inl, step = endpoint_inl(levels)
    assert np.argmax(np.abs(inl)) == 8
    assert inl[8] == pytest.approx(-peak)
    assert step == pytest.approx(-LSB)


def test_bow_is_in_units_of_the_fitted_step(raw_of):
    step = 0.039
    levels = VCM + 0.004 - COUNTS * step + 0.2 * step * COUNTS * (16 - COUNTS) / 64
    result = measured(raw_of, column_samples(PATTERN, levels=levels))
    assert result["inl_lsb"] == pytest.approx(0.2, rel=1e-6)


def test_single_displaced_count(raw_of):
    levels = IDEAL.copy()
    levels[5] -= 0.4 * LSB
    result = measured(raw_of, column_samples(PATTERN, levels=levels))
    assert result["inl_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert result["count_errors"] == 0

    inl, _ = endpoint_inl(levels)
    expected = np.zeros(17)
    expected[5] = 0.4
    assert inl == pytest.approx(expected, abs=1e-9)


def test_displaced_endpoint_tilts_the_line(raw_of):
    levels = IDEAL.copy()
    levels[16] -= 0.32 * LSB
    result = measured(raw_of, column_samples(PATTERN, levels=levels))
    assert result["step_mv"] == pytest.approx(37.5 * 1.02)
    assert result["inl_lsb"] == pytest.approx(0.3 / 1.02, rel=1e-6)


def test_errors_on_known_samples(raw_of):
    bits = np.array([(PATTERN >> row) & 1 for row in range(16)])
    reads = VCM - bits * LSB
    assert bits[2] == 1 and bits[7] == 0 and bits[12] == 1 and bits[0] == 0
    reads[2] = VCM
    reads[7] = VCM - 0.6 * LSB
    reads[12] += 0.4 * LSB
    reads[0] += 0.45 * LSB

    levels = IDEAL.copy()
    levels[4] += 0.6 * LSB
    levels[12] -= 0.7 * LSB
    levels[13] += 0.45 * LSB

    result = measured(raw_of, column_samples(PATTERN, reads=reads, levels=levels))
    assert (result["read_errors"], result["count_errors"], result["errors"]) == (2, 4, 6)


def test_row_i_holds_bit_i(raw_of):
    result = measured(raw_of, column_samples(0x0001), pattern=0x8000)
    assert result["read_errors"] == 2
    assert result["count_errors"] == 0


def test_sample_is_taken_as_the_switch_opens(raw_of):
    result = measured(raw_of, column_samples(PATTERN), pedestal=2 * LSB)
    assert result["errors"] == 0
    assert result["level_00"] == pytest.approx(VCM)


@pytest.mark.parametrize("samples", [49, 51])
def test_wrong_number_of_samples(raw_of, samples):
    all_samples = column_samples(PATTERN)
    all_samples = np.resize(all_samples, samples)
    with pytest.raises(MeasureError, match=f"opens {samples} times"):
        measured(raw_of, all_samples)


def test_data_ending_before_the_last_opening(raw_of):
    with pytest.raises(MeasureError, match="opens 49 times"):
        measured(raw_of, column_samples(PATTERN), tail=-1e-9)


def test_scrambled_order_is_its_own(raw_of):
    from measure.figures import SCRAMBLED
    assert sorted(SCRAMBLED) == list(COUNTS)
    assert abs(SCRAMBLED.index(16) - SCRAMBLED.index(0)) == 1


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_history_of_one_count(raw_of, shift):
    scrambled = IDEAL.copy()
    scrambled[0] += shift * LSB
    result = measured(raw_of, column_samples(PATTERN, scrambled=scrambled))
    assert result["history_lsb"] == pytest.approx(abs(shift), rel=1e-6)
    assert result["offset_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bowed", ["upward", "scrambled"])
def test_inl_is_the_worse_order(raw_of, bowed):
    bow = IDEAL + 0.2 * LSB * COUNTS * (16 - COUNTS) / 64
    flat = IDEAL + 0.1 * LSB * COUNTS * (16 - COUNTS) / 64
    levels, scrambled = (bow, flat) if bowed == "upward" else (flat, bow)
    result = measured(raw_of, column_samples(PATTERN, levels=levels, scrambled=scrambled))
    assert result["inl_lsb"] == pytest.approx(0.2, rel=1e-6)
    assert result[f"inl_{bowed}_lsb"] == pytest.approx(0.2, rel=1e-6)
    assert result["history_lsb"] == pytest.approx(0.1 * 64 / 64, rel=1e-6)


def test_scrambled_miscode_counts(raw_of):
    scrambled = IDEAL.copy()
    scrambled[9] -= 0.6 * LSB
    result = measured(raw_of, column_samples(PATTERN, scrambled=scrambled))
    assert result["count_errors"] == 1
