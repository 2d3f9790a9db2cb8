from pathlib import Path

import numpy as np

from verif.bench import SINGLE, plan


def test_no_parameter_sets_fails_every_model_case():
    cases, unrunnable = plan([])
    assert [case["name"] for case in cases] == ["registers"]
    assert len(unrunnable) == 1 + len(SINGLE)


def test_every_set_locks_at_both_bins():
    sets = [Path("tests/cases/model_ff_1v26_m40c.json"), Path("tests/cases/model_tt_1v20_25c.json")]
    cases, unrunnable = plan(sets)
    names = [case["name"] for case in cases]
    assert not unrunnable
    assert len(names) == len(set(names))
    locks = [case for case in cases if case["kind"] == "lock"]
    assert {(case["params"], case["reference_hz"]) for case in locks} == {
        (str(path), hz) for path in sets for hz in (200e6, 193.75e6)}
    assert {case["lclk_parity"] for case in locks} == {0, 1}
    singles = [case for case in cases if case["name"] in SINGLE]
    assert len(singles) == len(SINGLE)
    assert all(case["params"] == str(sets[1]) for case in singles)


def test_error_cases_lie_outside_the_bins():
    cases, _ = plan([Path("tests/cases/model_tt_1v20_25c.json")])
    errors = {case["band"]: case["reference_hz"] for case in cases if case["kind"] == "error"}
    assert errors[0] > 200e6 * 1.1
    assert errors[127] < 193.75e6 * 0.9


def test_search_events_fall_in_several_windows():
    cases, _ = plan([Path("tests/cases/model_tt_1v20_25c.json")])
    for kind in ("bin_change_search", "reference_gap_search"):
        windows = [case["window"] for case in cases if case["kind"] == kind]
        assert len(set(windows)) == len(windows) >= 3
        assert {0, 6} <= set(windows)


def test_reference_gaps_lie_between_the_gap_detector_and_the_watchdog():
    cases, _ = plan([Path("tests/cases/model_tt_1v20_25c.json")])
    gaps = [case for case in cases if case["kind"] == "reference_gap_search"]
    assert gaps
    for case in gaps:
        period = 1 / case["reference_hz"]
        assert 4 * period < case["gap"] < 15 * period


def test_trim_saturated_gains_reach_both_ends_of_the_code_range():
    from model.fit import searched_bands, trim_code
    from model.oscillator import Oscillator
    from model.params import load
    from model.span import scale_gain

    cases, _ = plan([Path("tests/cases/model_tt_1v20_25c.json")])
    case = next(case for case in cases if case["kind"] == "trim_saturated")
    codes = []
    for gain in case["gains"]:
        params = scale_gain(load(case["params"]), gain)
        oscillator = Oscillator(params)
        vdd = float(params["corner"]["vdd"])
        # the steepest scaled tank has no frequency near the top rail, which the search never visits
        with np.errstate(invalid="ignore"):
            band = searched_bands(oscillator, vdd / 2)[0]
            codes.append(trim_code(oscillator.frequency(band, 3 * vdd / 8),
                                   oscillator.frequency(band, 5 * vdd / 8), case["reference_hz"]))
    assert sorted(codes) == [1, 63]
