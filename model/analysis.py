"""Spectral and window measures of the model bench, on one sample a clock period."""
import math

import numpy as np


class AnalysisError(Exception):
    pass


def _samples(values, least=16):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or len(data) < least:
        raise AnalysisError(f"need at least {least} samples, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise AnalysisError("the samples hold nan or inf")
    return data


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


LOBE = 4


def thdn_pct(values, rate, tone, low=20.0, high=20e3):
    """THD+N of a tone in percent: everything in the band but the tone, over the tone.

    The record must hold a whole number of the tone's periods. A sigma-delta output carries far
    more noise above the band than in it, which a plain record leaks into the band through its
    sidelobes, so the record is weighted by a four-term Blackman-Harris window. The tone is the
    power in its main lobe, and the lobes of the tone and of DC are left out of the noise."""
    data = _samples(values)
    count = len(data)
    cycles = tone * count / rate
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 2 * LOBE:
        raise AnalysisError(f"the record holds {cycles:.6f} periods of the tone, not a whole number of at least {2 * LOBE}")
    if not 0 < low < tone < high <= rate / 2:
        raise AnalysisError("the tone must lie inside a band below half the sample rate")
    spectrum = np.abs(np.fft.rfft(data * blackman_harris(count))) ** 2
    frequencies = np.arange(len(spectrum)) * rate / count
    tone_bin = int(round(cycles))
    lobe = np.zeros(len(spectrum), dtype=bool)
    lobe[tone_bin - LOBE + 1:tone_bin + LOBE] = True
    band = (frequencies >= low) & (frequencies <= high) & ~lobe
    band[:LOBE] = False
    signal = spectrum[lobe].sum()
    if signal <= 0:
        raise AnalysisError("the tone is absent")
    return 100 * math.sqrt(spectrum[band].sum() / signal)


def tone_amplitude(values, rate, frequency):
    """Peak amplitude of one frequency by a least-squares fit of a sine, a cosine and a constant,
    so the record need not hold a whole number of its periods. The fit is weighted by a Hann
    window to keep other tones from leaking into it."""
    data = _samples(values)
    if not 0 < frequency < rate / 2:
        raise AnalysisError("the frequency must lie below half the sample rate")
    phase = 2 * np.pi * frequency * np.arange(len(data)) / rate
    if len(data) * frequency / rate < 1:
        raise AnalysisError("the record holds less than one period of the frequency")
    weight = np.sqrt(np.hanning(len(data)))[:, None]
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    (sine, cosine, _), *_ = np.linalg.lstsq(weight * basis, weight[:, 0] * data, rcond=None)
    return math.hypot(sine, cosine)


def psrr_db(output, rate, frequency, ripple):
    """Supply rejection in dB: the ripple's peak on the supply over its peak at the output."""
    if not ripple > 0:
        raise AnalysisError("the ripple amplitude must be positive")
    amplitude = tone_amplitude(output, rate, frequency)
    if amplitude <= 0:
        raise AnalysisError("no ripple at all reaches the output")
    return 20 * math.log10(ripple / amplitude)


def switch_share_pct(states):
    """Share of periods whose bridge state differs from the period before, in percent."""
    data = np.asarray(states)
    if data.ndim != 1 or len(data) < 2:
        raise AnalysisError("need at least two states")
    if not np.all(np.isin(data, (-1, 0, 1))):
        raise AnalysisError("a state is not -1, 0 or +1")
    return 100 * float(np.mean(data[1:] != data[:-1]))


def load_power(voltage, resistance):
    """Mean power in a resistance from the voltage across it, one sample a clock period."""
    data = _samples(voltage)
    if not resistance > 0:
        raise AnalysisError("the load resistance must be positive")
    return float(np.mean(data ** 2)) / resistance


def amplitude_for_power(amplitude, power, target):
    """The tone amplitude that takes the load from `power` to `target`, the power following the
    square of the amplitude."""
    values = (amplitude, power, target)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise AnalysisError("amplitude, power and target must be positive numbers")
    return amplitude * math.sqrt(target / power)


def power_average_pct(figures):
    """Records' THD+N in percent averaged in power, the root of their mean square. The records hold
    the same tone power, so this is the noise and distortion of all of them over the tone."""
    data = np.asarray(figures, dtype=float)
    if data.ndim != 1 or len(data) < 1:
        raise AnalysisError("need at least one record")
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise AnalysisError("a record's figure is not a non-negative number")
    return float(np.sqrt(np.mean(data ** 2)))
