import math

import numpy as np
import pytest

from base import kit
from model import noise
from model.noise import NoiseError

FILTER = dict(r2=15e3, c2=16e-12, c1=0.6e-12, r3=5e3, c3=0.1e-12, load=0.15e-12)
LOOP = dict(icp=350e-6, kv=200e6, filter=FILTER, ratio=32, reference_hz=200e6, delay=0.5e-9)
QUIET = dict(fast=0.0, frequency=[1e3, 1e10], slow=[0.0, 0.0])


def sources(oscillator_fast=0.0, pump_fast=0.0, pump_slow=0.0, frequency_hz=6.4e9, overlap=0.4e-9):
    return dict(
        temperature_c=25.0,
        oscillator=dict(QUIET, frequency_hz=frequency_hz, fast=oscillator_fast),
        pump=dict(fast=pump_fast, frequency=[1e3, 1e10], slow=[pump_slow, pump_slow], overlap_s=overlap),
    )


def test_flat_phase_noise_gives_the_analytic_jitter():
    frequency = np.logspace(4, 8, 501)
    level = np.full_like(frequency, -100.0)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 3.2e9)
    assert expected == pytest.approx(7.0334e-12, rel=1e-4)
    assert noise.rms_jitter(frequency, level, 3.2e9) == pytest.approx(expected, rel=1e-9)
    assert noise.rms_jitter(frequency, level, 3.1e9) == pytest.approx(expected * 3.2 / 3.1, rel=1e-9)


def test_free_running_oscillator_at_the_divided_output():
    # with no loop gain the oscillator's 1/f^2 noise passes, and its phase halves in the divider
    fast = 700.0
    loop = dict(LOOP, icp=1e-15, kv=1.0)
    result = noise.jitter(sources(oscillator_fast=fast), loop, 3.2e9)
    low, high = noise.BAND_HZ
    phase_power = fast / (2 * math.pi) ** 2 * (1 / low - 1 / high) / noise.OUTPUT_DIVIDER ** 2
    expected = math.sqrt(phase_power) / (2 * math.pi * 3.2e9)
    assert result["by_source"]["oscillator"] == pytest.approx(expected, rel=2e-3)
    assert result["jitter_s"] == pytest.approx(expected, rel=2e-3)
    at_1mhz = np.interp(1e6, result["frequency_hz"], result["phase_noise_dbc"]["oscillator"])
    assert at_1mhz == pytest.approx(10 * math.log10(fast / (2 * math.pi * 1e6) ** 2 / 2) - 6.0206,
                                    abs=0.01)


def test_reference_in_band_is_raised_by_the_ratio_over_the_divider():
    result = noise.jitter(sources(), LOOP, 3.2e9)
    assert result["phase_noise_dbc"]["reference"][0] == pytest.approx(-150 + 20 * math.log10(16), abs=0.05)
    assert result["by_source"]["reference"] > 0


def test_pump_in_band_follows_current_and_duty():
    fast = 1.6e-22
    result = noise.jitter(sources(pump_fast=fast), LOOP, 3.2e9)
    duty = 0.4e-9 * 200e6
    phase = (2 * math.pi * 32 / LOOP["icp"]) ** 2 * duty * fast
    expected = 10 * math.log10(phase / noise.OUTPUT_DIVIDER ** 2 / 2)
    assert result["phase_noise_dbc"]["pump"][0] == pytest.approx(expected, abs=0.05)
    doubled = noise.jitter(sources(pump_fast=fast), dict(LOOP, icp=2 * LOOP["icp"]), 3.2e9)
    assert doubled["phase_noise_dbc"]["pump"][0] == pytest.approx(expected - 6.0206, abs=0.05)


def test_slow_pump_noise_counts_with_the_duty_squared():
    slow = 1e-21
    result = noise.jitter(sources(pump_slow=slow), LOOP, 3.2e9)
    duty = 0.4e-9 * 200e6
    phase = (2 * math.pi * 32 / LOOP["icp"]) ** 2 * duty ** 2 * slow
    expected = 10 * math.log10(phase / noise.OUTPUT_DIVIDER ** 2 / 2)
    assert result["phase_noise_dbc"]["pump"][0] == pytest.approx(expected, abs=0.05)


def test_filter_resistors_follow_temperature():
    cold = noise.jitter(dict(sources(), temperature_c=-40.0), LOOP, 3.2e9)
    hot = noise.jitter(dict(sources(), temperature_c=125.0), LOOP, 3.2e9)
    ratio = (125 + 273.15) / (-40 + 273.15)
    for name in ("filter_r2", "filter_r3"):
        assert hot["by_source"][name] / cold["by_source"][name] == pytest.approx(math.sqrt(ratio), rel=1e-6)


def test_low_bin_uses_its_own_reference():
    loop = dict(LOOP, reference_hz=193.75e6)
    result = noise.jitter(sources(frequency_hz=6.2e9), loop, 3.1e9)
    assert result["jitter_s"] > 0
    with pytest.raises(NoiseError):
        noise.jitter(sources(frequency_hz=6.2e9), loop, 3.2e9)


def test_total_is_the_root_sum_of_the_sources():
    result = noise.jitter(sources(oscillator_fast=500.0, pump_fast=1e-22), LOOP, 3.2e9)
    total = math.sqrt(sum(value ** 2 for value in result["by_source"].values()))
    assert result["jitter_s"] == pytest.approx(total, rel=1e-9)


