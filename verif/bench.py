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
          "trim_saturated")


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
             within=5e-6),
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
    for reason in unrunnable:
        print(f"note: FAIL, cannot run {reason}")
    for case in cases:
        outcome = by_name.get(case["name"])
        if outcome is None:
            failures += 1
            print(f"note: FAIL {case['name']}: did not run")
            continue
        if not outcome["passed"]:
            failures += 1
        print(f"note: {'pass' if outcome['passed'] else 'FAIL'} {case['name']}: {outcome['detail']}")
    if crashed is not None:
        print(f"note: the simulation stopped: {crashed}")
    print(f"note: cpu {sim.cpu_seconds():.1f} s for {len(cases)} cases")
    print(f"required_failures = {failures}")
    if reset_failed or crashed is not None or len(results) != len(cases):
        sys.exit(1)


if __name__ == "__main__":
    main()
