import re

import numpy as np
import pytest

from model import benches, charge, fit

VDD = 1.2
STEP = 1e-12
CURRENT = 350e-6


def trapezoids(time, starts, width, ramp=20e-12):
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / ramp, 0, 1)
        fall = np.clip((time - start - width) / ramp, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def table_run(errors, charges, late, release=charge.RELEASE):
    """Waves of a table run: cycle k has edge error errors[k], delivers charges[k] 0.4 ns after its
    later pulse starts and late[k] 4.5 ns after its REFCK edge, in the next cycle's window."""
    count = len(errors)
    stop = charge.stop_time(count)
    time = np.arange(0.0, stop, STEP)
    references = 1e-9 + charge.PERIOD * np.arange(count)
    clocks = references + 80e-12
    feedback = clocks + np.asarray(errors)
    ups = clocks + 300e-12
    downs = feedback + 310e-12
    later = np.maximum(ups, downs)
    current = np.zeros_like(time)
    for start, end, charge_k, late_k in zip(later, clocks, charges, late):
        current[(time >= start + 400e-12) & (time < start + 500e-12)] += charge_k / 100e-12
        current[(time >= end + 4.5e-9) & (time < end + 4.6e-9)] += late_k / 100e-12
    waves = dict(
        ref=trapezoids(time, references - 10e-12, 2.5e-9),
        refck=trapezoids(time, clocks - 10e-12, 2.5e-9),
        fdiv=trapezoids(time, feedback - 10e-12, 2.5e-9),
        up=np.concatenate([trapezoids(time, [u - 10e-12], l + 350e-12 - u) for u, l in zip(ups, later)]
                          ).reshape(count, -1).sum(axis=0),
        dn=np.concatenate([trapezoids(time, [d - 10e-12], l + 360e-12 - d) for d, l in zip(downs, later)]
                          ).reshape(count, -1).sum(axis=0),
        current=current,
        vcp=np.full_like(time, 0.6),
    )
    return time, waves


def test_cycles_measure_error_charge_and_timing():
    errors = [-120e-12, -120e-12, 40e-12, 250e-12, -30e-12]
    charges = [-30e-15, -30e-15, 12e-15, 60e-15, -8e-15]
    late = [-3e-15, -2e-15, 1e-15, 5e-15, 0.0]
    time, waves = table_run(errors, charges, late)
    rows = charge.cycles(time, waves, VDD, charge.RELEASE)
    # cycle 0 is parked and cycle 1 left out
    assert [row["error"] for row in rows] == pytest.approx(errors[2:], abs=0.1e-12)
    expected = [charges[k] + late[k - 1] for k in range(2, len(errors))]
    assert [row["charge"] for row in rows] == pytest.approx(expected, abs=0.2e-15)
    row = rows[0]
    assert row["reference"] == pytest.approx(80e-12, abs=0.1e-12)
    assert row["up_delay"] == pytest.approx(300e-12, abs=0.1e-12)
    assert row["down_delay"] == pytest.approx(310e-12, abs=0.1e-12)
    assert row["up_reset"] == pytest.approx(350e-12, abs=0.1e-12)
    assert row["down_reset"] == pytest.approx(360e-12, abs=0.1e-12)
    assert row["vcp"] == pytest.approx(0.6)
    timing = charge.timing(rows)
    assert timing["down_delay"] == pytest.approx(310e-12, abs=0.1e-12)


@pytest.mark.parametrize("change", ["missing", "nan", "time", "late release", "no feedback", "short"])
def test_garbled_table_runs_raise(change):
    time, waves = table_run([0.0] * 4, [1e-15] * 4, [0.0] * 4)
    release = charge.RELEASE
    if change == "missing":
        del waves["current"]
    elif change == "nan":
        waves["vcp"][100] = np.nan
    elif change == "time":
        time = time[::-1].copy()
    elif change == "late release":
        release = 30e-9
    elif change == "no feedback":
        waves["fdiv"][:] = 0.0
    elif change == "short":
        waves["dn"] = waves["dn"][:-5]
    with pytest.raises(charge.ChargeError):
        charge.cycles(time, waves, VDD, release)


def passes(truth, errors, bias):
    """Rows of a sweep up the errors and back, each pass carrying its own late charge."""
    up = [dict(error=e, charge=truth(e) - bias, vcp=0.55) for e in errors]
    down = [dict(error=e, charge=truth(e) + bias, vcp=0.65) for e in errors[::-1]]
    return up + down


def truth(error):
    return CURRENT * (0.6 * error - 0.4 * max(error - 100e-12, 0.0)) - 3e-15


def test_table_takes_the_mean_of_both_passes():
    errors = list(charge.ERRORS)
    found = charge.table(passes(truth, errors, 4e-15), len(errors))
    assert found["error"] == pytest.approx(errors)
    assert found["charge"] == pytest.approx([truth(e) for e in errors], abs=1e-21)
    assert found["vcp"] == pytest.approx(0.6)
    assert found["passes"] == pytest.approx(8e-15)


@pytest.mark.parametrize("change", ["order", "apart", "short", "narrow"])
def test_bad_sweeps_raise(change):
    errors = list(charge.ERRORS)
    rows = passes(truth, errors, 1e-15)
    if change == "order":
        rows = rows[len(errors):] + rows[:len(errors)]
    elif change == "apart":
        rows[3] = dict(rows[3], error=rows[3]["error"] + 8e-12)
    elif change == "short":
        rows = rows[:-1]
    elif change == "narrow":
        rows = passes(truth, [e / 2 for e in errors], 1e-15)
    with pytest.raises(charge.ChargeError):
        charge.table(rows, len(errors))


def test_sweep_order_and_constant_runs():
    assert charge.sweep([-1, 0, 2]) == [-1, -1, -1, 0, 2, 2, 0, -1]
    rows = [dict(error=50e-12, charge=q) for q in (9e-15, 7e-15, 6e-15, 5e-15, 5.2e-15, 4.8e-15)]
    assert charge.constant_charge(rows) == pytest.approx((50e-12, 5e-15))
    with pytest.raises(charge.ChargeError):
        charge.constant_charge(rows[:3])


def section(**changes):
    errors = [e * 1e-12 for e in (-300, -200, -100, -50, 0, 50, 100, 200, 300)]
    return dict(dict(code=52, vcp=0.6, error=errors, charge=[truth(e) for e in errors]), **changes)


def test_table_interpolates_and_extends_at_the_far_end_gain():
    table = charge.Table(section())
    assert table.charge(25e-12) == pytest.approx(truth(25e-12))
    assert table.charge(0.0) == pytest.approx(-3e-15)
    assert table.gain() == pytest.approx(0.6 * CURRENT)
    # past +300 ps at 0.2 of the current, and past -300 ps at 0.6 of it
    assert table.charge(1e-9) == pytest.approx(truth(300e-12) + 0.2 * CURRENT * 700e-12)
    assert table.charge(-2e-9) == pytest.approx(truth(-300e-12) - 0.6 * CURRENT * 1.7e-9)
    assert table.charge(-0.5e-9) < table.charge(-0.3e-9) < 0 < table.charge(0.3e-9) < table.charge(0.5e-9)


@pytest.mark.parametrize("change", [
    dict(code=0), dict(code=True), dict(code=12.5), dict(vcp=1.3), dict(vcp=-0.1), dict(vcp="0.6"),
    dict(error=[-3e-10, 0.0, 3e-10]), dict(charge=[1e-15] * 8), dict(charge=None),
    dict(error=[e * 1e12 for e in section()["error"]]), dict(charge=[-q for q in section()["charge"]]),
    dict(charge=section()["charge"][:4] + [float("nan")] + section()["charge"][5:]),
    dict(error=section()["error"][::-1]), dict(error=[e + 400e-12 for e in section()["error"]]),
])
def test_garbled_tables_raise(change):
    with pytest.raises(charge.ChargeError):
        charge.check_section(section(**change), VDD)


def test_sane_table_passes_and_a_missing_one_raises():
    assert charge.check_section(section(), VDD)["code"] == 52
    with pytest.raises(charge.ChargeError):
        charge.check_section(None, VDD)


def pwl_points(deck, name):
    match = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", deck, re.MULTILINE)
    values = match.group(1).split()
    return [(float(t), v) for t, v in zip(values[::2], values[1::2])]


def test_table_deck_places_every_feedback_edge():
    delays = [-100e-12, -100e-12, 0.0, 150e-12, 300e-12]
    deck = benches.pump_table("h.spice", "n.spice", ".", 52, delays, 3.5e-9, 24e-9)
    rises = [t for t, v in pwl_points(deck, "vdiv") if v == "0"][1::2]
    assert rises == pytest.approx([1e-9 + 5e-9 * k + d for k, d in enumerate(delays)], abs=1e-15)
    assert "xtie_icp5 icp5 vdd 0 sg13g2_tiehi" in deck and "xtie_icp0 icp0 vdd 0 sg13g2_tielo" in deck
    deck = benches.pump_table("h.spice", "n.spice", ".", 52, delays, 3.5e-9, 24e-9, behavioural=True)
    phase = pwl_points(deck, "vdivphase")
    whole = [t for t, v in phase if float(v).is_integer() and float(v) >= 0]
    assert whole[:5] == pytest.approx([1e-9 + 5e-9 * k + d + 105e-12 for k, d in enumerate(delays)], abs=1e-15)
    with pytest.raises(ValueError):
        benches.pump_table("h.spice", "n.spice", ".", 52, [300e-12, -2.3e-9], 3.5e-9, 12e-9)


def test_table_run_read_from_its_file(tmp_path, monkeypatch):
    monkeypatch.setattr(charge, "ERRORS", tuple(e * 1e-12 for e in (-300, -100, 0, 100, 300)))
    order = charge.sweep(charge.ERRORS)
    time, waves = table_run(order, [truth(e) for e in order], [0.0] * len(order))
    keep = slice(None, None, 2)
    columns = []
    for name in charge.WAVES:
        columns += [time[keep], waves[name][keep]]
    np.savetxt(tmp_path / "pulse.txt", np.column_stack(columns))
    found = fit.read_table(tmp_path, VDD, 52)
    assert found["code"] == 52
    assert found["error"] == pytest.approx(list(charge.ERRORS), abs=0.2e-12)
    assert found["charge"] == pytest.approx([truth(e) for e in charge.ERRORS], abs=0.1e-15)
    assert found["timing"]["up_delay"] == pytest.approx(300e-12, abs=0.2e-12)
    (tmp_path / "pulse.txt").write_text("0 1\n")
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path, VDD, 52)
