import numpy as np
import pytest

from forswap import spectrum

N = 1024
CYCLES = 449


def quantise(amplitude, bits=4, cycles=CYCLES, n=N, offset=0.0, thresholds=None):
    """Codes of an ideal converter for a sine of the given amplitude in LSB about mid-scale."""
    codes = 2 ** bits
    x = amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + 0.3) + offset
    if thresholds is None:
        thresholds = np.arange(1, codes) - codes / 2
    return np.searchsorted(np.asarray(thresholds, dtype=float), x)


# ENOB
def test_four_bit_sine_gives_four_bits():
    # A sine of 7.8 LSB (0.2 dB below full scale) loses log2(8 / 7.8) to the ideal 4 bits.
    assert spectrum.enob(quantise(7.8), CYCLES) == pytest.approx(4 + np.log2(7.8 / 8), abs=0.08)


def test_three_bit_sine_gives_three_bits():
    assert spectrum.enob(quantise(3.9, bits=3), CYCLES, codes_total=8) == pytest.approx(3 + np.log2(3.9 / 4), abs=0.1)


def test_half_amplitude_loses_one_bit():
    full, half = spectrum.enob(quantise(7.8), CYCLES), spectrum.enob(quantise(3.9), CYCLES)
    assert full - half == pytest.approx(1.0, abs=0.15)


def test_added_noise_lowers_enob_as_expected():
    # Gaussian noise of one LSB rms beside quantisation noise of 1/sqrt(12) LSB.
    rng = np.random.default_rng(5)
    x = 7.8 * np.sin(2 * np.pi * CYCLES * np.arange(N) / N) + rng.normal(0, 1.0, N)
    codes = np.clip(np.floor(x + 8), 0, 15)
    expected = (20 * np.log10(7.8 / np.sqrt(2) / np.sqrt(1 + 1 / 12)) - 1.76) / 6.02
    assert spectrum.enob(codes, CYCLES) == pytest.approx(expected, abs=0.15)


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.enob(quantise(7.8, n=128, cycles=57), 57)


def test_off_bin_tone_fails():
    x = 7.8 * np.sin(2 * np.pi * (CYCLES + 0.3) * np.arange(N) / N)
    with pytest.raises(spectrum.SpectrumError, match="coherent"):
        spectrum.enob(np.clip(np.floor(x + 8), 0, 15), CYCLES)


def test_wrong_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.enob(quantise(7.8), CYCLES + 2)


def test_repeating_phases_fail():
    with pytest.raises(spectrum.SpectrumError, match="factor"):
        spectrum.enob(quantise(7.8, cycles=448), 448)


def test_clipped_sine_fails():
    with pytest.raises(spectrum.SpectrumError, match="clipped"):
        spectrum.enob(quantise(11.0), CYCLES)


def test_garbled_record_fails():
    codes = quantise(7.8).astype(float)
    codes[10] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.enob(codes, CYCLES)


# DNL
def test_ideal_converter_has_no_dnl():
    assert np.max(np.abs(spectrum.dnl(quantise(7.8)))) < 0.1


def test_wide_code_reads_its_width():
    # Threshold 9 (between codes 8 and 9) raised by 0.5 LSB: code 8 is 1.5 LSB wide, code 9 0.5.
    thresholds = np.arange(1, 16) - 8.0
    thresholds[8] += 0.5
    found = spectrum.dnl(quantise(7.8, thresholds=thresholds))
    assert found[7] == pytest.approx(0.5, abs=0.12)
    assert found[8] == pytest.approx(-0.5, abs=0.12)
    assert len(found) == 14


def test_missing_code_reads_minus_one():
    thresholds = np.arange(1, 16) - 8.0
    thresholds[4] = thresholds[5]
    found = spectrum.dnl(quantise(7.8, thresholds=thresholds))
    assert found[4] == pytest.approx(-1.0, abs=0.05)


def test_dnl_needs_both_end_codes():
    with pytest.raises(spectrum.SpectrumError, match="end codes"):
        spectrum.dnl(quantise(5.0))


def test_dnl_refuses_a_value_that_is_no_code():
    codes = quantise(7.8)
    codes[3] = 16
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dnl(codes)


def test_worst_keeps_sign_in_both_orders():
    assert spectrum.worst([0.3, -0.5]) == -0.5
    assert spectrum.worst([-0.5, 0.3]) == -0.5
    assert spectrum.worst([0.6, -0.2]) == 0.6
    assert spectrum.worst([-0.2, 0.6]) == 0.6
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst([])


# FLASH FRACTION
def test_flash_fraction():
    assert spectrum.flash_fraction([1, 0, 0, 1, 1, 0, 0, 0]) == pytest.approx(0.375)
    assert spectrum.flash_fraction([0, 0, 0, 1]) == pytest.approx(0.25)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.flash_fraction([])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.flash_fraction([0, 2])
