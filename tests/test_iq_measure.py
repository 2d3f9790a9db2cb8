import numpy as np
import pytest

from iq import bench, block, deck, measure
from iq.measure import MeasurementError

VDD = 1.2
PERIOD = 312.5e-12
STEP = 0.25e-12
EDGE = 20e-12
STOP = 3e-9
START, END = 1e-9, 1e-9 + 4 * PERIOD


def square(time, delay_deg, duty_pct, period=PERIOD):
    """CMOS clock with straight 20 ps edges, rising at delay_deg of the period."""
    phase = np.mod(time - delay_deg / 360 * period, period)
    high = duty_pct / 100 * period
    rise = np.clip(phase / EDGE + 0.5, 0, 1)
    fall = np.clip((phase - high) / EDGE + 0.5, 0, 1)
    wrap = np.clip((phase - period) / EDGE + 0.5, 0, 1)
    return VDD * (rise - fall + wrap)


def outputs(delays=(0, 90, 180, 270), duties=(50, 50, 50, 50), period=PERIOD, stop=STOP):
    time = np.arange(0, stop, STEP)
    clock = 0.25 * np.sin(2 * np.pi * 2 / PERIOD * time + 0.3)
    waves = {"tp": VDD + clock, "tn": VDD - clock}
    for name, delay, duty in zip(measure.PHASES, delays, duties):
        waves[name] = square(time, delay, duty, period)
    return time, waves


def test_quadrature_known_answer():
    time, waves = outputs()
    result = measure.quadrature(time, waves, VDD, START, END)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-4)
    for value in result["spacing"].values():
        assert value == pytest.approx(90.0, abs=0.02)
    for value in result["duty"].values():
        assert value == pytest.approx(50.0, abs=0.02)


def test_unequal_spacing_and_its_sign():
    time, waves = outputs(delays=(0, 91, 178.5, 270))
    result = measure.quadrature(time, waves, VDD, START, END)
    spacing = result["spacing"]
    assert spacing["ck0_p to ck90_p"] == pytest.approx(91.0, abs=0.02)
    assert spacing["ck90_p to ck0_n"] == pytest.approx(87.5, abs=0.02)
    assert spacing["ck0_n to ck90_n"] == pytest.approx(91.5, abs=0.02)
    assert spacing["ck90_n to ck0_p"] == pytest.approx(90.0, abs=0.02)
    assert result["worst_spacing"][0] == "ck90_p to ck0_n"
    assert result["worst_spacing"][1] == pytest.approx(87.5, abs=0.02)


def test_swapped_i_and_q_read_270_degrees():
    time, waves = outputs(delays=(90, 0, 270, 180))
    result = measure.quadrature(time, waves, VDD, START, END)
    assert result["spacing"]["ck0_p to ck90_p"] == pytest.approx(270.0, abs=0.02)
    assert result["worst_spacing"][1] == pytest.approx(270.0, abs=0.02)


def test_half_the_spacing_is_not_read_as_90():
    time, waves = outputs(delays=(0, 45, 180, 225))
    result = measure.quadrature(time, waves, VDD, START, END)
    assert result["spacing"]["ck0_p to ck90_p"] == pytest.approx(45.0, abs=0.02)
    assert result["spacing"]["ck90_p to ck0_n"] == pytest.approx(135.0, abs=0.02)


def test_unequal_duty_known_answer():
    time, waves = outputs(duties=(51, 50, 48.5, 50.2))
    result = measure.quadrature(time, waves, VDD, START, END)
    assert result["duty"]["ck0_p"] == pytest.approx(51.0, abs=0.02)
    assert result["duty"]["ck0_n"] == pytest.approx(48.5, abs=0.02)
    assert result["worst_duty"] == ("ck0_n", pytest.approx(48.5, abs=0.02))


def test_worst_in_both_orders():
    assert measure.worst({"a": 91.0, "b": 88.0}, 90.0) == ("b", 88.0)
    assert measure.worst({"b": 88.0, "a": 91.0}, 90.0) == ("b", 88.0)
    assert measure.worst({"a": 89.0, "b": 92.0}, 90.0) == ("b", 92.0)
    assert measure.worst({"b": 92.0, "a": 89.0}, 90.0) == ("b", 92.0)
    assert measure.worst({"x": 50.5, "y": 47.0}, 50.0) == ("y", 47.0)
    assert measure.worst({"y": 47.0, "x": 50.5}, 50.0) == ("y", 47.0)
    with pytest.raises(MeasurementError):
        measure.worst({}, 90.0)


