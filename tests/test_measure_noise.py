from pathlib import Path

import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure import noise

CASES = Path(__file__).parent / "cases" / "measure"
SOURCE_NOISE = np.sqrt(4 * 1.380649e-23 * 290 * 100)


def test_matched_source_into_noiseless_load():
    frequency, inoise, _ = noise.read_noise(CASES / "noise_match" / "noise.txt")
    assert noise.nf_db(frequency, inoise, 5.2e9) == pytest.approx(0.0, abs=1e-3)


def test_pad_at_290k_gives_its_loss():
    frequency, inoise, _ = noise.read_noise(CASES / "noise_pad" / "noise.txt")
    assert noise.nf_db(frequency, inoise, 5.2e9) == pytest.approx(10 * np.log10(4), abs=1e-3)


def test_twice_the_source_noise_power_is_3db():
    frequency = np.array([5e9, 5.4e9])
    inoise = np.full(2, np.sqrt(2) * SOURCE_NOISE)
    assert noise.nf_db(frequency, inoise, 5.2e9) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("frequency, factors, expected", [
    ([5.1e9, 5.3e9], [2, 4], 3), ([5.1e9, 5.3e9], [4, 2], 3), ([5.0e9, 5.3e9], [1, 7], 5)])
def test_noise_factor_interpolated(frequency, factors, expected):
    inoise = np.sqrt(factors) * SOURCE_NOISE
    assert noise.nf_db(np.array(frequency), inoise, 5.2e9) == pytest.approx(10 * np.log10(expected))


@pytest.mark.parametrize("frequency", [[1e9, 5.1e9], [5.3e9, 10e9]])
def test_frequency_not_covered(frequency):
    with pytest.raises(MeasureError, match="do not cover"):
        noise.nf_db(np.array(frequency), np.full(2, SOURCE_NOISE), 5.2e9)


@pytest.mark.parametrize("value", ["0.00000000e+00", "-1.26552451e-09"])
def test_inoise_not_positive(value, tmp_path):
    lines = (CASES / "noise_match" / "noise.txt").read_text().splitlines()
    fields = lines[2].split()
    fields[1] = value
    lines[2] = " ".join(fields)
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not positive"):
        noise.read_noise(path)


def test_onoise_is_not_taken_for_inoise():
    frequency, inoise, onoise = noise.read_noise(CASES / "noise_match" / "noise.txt")
    assert np.allclose(inoise, 2 * onoise)
    assert noise.nf_db(frequency, onoise, 5.2e9) < -5
