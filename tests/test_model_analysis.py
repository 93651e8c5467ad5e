import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from analysis import (AnalysisError, amplitude_for_power, load_power, power_average_pct, psrr_db,  # noqa: E402
                      switch_share_pct, thdn_pct, tone_amplitude)

RATE = 2.56e6


def tone(count, frequency, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / RATE + phase)


def test_thdn_of_a_third_harmonic():
    signal = tone(20480, 1e3) + tone(20480, 3e3, 1e-3, 0.3)
    assert thdn_pct(signal, RATE, 1e3) == pytest.approx(0.1, rel=1e-3)


def test_thdn_adds_harmonics_and_noise_in_power():
    signal = tone(20480, 1e3) + tone(20480, 3e3, 2e-3) + tone(20480, 12.5e3, 1.5e-3)
    assert thdn_pct(signal, RATE, 1e3) == pytest.approx(0.25, rel=1e-3)


def test_thdn_leaves_out_dc_and_what_lies_above_the_band():
    signal = 0.3 + tone(20480, 1e3) + tone(20480, 40e3, 0.1) + tone(20480, 5e3, 5e-4)
    assert thdn_pct(signal, RATE, 1e3) == pytest.approx(0.05, rel=1e-3)


def test_thdn_needs_whole_tone_periods():
    with pytest.raises(AnalysisError):
        thdn_pct(tone(20000, 1e3), RATE, 1e3)


def test_thdn_fails_on_garbled_or_short_input():
    signal = tone(20480, 1e3)
    signal[100] = math.nan
    with pytest.raises(AnalysisError):
        thdn_pct(signal, RATE, 1e3)
    with pytest.raises(AnalysisError):
        thdn_pct([], RATE, 1e3)
    with pytest.raises(AnalysisError):
        thdn_pct(np.zeros(20480), RATE, 1e3)


def test_tone_amplitude_off_the_bin_grid():
    count = 58986
    signal = 0.02 + tone(count, 217, 1e-3, 1.1) + tone(count, 1e3, 5e-3)
    assert tone_amplitude(signal, RATE, 217) == pytest.approx(1e-3, rel=1e-3)


def test_psrr_is_supply_over_output():
    count = 58986
    output = tone(count, 217, 1e-3)
    assert psrr_db(output, RATE, 217, 0.1) == pytest.approx(40.0, abs=0.01)
    assert psrr_db(2 * output, RATE, 217, 0.1) == pytest.approx(40.0 - 6.02, abs=0.01)


def test_psrr_fails_without_ripple_or_record():
    with pytest.raises(AnalysisError):
        psrr_db(tone(58986, 217, 1e-3), RATE, 217, 0.0)
    with pytest.raises(AnalysisError):
        psrr_db(tone(1000, 217, 1e-3), RATE, 217, 0.1)
    with pytest.raises(AnalysisError):
        psrr_db(np.full(58986, np.inf), RATE, 217, 0.1)


def test_switch_share():
    assert switch_share_pct([0, 1, 1, 0, 0]) == pytest.approx(50.0)
    assert switch_share_pct([0, 0, 0, 0, -1]) == pytest.approx(25.0)
    with pytest.raises(AnalysisError):
        switch_share_pct([0, 2, 0])
    with pytest.raises(AnalysisError):
        switch_share_pct([1])


def test_load_power_of_a_sine():
    voltage = tone(20480, 1e3, amplitude=math.sqrt(2 * 0.1 * 8))
    assert load_power(voltage, 8) == pytest.approx(0.1, rel=1e-6)
    assert load_power(voltage, 4) == pytest.approx(0.2, rel=1e-6)


def test_load_power_fails_on_garbled_input():
    with pytest.raises(AnalysisError):
        load_power([], 8)
    with pytest.raises(AnalysisError):
        load_power(tone(20480, 1e3), 0)
    voltage = tone(20480, 1e3)
    voltage[7] = math.inf
    with pytest.raises(AnalysisError):
        load_power(voltage, 8)


def test_amplitude_for_power_follows_the_square_root():
    assert amplitude_for_power(0.4, 0.104, 0.1) == pytest.approx(0.4 * math.sqrt(0.1 / 0.104), rel=1e-12)
    # less power than the target raises the amplitude, more lowers it
    assert amplitude_for_power(0.4, 0.05, 0.1) == pytest.approx(0.4 * math.sqrt(2), rel=1e-12)
    assert amplitude_for_power(0.4, 0.2, 0.1) == pytest.approx(0.4 / math.sqrt(2), rel=1e-12)


def test_amplitude_for_power_refuses_what_is_not_positive():
    for values in ((0.4, 0.0, 0.1), (0.0, 0.1, 0.1), (0.4, math.nan, 0.1), (0.4, 0.1, -0.1)):
        with pytest.raises(AnalysisError):
            amplitude_for_power(*values)


def test_power_average_is_the_root_mean_square():
    assert power_average_pct([0.08, 0.06]) == pytest.approx(math.sqrt((0.0064 + 0.0036) / 2), rel=1e-12)
    # neither the order nor the worst record's place moves it
    assert power_average_pct([0.06, 0.08]) == pytest.approx(power_average_pct([0.08, 0.06]), rel=1e-12)
    assert power_average_pct([0.1] * 8) == pytest.approx(0.1, rel=1e-12)
    # above the plain mean whenever the records differ
    assert power_average_pct([0.05, 0.15]) > 0.1


def test_power_average_fails_on_garbled_input():
    for values in ([], [0.1, math.nan], [0.1, -0.01], [[0.1, 0.2]]):
        with pytest.raises(AnalysisError):
            power_average_pct(values)
