import json
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm

from model import filter as loop_filter
from model import params as parameter_sets
from model import response
from model.loop import Loop, Pump
from model.oscillator import Oscillator

VDD = 1.2
UNIT = 10e-6
ERRORS = [e * 1e-12 for e in range(-300, 325, 25)]


def table(steepness=1.0, offset_charge=0.0, code=35, far=None):
    """Charge of a pump that delivers steepness times its DC current at code 35, beyond +/-200 ps far times."""
    far = steepness if far is None else far
    charges = []
    for error in ERRORS:
        inner = max(-200e-12, min(200e-12, error))
        charges.append(35 * UNIT * (steepness * inner + far * (error - inner)) + offset_charge)
    return dict(code=code, vcp=0.6, error=ERRORS, charge=charges)


def synthetic(gain=200e6, offset_charge=0.0, steepness=1.0):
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
                  table=table(steepness, offset_charge)),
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


def stored_charge(loop, params, start=0.5):
    values = params["filter"]
    capacitance = np.array([values["c1"], values["c2"], values["c3"] + values["load"]])
    return float(capacitance @ (loop.state - start))


def held_error_loop(params, icp, error, vtune=0.6):
    """The loop with the oscillator held at 6.4 GHz, so that FDIV comes error after REFCK every cycle."""
    # REFCK at 2.58 ns, so the oscillator reaches phase 16 at 2.58 ns + error - 0.65 ns
    phase = 16 - 6.4e9 * (2.58e-9 + error - 650e-12)
    loop = Loop(params, 200e6, vtune=vtune, oscillator_phase=phase)
    loop.set_controls(band=49, icp=icp, en_bias=True, en_vco=True, en_cp=True)
    loop.scale_frequency(6.4e9 / loop.frequency, stuck=True)
    return loop


@pytest.mark.parametrize("error", [100e-12, -60e-12, 450e-12, -1.2e-9])
def test_each_comparison_delivers_the_table_charge(error):
    params = synthetic(offset_charge=2e-15)
    params["pump"]["table"] = table(0.6, 2e-15, far=0.3)
    loop = held_error_loop(params, 35, error)
    loop.advance(2.5e-9 + 4 * 5e-9 - 1e-9)
    # inside the table 0.6 of 350 uA, beyond 200 ps 0.3 of it, and 2 fC a comparison
    inner = max(-200e-12, min(200e-12, error))
    expected = 350e-6 * (0.6 * inner + 0.3 * (error - inner)) + 2e-15
    assert stored_charge(loop, params, 0.6) == pytest.approx(4 * expected, rel=2e-3)


def test_table_charge_scales_with_code_and_vcp():
    params = synthetic()
    # the DC current at 0.25 V is half that at 0.6 V, where the table was taken
    params["pump"]["up"] = [[17.5 * UNIT, 35 * UNIT, 35 * UNIT]]
    params["pump"]["down"] = [[17.5 * UNIT, 35 * UNIT, 35 * UNIT]]
    pump = Pump(params)
    assert pump.scale(35, 0.6) == pytest.approx(1.0)
    assert pump.scale(63, 0.6) == pytest.approx(63 / 35)
    assert pump.scale(35, 0.25) == pytest.approx(0.5)
    assert pump.gain(63, 0.6) == pytest.approx(63 * UNIT)
    charges = []
    for icp, vtune in ((35, 0.6), (63, 0.6), (35, 0.25)):
        loop = held_error_loop(params, icp, 100e-12, vtune)
        loop.advance(4e-9)
        charges.append(stored_charge(loop, params, vtune))
    assert charges[0] == pytest.approx(35e-15, rel=1e-3)
    assert charges[1] / charges[0] == pytest.approx(63 / 35, rel=1e-3)
    # VCP steps up by about 60 mV in the pulse, where the DC current grows by 8%
    assert 0.5 < charges[2] / charges[0] < 0.6


def test_long_up_pulse_goes_on_at_the_far_end_gain():
    params = synthetic()
    params["pump"]["table"] = table(0.6, 0.0, far=0.3)
    loop = Loop(params, 200e6, vtune=0.5)
    loop.set_controls(icp=35, en_bias=True, en_cp=True)
    loop.advance(4e-9)
    # UP from 2.9 ns on: 0.6 of 350 uA for 200 ps and 0.3 of it for the rest
    assert stored_charge(loop, params) == pytest.approx(350e-6 * (0.6 * 0.2e-9 + 0.3 * 0.9e-9), rel=1e-6)


def test_steeper_table_doubles_the_correction_and_raises_the_bandwidth():
    moves = []
    for steepness in (0.5, 1.0):
        params = synthetic(steepness=steepness)
        loop = Loop(params, 200e6, vtune=0.6, oscillator_phase=16 - 6.4e9 * (2.58e-9 + 80e-12 - 650e-12))
        loop.set_controls(band=49, icp=35, en_bias=True, en_vco=True, en_cp=True)
        transitions = loop.advance(2.5e-9 + 3 * 5e-9)
        rises = np.array([time for time, level in transitions if level == 1])[:3]
        references = np.array(loop.reference_edges(0, 20e-9))[:3]
        errors = rises - 670e-12 + 650e-12 - references - 80e-12
        moves.append(errors[2] - errors[0])
    assert moves[0] < -1e-12
    assert moves[1] / moves[0] == pytest.approx(2.0, rel=0.1)

    wide = response.figures(synthetic(steepness=1.0), 49, 200e6, 35)
    narrow = response.figures(synthetic(steepness=0.5), 49, 200e6, 35)
    assert narrow["current"] == pytest.approx(175e-6, rel=1e-9)
    assert wide["current"] == pytest.approx(350e-6, rel=1e-9)
    twice = response.figures(synthetic(steepness=0.5), 49, 200e6, 35, current=350e-6)
    assert wide["bandwidth"] == pytest.approx(twice["bandwidth"], rel=1e-9)
    assert wide["bandwidth"] > 1.4 * narrow["bandwidth"]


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


@pytest.mark.parametrize("change", ["section", "ratio", "pump", "band", "text", "no table", "table code",
                                    "table in ps", "table sign", "table length", "table nan", "table vcp"])
def test_garbled_parameter_sets_raise(tmp_path, change):
    params = synthetic()
    section = params["pump"]["table"]
    if change == "section":
        del params["pfd"]
    elif change == "ratio":
        params["ratio"] = 16
    elif change == "pump":
        params["pump"]["up"] = [[1e-4, 1e-4]]
    elif change == "no table":
        del params["pump"]["table"]
    elif change == "table code":
        section["code"] = 64
    elif change == "table in ps":
        section["error"] = [e * 1e12 for e in section["error"]]
    elif change == "table sign":
        section["charge"] = section["charge"][::-1]
    elif change == "table length":
        section["charge"] = section["charge"][:-1]
    elif change == "table nan":
        section["charge"][3] = float("nan")
    elif change == "table vcp":
        section["vcp"] = 1.5
    elif change == "band":
        params["oscillator"]["bands"] = {"x": dict(vtune=[0.5, 0.6], frequency=[1, 2])}
    path = tmp_path / "set.json"
    path.write_text("{ not json" if change == "text" else json.dumps(params))
    with pytest.raises(parameter_sets.ParameterError):
        parameter_sets.load(path)
