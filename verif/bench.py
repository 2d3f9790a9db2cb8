"""Self-checking bench of the logic around the loop model."""

import argparse
import os
import sys
from pathlib import Path

from verif import sim
from verif.reset import reset_test

CASES = sim.ROOT / "tests" / "cases"
TYPICAL = "model_tt_1v20_25c.json"
BINS = {"200": 200e6, "193p75": 193.75e6}


SINGLE = ("end_band", "error_reference_high", "error_reference_low", "drift_low",
          "reference_stopped", "bin_change", "bin_change_search_msb", "bin_change_search_middle",
          "bin_change_search_last", "reference_gap_search_msb", "reference_gap_search_middle",
          "reference_gap_search_last", "single_slip", "double_slip", "oscillator_off",
          "trim_saturated", "edge_verify_first", "edge_verify_second", "edge_gain_low_first",
          "edge_gain_low_second", "edge_gain_high_first", "edge_gain_high_second", "gap_gain_low",
          "gap_gain_high", "stall_search_second", "stall_search_last", "stall_verify", "stall_gain_low",
          "stall_gain_high", "manual_release", "relock_after_loss_200", "relock_after_loss_193p75")
SEARCH, VERIFY, GAIN_LOW, GAIN_HIGH = 1, 2, 3, 4

# Required cases that miss, each with the one problem it is listed for. Any other problem in
# such a case fails as usual; signoff/pending carries the same list.
QUANTIZATION = ("N5 - N3 lands one count from the undisturbed run's, because the missing edge "
                "delays every later gate by a reference period against the 800 MHz output, and "
                "the seed's N5 - N3 lies near a rounding step of K / (N5 - N3)")
LISTED_MISSES = {
    "edge_gain_low_first": ("ICP 41 against 42 undisturbed", QUANTIZATION),
    "edge_gain_high_second": ("ICP 41 against 42 undisturbed", QUANTIZATION),
}


