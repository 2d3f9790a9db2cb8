"""Reset test of the logic: every output known after reset from unknown inputs."""

import argparse
import os
from pathlib import Path

from verif import sim


def reset_test(folder, trials=6, cycles=600, seed=20):
    """Run the trials; return the output bits found unknown, or raise when the run fails."""
    folder = Path(folder).resolve()
    settings = dict(trials=trials, cycles=cycles, seed=seed, scramble_steps=40, reset_steps=8,
                    writes=True)
    runner = sim.build(folder)
    results = sim.run(runner, "verif.reset_cases", folder, settings)
    if len(results.get("trials", [])) != trials:
        raise RuntimeError("the reset test ended early")
    for trial in results["trials"]:
        print(f"note: reset trial {trial['trial']} (clock stopped in reset: {trial['clock_held']}) "
              f"unknown during reset {len(trial['during_reset'])}, "
              f"after reset {len(trial['after_reset'])}")
    for name in results["unknown"]:
        print(f"note: unknown output bit {name}")
    return results["unknown"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic/reset"))
    parser.add_argument("--trials", type=int, default=6)
    parser.add_argument("--cycles", type=int, default=600)
    parser.add_argument("--seed", type=int, default=20)
    arguments = parser.parse_args()

    try:
        unknown = reset_test(arguments.folder, arguments.trials, arguments.cycles, arguments.seed)
    except Exception as error:
        sim.fail(f"the reset test did not run: {error}")
    print(f"note: cpu {sim.cpu_seconds():.1f} s")
    print(f"reset_unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
