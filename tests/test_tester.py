import numpy as np
import pytest

from cases import synthetic
from cases.synthetic import LSB, VCM
from measure import MeasureError, figures
from measure.raw import read_vectors

IDEAL = VCM - np.arange(17) * LSB


def measured(raw_of, levels, **waves):
    path = raw_of(synthetic.tester_waves(levels, **waves))
    return figures.tester(read_vectors(path, ["v(pad)", "v(strobe)"]))


def test_ideal_levels_read_at_the_rising_strobe(raw_of):
    result = measured(raw_of, IDEAL, disturbance=2 * LSB)
    assert result["miscoded"] == 0
    assert [result[f"level_{n:02d}"] for n in range(17)] == pytest.approx(IDEAL)


def test_miscoding_on_known_counts(raw_of):
    levels = IDEAL.copy()
    levels[2] += 0.6 * LSB
    levels[15] -= 0.6 * LSB
    levels[7] += 0.4 * LSB
    result = measured(raw_of, levels)
    assert result["miscoded"] == 2
    assert result["level_02"] == pytest.approx(IDEAL[2] + 0.6 * LSB)
    assert result["level_07"] == pytest.approx(IDEAL[7] + 0.4 * LSB)


@pytest.mark.parametrize("strobes", [16, 18])
def test_wrong_number_of_strobes(raw_of, strobes):
    with pytest.raises(MeasureError, match=f"rises {strobes} times"):
        measured(raw_of, np.resize(IDEAL, strobes))
