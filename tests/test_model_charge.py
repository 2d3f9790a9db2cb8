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
    # the first cycle after release is left out
    assert [row["error"] for row in rows] == pytest.approx(errors[1:], abs=0.1e-12)
    expected = [charges[k] + late[k - 1] for k in range(1, len(errors))]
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


def truth(error):
    return CURRENT * (0.6 * error - 0.4 * max(error - 100e-12, 0.0)) - 3e-15


def runs(errors=charge.ERRORS, shift=0.0):
    """Rows of the table's two runs, the negative one first, their skipped cycles left out."""
    negative, positive = charge.sides(errors)
    return [[dict(error=e + shift, charge=truth(e), vcp=0.55 + 0.1 * e / 300e-12) for e in order[charge.SKIP:]]
            for order in (negative, positive)]


def test_table_joins_both_runs_at_zero_error():
    found = charge.table(*runs())
    assert found["error"] == pytest.approx(list(charge.ERRORS))
    assert found["charge"] == pytest.approx([truth(e) for e in charge.ERRORS], abs=1e-21)
    assert found["vcp"] == pytest.approx(0.55, abs=0.01)
    negative, positive = runs()
    positive[0] = dict(positive[0], charge=positive[0]["charge"] + 2e-15)
    assert charge.table(negative, positive)["charge"][charge.ERRORS.index(0.0)] == pytest.approx(truth(0.0) + 2e-15)


@pytest.mark.parametrize("change", ["swapped", "start", "short", "narrow", "order"])
def test_bad_table_runs_raise(change):
    negative, positive = runs()
    if change == "swapped":
        negative, positive = positive, negative
    elif change == "start":
        negative, positive = runs(shift=20e-12)
    elif change == "short":
        positive = positive[:2]
    elif change == "narrow":
        negative, positive = runs([e / 2 for e in charge.ERRORS])
    elif change == "order":
        positive[2], positive[3] = positive[3], positive[2]
    with pytest.raises(charge.ChargeError):
        charge.table(negative, positive)


def test_skew_of_both_feedback_sources():
    assert charge.skew(False, None) == pytest.approx(5e-12)
    assert charge.skew(True, 135e-12) == pytest.approx(135e-12)
    for delay in (None, -20e-12, 135.0):
        with pytest.raises(charge.ChargeError):
            charge.skew(True, delay)


def test_sides_and_constant_runs():
    assert charge.sides([-2, 0, 1, 3]) == [[0.0, 0, -2], [0.0, 0, 1, 3]]
    with pytest.raises(charge.ChargeError):
        charge.sides([-2, 1, 3])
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
    assert whole[:5] == pytest.approx([1e-9 + 5e-9 * k + d for k, d in enumerate(delays)], abs=1e-15)
    with pytest.raises(ValueError):
        benches.pump_table("h.spice", "n.spice", ".", 52, [300e-12, -2.3e-9], 3.5e-9, 12e-9)


def test_table_runs_read_from_their_files(tmp_path, monkeypatch):
    monkeypatch.setattr(charge, "ERRORS", tuple(e * 1e-12 for e in (-300, -100, 0, 100, 300)))
    folders = []
    for name, order in zip(("negative", "positive"), charge.sides(charge.ERRORS)):
        time, waves = table_run(order, [truth(e) for e in order], [0.0] * len(order))
        columns = []
        for wave in charge.WAVES:
            columns += [time, waves[wave]]
        folder = tmp_path / name
        folder.mkdir()
        np.savetxt(folder / "pulse.txt", np.column_stack(columns))
        folders.append(folder)
    found = fit.read_table(folders, VDD, 52)
    assert found["code"] == 52
    assert found["error"] == pytest.approx(list(charge.ERRORS), abs=0.2e-12)
    assert found["charge"] == pytest.approx([truth(e) for e in charge.ERRORS], abs=0.3e-15)
    assert found["timing"]["up_delay"] == pytest.approx(300e-12, abs=0.2e-12)
    with pytest.raises(charge.ChargeError):
        fit.read_table(folders[::-1], VDD, 52)
    (folders[1] / "pulse.txt").write_text("0 1\n")
    with pytest.raises(fit.FitError):
        fit.read_table(folders, VDD, 52)
