import json
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm

from model import filter as loop_filter
from model import params as parameter_sets
from model.loop import Loop
from model.oscillator import Oscillator

VDD = 1.2
UNIT = 10e-6


def synthetic(gain=200e6, offset_charge=0.0):
    """A flat pump, a linear varactor and 6.4 GHz at 0.6 V in band 49."""
    inductance = 0.9e-9
    total = 1 / (4 * math.pi ** 2 * inductance * 6.4e9 ** 2)
    step = 2 * total * 8e6 / 6.4e9
    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    return dict(
        corner=dict(name="tt_1v20_25c", vdd=VDD, temp=25.0),
        ratio=32,
        filter=dict(r2=15e3, c2=16e-12, c1=0.6e-12, r3=5e3, c3=0.1e-12, load=0.15e-12),
        force=dict(voltage=[0.6, 0.45, 0.75, 0.6], resistance=[9.5e3, 8.5e3, 8.5e3, 9.5e3]),
        pump=dict(codes=[35], vcp=[0.25, 0.6, 0.95], up=[[35 * UNIT] * 3], down=[[35 * UNIT] * 3],
                  up_scale=1.0, down_scale=1.0, offset_charge=offset_charge, offset_code=35),
        pfd=dict(up_delay=320e-12, down_delay=320e-12, up_reset=420e-12, down_reset=420e-12),
        delays=dict(reference=80e-12, feedback=650e-12, logic=670e-12, count=340e-12),
        oscillator=dict(inductance=inductance, fixed=total - 49 * step, step=step, msb_error=0.0,
                        varactor=dict(vtune=volts,
                                      capacitance=[-2 * total * gain / 6.4e9 * (v - 0.6) for v in volts]),
                        bands={}),
    )


def test_forced_vtune_follows_the_filter_exactly():
    params = synthetic()
    loop = Loop(params, 200e6)
    loop.set_controls(frc=True, fsel=1)
    loop.advance(0.4e-6)
    conductance = 1 / 8.5e3
    a = loop_filter.state_matrix(params["filter"], conductance)
    drive = loop_filter.input_vector(params["filter"]) * conductance * 0.45
    target = -np.linalg.solve(a, drive)
    expected = target + expm(a * 0.4e-6) @ (np.zeros(3) - target)
    assert loop.vtune == pytest.approx(expected[2], abs=1e-9)
    assert 0.3 < loop.vtune < 0.45


def test_counts_and_feedback_edges_of_a_steady_oscillator():
    loop = Loop(synthetic(), 200e6, vtune=0.6)
    loop.set_controls(band=49, en_bias=True, en_vco=True)
    transitions = loop.advance(2e-6)
    assert loop.frequency == pytest.approx(6.4e9, rel=1e-9)
    window = 768 * 10e-9
    loop.advance(1e-6 + window)
    assert loop.count(1e-6, 1e-6 + window) in (6144, 6145)
    levels = [level for _, level in transitions]
    assert all(a != b for a, b in zip(levels, levels[1:]))
    rises = [time for time, level in transitions if level == 1]
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 5e-9), abs=1e-15)


def test_phase_matches_a_numerical_integration():
    params = synthetic()
    loop = Loop(params, 200e6, vtune=0.3)
    loop.set_controls(band=49, en_bias=True, en_vco=True, frc=True, fsel=0)
    loop.advance(1e-6)
    oscillator = Oscillator(params)
    a = loop_filter.state_matrix(params["filter"], 1 / 9.5e3)
    drive = loop_filter.input_vector(params["filter"]) * 0.6 / 9.5e3

    def slope(_, y):
        return [*(a @ y[:3] + drive), oscillator.frequency(49, y[2])]

    solution = solve_ivp(slope, (0, 1e-6), [0.3, 0.3, 0.3, 0.25], rtol=1e-11, atol=1e-12, max_step=1e-9)
    assert loop.phase == pytest.approx(solution.y[3, -1], abs=2e-3)


def test_up_pulse_charge_with_the_oscillator_off():
    params = synthetic()
    loop = Loop(params, 200e6, vtune=0.5)
    loop.set_controls(icp=35, en_bias=True, en_cp=True)
    loop.advance(4e-9)
    values = params["filter"]
    capacitance = np.array([values["c1"], values["c2"], values["c3"] + values["load"]])
    # REF at 2.5 ns sets UP 0.4 ns later and no FDIV edge ever resets it
    charge = capacitance @ (loop.state - 0.5)
    assert charge == pytest.approx(350e-6 * (4e-9 - 2.9e-9), rel=1e-6)
    assert loop.vcp > 0.5


def test_loop_locks_and_holds_the_ratio():
    loop = Loop(synthetic(), 200e6, vtune=0.58)
    loop.set_controls(band=49, icp=35, en_bias=True, en_vco=True, en_cp=True)
    loop.advance(6e-6)
    start = loop.time - 1e-6
    loop.advance(loop.time + 1e-6)
    assert loop.vtune == pytest.approx(0.6, abs=2e-3)
    assert loop.count(start, start + 1e-6) / 1e-6 * 8 == pytest.approx(6.4e9, rel=2e-5)