@pytest.mark.parametrize("output", [6.4e9, 1.6e9, 0.0])
def test_wrong_output_divider_fails(output):
    with pytest.raises(NoiseError):
        noise.jitter(sources(), LOOP, output)


def test_sources_from_the_other_bin_fail():
    with pytest.raises(NoiseError):
        noise.jitter(sources(frequency_hz=6.2e9), LOOP, 3.2e9)


@pytest.mark.parametrize("change", [
    lambda s, l: s.pop("pump"),
    lambda s, l: s.pop("temperature_c"),
    lambda s, l: l.pop("kv"),
    lambda s, l: l.update(icp=-1e-6),
    lambda s, l: l.update(delay=float("nan")),
    lambda s, l: l["filter"].pop("r3"),
    lambda s, l: s["oscillator"].update(fast="lots"),
    lambda s, l: s["oscillator"].update(slow=[0.0, float("nan")]),
    lambda s, l: s["oscillator"].update(frequency=[1e3]),
    lambda s, l: s["pump"].update(overlap_s=0.0),
    lambda s, l: s["pump"].update(slow=[1e-21, -1e-21]),
])
def test_missing_or_garbled_input_fails(change):
    garbled = sources()
    loop = dict(LOOP, filter=dict(FILTER))
    change(garbled, loop)
    with pytest.raises(NoiseError):
        noise.jitter(garbled, loop, 3.2e9)


def test_garbled_frequency_grid_fails():
    with pytest.raises(NoiseError):
        noise.rms_jitter([1e4, 1e5, 1e5], [-100, -100, -100], 3.2e9)
    with pytest.raises(NoiseError):
        noise.rms_jitter([1e4, 1e5], [-100, float("nan")], 3.2e9)


def test_cycle_phases_weigh_a_narrow_peak_right():
    phases, weights = noise.cycle_phases()
    assert weights.sum() == pytest.approx(1.0)
    assert np.all(np.diff(phases) > 0)
    # a peak at each zero crossing as narrow as the pair's switching
    peak = lambda phase: np.exp(-(np.sin(phase) / 0.3) ** 2)
    exact = peak(np.linspace(0, 2 * np.pi, 20001)[:-1]).mean()
    clustered = abs(np.sum(weights * peak(phases)) / exact - 1)
    equal = abs(peak(2 * np.pi * np.arange(noise.PHASES) / noise.PHASES).mean() / exact - 1)
    assert clustered < 0.05
    assert clustered < equal / 2


def test_coupled_nodes_of_the_oscillator():
    text = (kit.ROOT / "spice" / "vco.sp").read_text()
    nodes = noise.coupled_nodes(text)
    assert "tp" not in nodes and "tn" not in nodes
    assert nodes and len(nodes) == len(set(nodes))
    with pytest.raises(NoiseError):
        noise.coupled_nodes(".subckt other a b\nr1 a b 1k\n.ends other\n")


def raw_bytes(names, rows, flags="real"):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()


def test_device_spectra_square_each_device_total(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_q.x1.q1", "onoise_q.x1.q1_ic", "onoise_r.r2"]
    rows = [[1e3, 5.0, 3.0, 2.0, 4.0], [1e6, 5.0, 1.0, 1.0, 4.0]]
    path = tmp_path / "p.raw"
    path.write_bytes(raw_bytes(names, rows))
    frequency, power = noise.device_spectra(path, "p")
    assert list(frequency) == [1e3, 1e6]
    assert sorted(power) == ["q.x1.q1", "r.r2"]
    assert list(power["q.x1.q1"]) == [9.0, 1.0]


@pytest.mark.parametrize("damage", ["truncated", "complex", "count", "missing"])
def test_garbled_raw_file_fails(tmp_path, damage):
    names = ["frequency", "onoise_r.r2"]
    rows = [[1e3, 4.0], [1e6, 4.0]]
    data = raw_bytes(names, rows, flags="complex" if damage == "complex" else "real")
    if damage == "truncated":
        data = data[:-8]
    if damage == "count":
        data = data.replace(b"No. Variables: 2", b"No. Variables: 3")
    path = tmp_path / "p.raw"
    if damage != "missing":
        path.write_bytes(data)
    with pytest.raises(NoiseError):
        noise.device_spectra(path, "p")


def test_raw_file_without_devices_fails(tmp_path):
    path = tmp_path / "p.raw"
    path.write_bytes(raw_bytes(["frequency", "onoise_spectrum"], [[1e3, 1.0], [1e6, 1.0]]))
    with pytest.raises(NoiseError):
        noise.device_spectra(path, "p")


def test_measure_sources_refuses_bad_arguments(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* nokit\n")
    netlist.write_text("* empty\n")
    with pytest.raises(NoiseError):
        noise.measure_sources(header, netlist, tmp_path, "nokit_1v20_25c", 49, 0.6, 34)
    with pytest.raises(NoiseError):
        noise.measure_sources(header, netlist, tmp_path, "tt_1v20_25c", 128, 0.6, 34)
    with pytest.raises(NoiseError):
        noise.measure_sources(header, netlist, tmp_path, "tt_1v20_25c", 40.5, 0.6, 34)
    with pytest.raises(NoiseError):
        noise.measure_sources(header, netlist, tmp_path, "tt_1v20_25c", 49, 1.5, 34)
    with pytest.raises(NoiseError):
        noise.measure_sources(header, tmp_path / "absent.spice", tmp_path, "tt_1v20_25c", 49, 0.6, 34)