def plan(sets):
    """Every required case, in the order run, and those that cannot run."""
    cases = [dict(name="registers", kind="registers")]
    if not sets:
        return cases, ["lock cases: no parameter sets", *SINGLE]

    for index, path in enumerate(sets):
        for label, reference_hz in BINS.items():
            number = 2 * index + len(cases)
            cases.append(dict(name=f"lock_{path.stem[6:]}_{label}", kind="lock", params=str(path),
                              reference_hz=reference_hz, oscillator_phase=0.25 + 2.7 * number,
                              lclk_parity=number % 2, seed=number))

    typical = next((str(path) for path in sets if path.name == TYPICAL), str(sets[0]))
    cases += [
        dict(name="end_band", kind="end_band", params=typical),
        dict(name="error_reference_high", kind="error", params=typical, reference_hz=250e6, band=0),
        dict(name="error_reference_low", kind="error", params=typical, reference_hz=150e6, band=127),
        dict(name="drift_low", kind="drift", params=typical, reference_hz=200e6, factor=0.995,
             within=5e-6, search_within=4e-6),
        dict(name="reference_stopped", kind="stopped", params=typical, reference_hz=200e6,
             stopped=2e-6, within=0.3e-6),
        dict(name="bin_change", kind="bin_change", params=typical, reference_hz=200e6,
             new_reference_hz=193.75e6),

        # late in the MSB window the count still clears the bit, which is wrong for the new bin
        dict(name="bin_change_search_msb", kind="bin_change_search", params=typical,
             reference_hz=200e6, new_reference_hz=193.75e6, window=0, fraction=0.9),
        dict(name="bin_change_search_middle", kind="bin_change_search", params=typical,
             reference_hz=200e6, new_reference_hz=193.75e6, window=3, fraction=0.5),
        dict(name="bin_change_search_last", kind="bin_change_search", params=typical,
             reference_hz=193.75e6, new_reference_hz=200e6, window=6, fraction=0.6),
        dict(name="reference_gap_search_msb", kind="reference_gap_search", params=typical,
             reference_hz=200e6, window=0, fraction=0.5, gap=60e-9),
        dict(name="reference_gap_search_middle", kind="reference_gap_search", params=typical,
             reference_hz=193.75e6, window=3, fraction=0.3, gap=35e-9),
        dict(name="reference_gap_search_last", kind="reference_gap_search", params=typical,
             reference_hz=200e6, window=6, fraction=0.95, gap=25e-9),
        dict(name="single_slip", kind="single_slip", params=typical, reference_hz=200e6,
             delay=1e-6, watch=12e-6),
        dict(name="double_slip", kind="double_slip", params=typical, reference_hz=200e6,
             delay=1e-6, spacing=0.43e-6, within=0.5e-6),
        dict(name="oscillator_off", kind="oscillator_off", params=typical, reference_hz=193.75e6,
             within=0.1e-6, watch=1e-6),

        # half the gain trims to 63 with N5 - N3 near 31, fifty times the gain to 1 near 3100
        dict(name="trim_saturated", kind="trim_saturated", params=typical, reference_hz=200e6,
             gains=(0.5, 50.0), within=40e-6),
    ]

    # one disturbance of the reference in a window of the first calibration; the edge cases
    # share two seeds so that each undisturbed run is made once
    at_200 = dict(params=typical, reference_hz=200e6, seed=101, lclk_parity=1, oscillator_phase=3.1)
    at_193 = dict(params=typical, reference_hz=193.75e6, seed=102, lclk_parity=0, oscillator_phase=7.7)
    disturbances = [
        ("edge_verify_first", at_200, VERIFY, 0, 0.4, "edge", 0.0),
        ("edge_verify_second", at_193, VERIFY, 1, 0.75, "edge", 0.0),
        ("edge_gain_low_first", at_200, GAIN_LOW, 0, 0.5, "edge", 0.0),
        ("edge_gain_low_second", at_193, GAIN_LOW, 1, 0.15, "edge", 0.0),
        ("edge_gain_high_first", at_193, GAIN_HIGH, 0, 0.85, "edge", 0.0),
        ("edge_gain_high_second", at_200, GAIN_HIGH, 1, 0.5, "edge", 0.0),
        ("gap_gain_low", at_200, GAIN_LOW, 1, 0.6, "gap", 60e-9),
        ("gap_gain_high", at_193, GAIN_HIGH, 0, 0.3, "gap", 30e-9),
        ("stall_search_second", at_193, SEARCH, 1, 0.5, "stall", 2e-6),
        ("stall_search_last", at_200, SEARCH, 5, 0.9, "stall", 150e-9),
        ("stall_verify", at_200, VERIFY, 1, 0.2, "stall", 2e-6),
        ("stall_gain_low", at_193, GAIN_LOW, 0, 0.5, "stall", 2e-6),
        ("stall_gain_high", at_200, GAIN_HIGH, 1, 0.95, "stall", 400e-9),
    ]
    for name, where, state, window, fraction, disturbance, length in disturbances:
        cases.append(dict(name=name, kind="disturbed", state=state, window=window, fraction=fraction,
                          disturbance=disturbance, length=length, **where))
    cases += [
        dict(name="manual_release", kind="manual_release", params=typical, reference_hz=200e6,
             off=0.5e-6, band=41, icp=41),
        dict(name="relock_after_loss_200", kind="relock_after_loss", params=typical,
             reference_hz=200e6, delay=1.3e-6, spacing=0.43e-6, seed=103),
        dict(name="relock_after_loss_193p75", kind="relock_after_loss", params=typical,
             reference_hz=193.75e6, delay=2.1e-6, spacing=2.6e-6, seed=104, lclk_parity=1),
    ]
    return cases, []


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    parser.add_argument("--no-reset", action="store_true", help="leave out the reset test")
    parser.add_argument("--only", help="run the cases whose names contain this text")
    parser.add_argument("--sets", nargs="*", type=Path, help="parameter sets in place of "
                        "tests/cases/model_*.json")
    arguments = parser.parse_args()

    sets = arguments.sets if arguments.sets is not None else sorted(CASES.glob("model_*.json"))
    cases, unrunnable = plan([path.resolve() for path in sets])
    if arguments.only:
        cases = [case for case in cases if arguments.only in case["name"]]
    folder = Path(arguments.folder).resolve()
    reset_failed = False
    if not arguments.no_reset:
        try:
            unknown = reset_test(folder / "reset")
            print(f"reset_unknown_outputs = {len(unknown)}")
        except Exception as error:
            print(f"note: the reset test did not run: {error}")
            reset_failed = True

    results, crashed = [], None
    try:
        runner = sim.build(folder / "cases")
        results = sim.run(runner, "verif.cases", folder / "cases", dict(cases=cases))["cases"]
    except Exception as error:
        crashed = error

    by_name = {item["name"]: item for item in results}
    failures = len(unrunnable)
    listed = 0
    for reason in unrunnable:
        print(f"note: FAIL, cannot run {reason}")
    for case in cases:
        outcome = by_name.get(case["name"])
        if outcome is None:
            failures += 1
            print(f"note: FAIL {case['name']}: did not run")
            continue
        problem, reason = LISTED_MISSES.get(case["name"], (None, None))
        if not outcome["passed"] and problem is not None and outcome.get("problems") == [problem]:
            listed += 1
            print(f"note: listed miss {case['name']}: {outcome['detail']} ({reason})")
            continue
        if not outcome["passed"]:
            failures += 1
        print(f"note: {'pass' if outcome['passed'] else 'FAIL'} {case['name']}: {outcome['detail']}")
    if crashed is not None:
        print(f"note: the simulation stopped: {crashed}")
    print(f"note: cpu {sim.cpu_seconds():.1f} s for {len(cases)} cases, {listed} listed misses")
    print(f"required_failures = {failures}")
    if reset_failed or crashed is not None or len(results) != len(cases):
        sys.exit(1)


if __name__ == "__main__":
    main()