def test_static_offset_charge_moves_the_lock_phase():
    errors = []
    for charge in (0.0, 3.5e-15):
        loop = Loop(synthetic(offset_charge=charge), 200e6, vtune=0.6)
        loop.set_controls(band=49, icp=35, en_bias=True, en_vco=True, en_cp=True)
        transitions = loop.advance(8e-6)
        rises = np.array([time for time, level in transitions if level == 1])
        references = np.array(loop.reference_edges(7e-6, 8e-6))
        fdiv = rises[rises > 7e-6][:references.size] - 670e-12 + 650e-12
        errors.append(np.mean(fdiv - references - 80e-12))
    # an extra 3.5 fC a cycle at 350 uA is cancelled by FDIV leading 10 ps more
    assert errors[1] - errors[0] == pytest.approx(-10e-12, abs=0.3e-12)


def test_stopped_oscillator_gives_no_edges_or_counts():
    loop = Loop(synthetic(), 200e6, vtune=0.6)
    loop.set_controls(band=49, en_bias=True, en_vco=False)
    assert loop.advance(1e-6) == []
    assert loop.count(0.0, 1e-6) == 0
    assert loop.frequency == 0.0


def test_reference_bin_and_stop():
    loop = Loop(synthetic(), 200e6)
    assert loop.reference_edges(0, 20e-9) == pytest.approx([2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9])
    loop.advance(10e-9)
    loop.set_reference(193.75e6)
    edges = loop.reference_edges(10e-9, 40e-9)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1 / 193.75e6))
    # half a period was left when the bin changed
    assert edges[0] == pytest.approx(10e-9 + 0.5 / 193.75e6)
    loop.advance(20e-9)
    loop.set_reference(None)
    assert loop.reference_edges(20e-9, 100e-9) == []


def test_dropped_reference_edges_keep_the_phase():
    loop = Loop(synthetic(), 200e6)
    loop.drop_reference(7e-9, 8e-9)
    loop.drop_reference(20e-9, 31e-9)
    edges = loop.reference_edges(0, 40e-9)
    assert edges == pytest.approx([2.5e-9, 12.5e-9, 17.5e-9, 32.5e-9, 37.5e-9])


def test_dropped_edge_sets_no_up_pulse():
    params = synthetic()
    loop = Loop(params, 200e6, vtune=0.5)
    loop.set_controls(icp=35, en_bias=True, en_cp=True)
    loop.drop_reference(2e-9, 3e-9)
    loop.advance(7e-9)
    assert loop.vcp == pytest.approx(0.5, abs=1e-12)
    # the next edge at 7.5 ns sets UP 0.4 ns later
    loop.advance(9e-9)
    values = params["filter"]
    capacitance = np.array([values["c1"], values["c2"], values["c3"] + values["load"]])
    assert capacitance @ (loop.state - 0.5) == pytest.approx(350e-6 * (9e-9 - 7.9e-9), rel=1e-6)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (6e-9, 5e-9), (math.nan, 1e-9), (0.5e-9, 2e-9)])
def test_bad_dropped_intervals_raise(start, stop):
    loop = Loop(synthetic(), 200e6)
    loop.advance(1e-9)
    with pytest.raises(ValueError):
        loop.drop_reference(start, stop)


def test_stuck_oscillator_ignores_vtune_until_the_band_changes():
    loop = Loop(synthetic(), 200e6, vtune=0.6)
    loop.set_controls(band=49, en_bias=True, en_vco=True, frc=True, fsel=2)
    loop.scale_frequency(0.995, stuck=True)
    loop.advance(1e-6)
    assert loop.frequency == pytest.approx(0.995 * 6.4e9)
    loop.set_controls(band=48)
    assert loop.frequency > 6.4e9


@pytest.mark.parametrize("call", [
    lambda loop: loop.set_controls(band=128),
    lambda loop: loop.set_controls(icp=1.5),
    lambda loop: loop.set_controls(colour=1),
    lambda loop: loop.advance(-1e-9),
    lambda loop: loop.count(0.0, 1e-6),
    lambda loop: loop.set_reference(-5.0),
    lambda loop: loop.scale_frequency(0.0),
])
def test_bad_calls_raise(call):
    loop = Loop(synthetic(), 200e6)
    with pytest.raises(ValueError):
        call(loop)


def test_parameter_sets_round_trip(tmp_path):
    path = tmp_path / "set.json"
    parameter_sets.save(dict(synthetic(), generator="test"), path)
    assert parameter_sets.load(path)["filter"]["r2"] == 15e3
    assert path.read_text().startswith('{\n "generator"')


@pytest.mark.parametrize("change", ["section", "ratio", "pump", "band", "text"])
def test_garbled_parameter_sets_raise(tmp_path, change):
    params = synthetic()
    if change == "section":
        del params["pfd"]
    elif change == "ratio":
        params["ratio"] = 16
    elif change == "pump":
        params["pump"]["up"] = [[1e-4, 1e-4]]
    elif change == "band":
        params["oscillator"]["bands"] = {"x": dict(vtune=[0.5, 0.6], frequency=[1, 2])}
    path = tmp_path / "set.json"
    path.write_text("{ not json" if change == "text" else json.dumps(params))
    with pytest.raises(parameter_sets.ParameterError):
        parameter_sets.load(path)
