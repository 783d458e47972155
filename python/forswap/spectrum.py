import math

import numpy as np

CODES = 16
SHORTEST = 256          # samples in the shortest record accepted
LEAKAGE_DB = -30.0      # a neighbour of the signal bin above this, relative to it, is leakage


class SpectrumError(Exception):
    pass


def _record(codes, cycles):
    y = np.asarray(codes, dtype=float)
    if y.ndim != 1 or len(y) < SHORTEST:
        raise SpectrumError(f"a record of {y.size} samples; {SHORTEST} or more are needed")
    if not np.all(np.isfinite(y)):
        raise SpectrumError("the record holds a value that is not a number")
    n = len(y)
    if int(cycles) != cycles or not 0 < cycles < n / 2:
        raise SpectrumError(f"{cycles} cycles in {n} samples is no coherent sine below Nyquist")
    if math.gcd(int(cycles), n) != 1:
        raise SpectrumError(f"{cycles} cycles and {n} samples share a factor, so phases repeat")
    return y, n, int(cycles)


def _check_coherent(y, cycles):
    # A coherent record puts the sine in one bin of a rectangular-window FFT, so its neighbours
    # hold only noise and distortion. Leakage there means the frequency is off the bin.
    spectrum = np.abs(np.fft.rfft(y - y.mean())) ** 2
    peak = int(np.argmax(spectrum[1:])) + 1
    if peak != cycles:
        raise SpectrumError(f"the largest tone is in bin {peak}, not in bin {cycles}")
    neighbours = max(spectrum[cycles - 1], spectrum[cycles + 1], 1e-30 * spectrum[cycles])
    if 10 * np.log10(neighbours / spectrum[cycles]) > LEAKAGE_DB:
        raise SpectrumError("the tone leaks into the next bin, so the record is not coherent")


def sine_fit(codes, cycles):
    """Amplitude, phase terms and offset of the coherent sine in a record, and the residual."""
    y, n, cycles = _record(codes, cycles)
    _check_coherent(y, cycles)
    phase = 2 * np.pi * cycles * np.arange(n) / n
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(n)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coef
    return float(np.hypot(coef[0], coef[1])), float(coef[2]), residual


def enob(codes, cycles, codes_total=CODES):
    """ENOB of a coherent sine record of codes, from SINAD by a three-term sine fit at the known
    frequency. A sine larger than full scale is clipped by the end codes and is refused."""
    amplitude, offset, residual = sine_fit(codes, cycles)
    if amplitude + abs(offset - (codes_total - 1) / 2) > codes_total / 2:
        raise SpectrumError(f"a sine of {amplitude:.2f} codes at {offset:.2f} is clipped by the end codes")
    noise = float(np.sqrt(np.mean(residual ** 2)))
    if noise == 0:
        raise SpectrumError("the record fits a sine exactly, so it was never quantised")
    sinad = 20 * np.log10(amplitude / np.sqrt(2) / noise)
    return (sinad - 1.76) / 6.02


def dnl(codes, codes_total=CODES):
    """DNL of the inner codes 1 to codes_total - 2, in LSB, from a sine histogram: each transition
    is placed where the cumulative count puts it on an arcsine, and every width is divided by the
    mean inner width, so the sine's amplitude and offset need not be known."""
    values = np.asarray(codes)
    if values.ndim != 1 or len(values) < SHORTEST:
        raise SpectrumError(f"a record of {values.size} samples; {SHORTEST} or more are needed")
    if not np.all(np.equal(np.mod(values, 1), 0)) or values.min() < 0 or values.max() >= codes_total:
        raise SpectrumError(f"the record holds a value that is no code from 0 to {codes_total - 1}")
    counts = np.bincount(values.astype(int), minlength=codes_total)
    if counts[0] == 0 or counts[-1] == 0:
        raise SpectrumError("the sine does not reach both end codes, so the inner codes are not covered")
    cumulative = np.cumsum(counts)[:-1] / len(values)
    transitions = -np.cos(np.pi * cumulative)
    widths = np.diff(transitions)
    return widths / widths.mean() - 1


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SpectrumError("nothing to take the worst of")
    return float(values[int(np.argmax(np.abs(values)))])


def flash_fraction(flags):
    """Share of converted samples that ran as a flash."""
    values = np.asarray(flags)
    if values.size == 0:
        raise SpectrumError("no conversion")
    if not np.all(np.isin(values, (0, 1))):
        raise SpectrumError("a flash flag is neither 0 nor 1")
    return float(values.mean())