def test_outputs_at_the_clock_rate_raise():
    time, waves = outputs(period=PERIOD / 2)
    with pytest.raises(MeasurementError):
        measure.quadrature(time, waves, VDD, START, END)


def test_a_stopped_divider_raises():
    time, waves = outputs()
    stopped = time > START + 2 * PERIOD + 10e-12
    for name in measure.PHASES:
        waves[name][stopped] = waves[name][np.argmax(stopped)]
    with pytest.raises(MeasurementError):
        measure.quadrature(time, waves, VDD, START, END)


def test_a_missed_edge_raises():
    time, waves = outputs()
    gap = (time > START + 1.2 * PERIOD) & (time < START + 2.2 * PERIOD)
    waves["ck90_n"][gap] = 0.0
    with pytest.raises(MeasurementError):
        measure.quadrature(time, waves, VDD, START, END)


def test_a_missing_waveform_or_empty_window_raises():
    time, waves = outputs()
    del waves["ck90_p"]
    with pytest.raises(MeasurementError):
        measure.quadrature(time, waves, VDD, START, END)
    time, waves = outputs()
    with pytest.raises(MeasurementError):
        measure.quadrature(time, waves, VDD, END, START)


def write_waves(path, time, waves):
    table = np.column_stack([column for name in deck.SIGNALS
                             for column in (time, waves.get(name, np.zeros_like(time)))])
    np.savetxt(path, table)


def test_load_reads_what_wrdata_writes(tmp_path):
    time, waves = outputs()
    write_waves(tmp_path / "waves.txt", time, waves)
    read_time, read = measure.load(tmp_path / "waves.txt", deck.SIGNALS)
    assert read_time == pytest.approx(time)
    assert read["ck90_n"] == pytest.approx(waves["ck90_n"])


def test_load_refuses_missing_truncated_and_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        measure.load(tmp_path / "absent.txt", deck.SIGNALS)
    time, waves = outputs()
    path = tmp_path / "waves.txt"
    write_waves(path, time, waves)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]) + "\n")
    with pytest.raises(MeasurementError):
        measure.load(path, deck.SIGNALS)
    path.write_text("\n".join(lines[:5] + ["0.1 nan" + lines[5][7:]] + lines[6:]) + "\n")
    with pytest.raises(MeasurementError):
        measure.load(path, deck.SIGNALS)
    path.write_text("")
    with pytest.raises(MeasurementError):
        measure.load(path, deck.SIGNALS)


def test_window_is_whole_output_cycles():
    start, stop = bench.window(6.4e9, 4, 5e-9)
    assert start == pytest.approx(5e-9)
    assert stop - start == pytest.approx(4 * 312.5e-12)
    with pytest.raises(ValueError):
        bench.window(6.4e9, 1, 5e-9)
    assert bench.settle_time("nokit_corner") == max(bench.SETTLE.values())


def fake_run(writer):
    def run(path, folder):
        writer(folder)
        return ""
    return run


@pytest.mark.parametrize("module, arguments", [(bench, ["--corner", "tt_1v20_25c"]),
                                               (block, ["--corner", "tt_1v20_25c"])])
def test_benches_exit_non_zero_when_a_run_fails(tmp_path, monkeypatch, module, arguments):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    arguments = arguments + ["--folder", str(tmp_path)]

    def crash(path, folder):
        raise RuntimeError("ngspice reported 'Timestep too small'")
    monkeypatch.setattr(bench.kit, "run", crash)
    assert module.main(arguments) == 1

    def truncated(folder):
        time, waves = outputs()
        write_waves(folder / "waves.txt", time[:50], {name: value[:50] for name, value in waves.items()})
    monkeypatch.setattr(bench.kit, "run", fake_run(truncated))
    assert module.main(arguments) == 1

    def stopped(folder):
        time, waves = outputs(stop=8e-9)
        for name in measure.PHASES:
            waves[name][:] = 0.0
        write_waves(folder / "waves.txt", time, waves)
    monkeypatch.setattr(bench.kit, "run", fake_run(stopped))
    assert module.main(arguments) == 1
