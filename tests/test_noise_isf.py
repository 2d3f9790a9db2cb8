import math

import numpy as np
import pytest

from model import isf
from model.isf import IsfError
from model.noise import KICK_START, PERIOD_GUESS, SETTLE_CYCLES, kick_schedule

FREQUENCY = 6.35e9
AMPLITUDE = 0.56
# h(phase) = 0.02 + 1.3 cos(phase) - 0.25 cos(2 phase) + 0.1 sin(3 phase), in 1e12 rad/C
TRUE = np.array([0.02, 1.3, 0.0, -0.25, 0.0, 0.0, 0.1, 0.0, 0.0]) * 1e12
COMMON = 2e-4


def synthetic(times, charges, coefficients=TRUE, common=COMMON, step=2e-12, stop=None):
    """A sine whose phase jumps by charge * h(phase) + common at each kick.

    Each jump is spread over about one cycle, as the amplitude's recovery
    spreads it in a real tank, and the frequency drifts slowly.
    """
    stop = stop or times[-1] + 8 * PERIOD_GUESS
    time = np.arange(0.0, stop, step)
    omega = 2 * np.pi * FREQUENCY
    phase = omega * time + 0.3 + 2e15 * time ** 2
    at_kicks = []
    for moment, charge in zip(times, charges):
        here = np.mod(np.interp(moment, time, phase), 2 * np.pi)
        at_kicks.append(here)
        jump = charge * isf.fourier_value(coefficients, here) + common
        phase = phase + jump * 0.5 * (1 + np.tanh((time - moment) * 4 * FREQUENCY))
    synthetic.phases = np.array(at_kicks)
    return time, AMPLITUDE * np.sin(phase)


def measured(time, wave, times, charges):
    kicks = isf.extract(time, wave, times, KICK_START - 0.6e-9, SETTLE_CYCLES * PERIOD_GUESS,
                        0.3 * PERIOD_GUESS)
    return kicks, isf.fit_sensitivity(kicks["phase"], kicks["shift"], charges, 4)


def test_known_sensitivity_is_recovered():
    times, charges = kick_schedule()
    time, wave = synthetic(times, charges)
    kicks, fit = measured(time, wave, times, charges)
    assert kicks["period"] == pytest.approx(1 / FREQUENCY, rel=2e-3)
    assert fit["coefficients"] == pytest.approx(TRUE, abs=0.03e12)
    assert fit["common"] == pytest.approx(COMMON, abs=5e-5)
    assert isf.rms(fit["coefficients"]) == pytest.approx(isf.rms(TRUE), rel=0.02)


def test_sensitivity_sign_follows_the_advance():
    times, charges = kick_schedule()
    time, wave = synthetic(times, charges, coefficients=-TRUE)
    _, fit = measured(time, wave, times, charges)
    assert fit["coefficients"][1] == pytest.approx(-1.3e12, rel=0.03)


def test_kick_phase_counts_from_the_rising_crossing():
    period = 1 / FREQUENCY
    times = KICK_START + period * (5 * np.arange(20) + 0.25)
    charges = np.where(np.arange(20) % 2, -1.0, 1.0) * 10e-15
    time, wave = synthetic(times, charges, coefficients=np.array([0.0, 1e12, 0.0]), common=0.0)
    kicks = isf.extract(time, wave, times, KICK_START - 0.6e-9, 2 * period, 0.3 * period)
    difference = np.angle(np.exp(1j * (kicks["phase"] - synthetic.phases)))
    assert np.all(np.abs(difference) < 0.02)
    assert np.allclose(kicks["shift"], charges * np.cos(synthetic.phases) * 1e12, atol=4e-4)


def test_sensitivity_of_a_plain_tank():
    # a kick q on a node of capacitance c moves a sine of amplitude a by q cos(phase) / (c a)
    capacitance = 1.4e-12
    coefficients = np.array([0.0, 1 / (capacitance * AMPLITUDE), 0.0])
    times, charges = kick_schedule()
    time, wave = synthetic(times, charges, coefficients=coefficients, common=0.0)
    _, fit = measured(time, wave, times, charges)
    assert isf.rms(fit["coefficients"]) == pytest.approx(math.sqrt(0.5) / (capacitance * AMPLITUDE),
                                                         rel=0.02)


def test_fourier_value_round_trip():
    phase = np.linspace(0, 2 * np.pi, 50)
    values = isf.fourier_value(TRUE, phase)
    assert values.shape == phase.shape
    assert isf.fourier_value(TRUE, 0.0) == pytest.approx((0.02 + 1.3 - 0.25) * 1e12)


@pytest.mark.parametrize("change", ["nan", "backwards", "short"])
def test_garbled_waveform_fails(change):
    times, charges = kick_schedule()
    time, wave = synthetic(times, charges)
    if change == "nan":
        wave = wave.copy()
        wave[5000] = np.nan
    elif change == "backwards":
        time = time.copy()
        time[100] = time[99]
    else:
        time, wave = time[:2], wave[:2]
    with pytest.raises(IsfError):
        isf.extract(time, wave, times, KICK_START - 0.6e-9, 2 * PERIOD_GUESS, 0.3 * PERIOD_GUESS)


def test_kicks_outside_the_waveform_fail():
    times, charges = kick_schedule()
    time, wave = synthetic(times, charges)
    with pytest.raises(IsfError):
        isf.extract(time, wave, np.append(times, time[-1] + 1e-9), KICK_START - 0.6e-9,
                    2 * PERIOD_GUESS, 0.3 * PERIOD_GUESS)
    with pytest.raises(IsfError):
        isf.extract(time, wave, times[::-1], KICK_START - 0.6e-9, 2 * PERIOD_GUESS, 0.3 * PERIOD_GUESS)


def test_flat_waveform_fails():
    time = np.linspace(0, 20e-9, 1000)
    with pytest.raises(IsfError):
        isf.extract(time, np.full_like(time, 0.3), [5e-9, 10e-9], 1e-9, 0.3e-9, 0.05e-9)


def test_kicks_of_one_sign_fail():
    phase = np.linspace(0, 6, 20)
    with pytest.raises(IsfError):
        isf.fit_sensitivity(phase, np.zeros(20), np.full(20, 1e-14), 4)


def test_too_few_kicks_fail():
    phase = np.linspace(0, 6, 8)
    charges = np.where(np.arange(8) % 2, -1e-14, 1e-14)
    with pytest.raises(IsfError):
        isf.fit_sensitivity(phase, np.zeros(8), charges, 4)
