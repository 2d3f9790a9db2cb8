"""Lock time of the logic around one parameter set of the loop model."""

import json
from pathlib import Path

from model.params import save
from verif import sim


def run_lock(params, reference_hz, folder, oscillator_phase=0.25, lclk_parity=0):
    """Run the RTL around Loop(params, reference_hz) from reset.

    Returns dict(locked, lock_us, band, icp, err), lock_us from RST_N release
    to LOCK high, None when LOCK does not rise and hold within the run.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    save(params, params_path)
    case = dict(name="lock", kind="lock", params=str(params_path), reference_hz=float(reference_hz),
                oscillator_phase=oscillator_phase, lclk_parity=lclk_parity)
    runner = sim.build(folder)
    results = sim.run(runner, "verif.cases", folder, dict(cases=[case]))
    cases = results.get("cases", [])
    if len(cases) != 1:
        raise RuntimeError(f"the lock run ended without a result, see {folder / 'sim.log'}")
    outcome = cases[0]
    if "lock_us" not in outcome:
        raise RuntimeError(f"the lock run failed: {outcome.get('detail')}")
    (folder / "lock.json").write_text(json.dumps(outcome, indent=1))
    return dict(locked=outcome["locked"], lock_us=outcome["lock_us"], band=outcome["band"],
                icp=outcome["icp"], err=outcome["err"])
