"""Charge that the pump delivers into the loop filter in one reference cycle, against the edge error.

    python3 -m model.charge --corner ss_1v14_125c --code 53 --behavioural

runs the table's two runs at the corner and code, the same with 25 ps steps
throughout, and a constant-error run at every 25 ps, and prints them side by
side. The edge error is FDIV minus REFCK at the pfd inputs, and a cycle's
charge is everything that flows into the filter from 1 ns before its REFCK
edge to 1 ns before the next.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from base import measure
from model import benches

PS = 1e-12
# 25 ps steps within +/-100 ps, where the loop settles, and 100 ps beyond
ERRORS = tuple(e * PS for e in (-300, -200, -100, -75, -50, -25, 0, 25, 50, 75, 100, 200, 300))
FINE_ERRORS = tuple(e * PS for e in range(-300, 325, 25))
PERIOD = 5e-9
RELEASE = 0.5e-9
LEAD = 1e-9
# the first cycle after release carries the force switches' kick and is left out
SKIP = 1
# the kit buffer delays FDIV by 5 ps less than the refbuf delays REFCK at every corner
SKEW = 5 * PS
SPAN = 25 * PS
FAR = 100 * PS
LIMIT = 2e-9
CONSTANT_CYCLES = 6
CONSTANT_SETTLE = 3
WAVES = ("ref", "refck", "fdiv", "up", "dn", "current", "vcp")


class ChargeError(ValueError):
    pass


def sides(errors):
    """Edge error of every cycle of the table's two runs, each from zero error outward."""
    errors = sorted(errors)
    if 0.0 not in errors:
        raise ChargeError("the table's errors must hold zero")
    negative = [e for e in errors if e <= 0][::-1]
    positive = [e for e in errors if e >= 0]
    return [[0.0] * SKIP + negative, [0.0] * SKIP + positive]


def stop_time(cycles, period=PERIOD):
    """End of the run: the last cycle's window closes LEAD before the next REFCK edge."""
    return 1e-9 + cycles * period - LEAD + 0.3e-9


def cycles(time, waves, vdd, release, skip=SKIP, period=PERIOD):
    """Edge error, pfd timing, charge and mean VCP of each cycle of a table run.

    waves holds ref, refck, fdiv, up, dn, the current into the filter and
    VCP. The first skip cycles after release are left out; each window runs
    from LEAD before one REFCK edge to LEAD before the next, so that a
    cycle's late charge falls in the cycles after it.
    """
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise ChargeError(f"the table run lacks {', '.join(missing)}")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 10 or np.any(np.diff(time) <= 0):
        raise ChargeError("the table run's time does not rise")
    for name in WAVES:
        if np.shape(waves[name]) != time.shape or not np.all(np.isfinite(waves[name])):
            raise ChargeError(f"the table run's {name} is garbled")
    half = vdd / 2
    found = {name: measure.edges(time, np.asarray(waves[name]), half, name=name)
             for name in ("ref", "refck", "fdiv", "up", "dn")}
    falls = {name: measure.edges(time, np.asarray(waves[name]), half, rising=False, name=name)
             for name in ("up", "dn")}
    references = found["refck"][found["refck"] > release]
    last = time[-1]
    references = [edge for edge in references[skip:] if edge + period - LEAD <= last]
    if not references:
        raise ChargeError("the table run has no whole cycle after release")

    def after(values, start, name):
        later = values[(values > start) & (values < start + LIMIT)]
        if later.size == 0:
            raise ChargeError(f"no {name} edge within 2 ns after {start * 1e9:.3f} ns")
        return float(later[0])

    rows = []
    current = np.asarray(waves["current"], dtype=float)
    vcp = np.asarray(waves["vcp"], dtype=float)
    for start in references:
        if found["fdiv"].size == 0:
            raise ChargeError("the table run has no FDIV edge")
        feedback = float(found["fdiv"][np.argmin(np.abs(found["fdiv"] - start))])
        if abs(feedback - start) > period / 2 - LEAD:
            raise ChargeError(f"no FDIV edge within {(period / 2 - LEAD) * 1e9:.1f} ns of REFCK at "
                              f"{start * 1e9:.3f} ns")
        rises = (after(found["up"], start, "UP rise"), after(found["dn"], feedback, "DN rise"))
        resets = (after(falls["up"], rises[0], "UP fall"), after(falls["dn"], rises[1], "DN fall"))
        window = (time >= start - LEAD) & (time <= start + period - LEAD)
        inside = time[window]
        rows.append(dict(
            reference=start - after(found["ref"], start - 0.5e-9, "REF"),
            error=feedback - start,
            up_delay=rises[0] - start,
            down_delay=rises[1] - feedback,
            up_reset=resets[0] - max(rises),
            down_reset=resets[1] - max(rises),
            charge=float(np.trapezoid(current[window], inside)),
            vcp=float(np.trapezoid(vcp[window], inside) / (inside[-1] - inside[0])),
        ))
    return rows


def table(negative, positive):
    """The charge table from the cycles of the two runs, one from zero error down and one up.

    Each run starts from the operating point, so VCP and the pump's slow
    copy of it start together, and the error grows from zero. A cycle then
    follows cycles of nearby error, whose late charge is close to its own,
    and the filter has taken charge of one sign only, as in a run at
    constant error.
    """
    if len(negative) < 3 or len(positive) < 3:
        raise ChargeError(f"the table runs have {len(negative)} and {len(positive)} cycles, three or more each")
    # both runs are alike up to their first measured cycle, at zero error
    if max(abs(row["error"]) for row in (negative[0], positive[0])) > 15 * PS:
        raise ChargeError("a table run does not start at zero error")
    rows = negative[1:][::-1] + positive
    error = np.array([row["error"] for row in rows])
    if np.any(np.diff(error) <= 0):
        raise ChargeError("the table runs' edge errors do not grow from zero")
    if error[0] > -200 * PS or error[-1] < 200 * PS:
        raise ChargeError(f"the table runs span {error[0] * 1e12:.0f} to {error[-1] * 1e12:.0f} ps only")
    cycles = negative + positive
    return dict(
        error=[float(value) for value in error],
        charge=[float(row["charge"]) for row in rows],
        vcp=float(np.mean([row["vcp"] for row in cycles])),
    )


def timing(rows):
    """Mean pfd timing over the cycles of a run."""
    return {key: float(np.mean([row[key] for row in rows]))
            for key in ("reference", "up_delay", "down_delay", "up_reset", "down_reset")}


def constant_charge(rows, settle=CONSTANT_SETTLE):
    """Edge error and charge of a constant-error run, averaged over its cycles after settle."""
    if len(rows) <= settle:
        raise ChargeError(f"the constant-error run has {len(rows)} cycles, more than {settle} needed")
    kept = rows[settle:]
    return float(np.mean([row["error"] for row in kept])), float(np.mean([row["charge"] for row in kept]))


class Table:
    """Charge per cycle against edge error at the table's code and VCP, extended past its ends."""

    def __init__(self, section):
        self.code = int(section["code"])
        self.vcp = float(section["vcp"])
        self.errors = np.asarray(section["error"], dtype=float)
        self.charges = np.asarray(section["charge"], dtype=float)
        # beyond the ends at the incremental gain of the outer 100 ps
        inner = (max(self.errors[0] + FAR, self.errors[1]), min(self.errors[-1] - FAR, self.errors[-2]))
        low = float(np.interp(inner[0], self.errors, self.charges))
        high = float(np.interp(inner[1], self.errors, self.charges))
        self.low_slope = (low - self.charges[0]) / (inner[0] - self.errors[0])
        self.high_slope = (self.charges[-1] - high) / (self.errors[-1] - inner[1])

    def charge(self, error):
        if error < self.errors[0]:
            return float(self.charges[0] + self.low_slope * (error - self.errors[0]))
        if error > self.errors[-1]:
            return float(self.charges[-1] + self.high_slope * (error - self.errors[-1]))
        return float(np.interp(error, self.errors, self.charges))

    def gain(self, span=SPAN):
        """Charge per second of edge error about zero error, as a current."""
        return (self.charge(span) - self.charge(-span)) / (2 * span)


def check_section(section, vdd):
    """Raise ChargeError unless section is a sane charge table."""
    if not isinstance(section, dict):
        raise ChargeError("pump.table must be an object")
    code = section.get("code")
    if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code <= 63:
        raise ChargeError(f"pump.table.code {code!r} is not a code in 1..63")
    vcp = section.get("vcp")
    if isinstance(vcp, bool) or not isinstance(vcp, (int, float)) or not 0 < vcp < vdd:
        raise ChargeError(f"pump.table.vcp {vcp!r} is not a voltage within the supply")
    lists = {}
    for name in ("error", "charge"):
        values = section.get(name)
        if (not isinstance(values, list) or len(values) < 5
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in values)):
            raise ChargeError(f"pump.table.{name} must be a list of five or more numbers")
        lists[name] = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(lists[name])):
            raise ChargeError(f"pump.table.{name} holds a value that is not finite")
    error, charge = lists["error"], lists["charge"]
    if error.size != charge.size:
        raise ChargeError("pump.table has unequal lists of errors and charges")
    if np.any(np.diff(error) <= 0):
        raise ChargeError("pump.table.error must rise")
    if error[0] > -SPAN or error[-1] < SPAN or error[0] < -LIMIT or error[-1] > LIMIT:
        raise ChargeError(f"pump.table.error spans {error[0]!r} to {error[-1]!r} s, not a few hundred ps "
                          "either side of zero")
    if not charge[0] < 0 < charge[-1] or Table(section).gain() <= 0:
        raise ChargeError("pump.table.charge does not rise with the edge error")
    return section


def skew(behavioural, reference_delay):
    """FDIV's source delay against REF's that puts zero edge error at the pfd.

    The behavioural FDIV has no buffer, so it takes the refbuf's own delay
    from the start of REF's edge to REFCK, as bench loop measures it.
    """
    if not behavioural:
        return SKEW
    if reference_delay is None or not 0 < reference_delay < 1e-9:
        raise ChargeError(f"the behavioural FDIV needs the refbuf delay, not {reference_delay!r}")
    return reference_delay


def table_jobs(code, behavioural=False, reference_delay=None, errors=ERRORS, prefix="table"):
    """The table's two runs as Runner jobs, named prefix_negative and prefix_positive."""
    shift = skew(behavioural, reference_delay)

    def job(order):
        delays = [error + shift for error in order]

        def make(header, netlist, folder):
            return benches.pump_table(header, netlist, folder, code, delays, RELEASE, stop_time(len(order)),
                                      behavioural=behavioural)
        return make
    negative, positive = sides(errors)
    return [(f"{prefix}_negative", job(negative)), (f"{prefix}_positive", job(positive))]


def constant_job(code, error, behavioural, reference_delay, name):
    delays = [error + skew(behavioural, reference_delay)] * (SKIP + CONSTANT_CYCLES)

    def make(header, netlist, folder):
        return benches.pump_table(header, netlist, folder, code, delays, RELEASE, stop_time(len(delays)),
                                  behavioural=behavioural)
    return name, make


def read_run(folder, vdd):
    from model.fit import columns

    time, values = columns(Path(folder) / "pulse.txt", 7)
    return cycles(time, dict(zip(WAVES, values)), vdd, RELEASE)


def main(argv=None):
    from base import decks, kit
    from model import fit

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--behavioural", action="store_true", help="FDIV from the settling run's source")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    os.environ["SIGNOFF_CORNER"] = args.corner
    corner = kit.corner_from_env()
    vdd = float(corner["vdd"])
    folder = kit.ROOT / "build" / "model" / f"charge_{corner['name']}_{args.code}"
    header, netlist = kit.prepare(folder, corner)
    runner = fit.Runner(folder, header, netlist)
    delay = None
    if args.behavioural:
        kit.bench_cells(Path(netlist).parent, netlist, decks.BENCH_CELLS)
        delay = decks.measure_refbuf_delay(folder, header, netlist, vdd)
    jobs = [*table_jobs(args.code, args.behavioural, delay),
            *table_jobs(args.code, args.behavioural, delay, FINE_ERRORS, "fine")]
    jobs += [constant_job(args.code, error, args.behavioural, delay, f"constant_{error * 1e12:+.0f}")
             for error in FINE_ERRORS]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: runner.run(*job), jobs))
    read = [read_run(folder, vdd) for folder, _, _ in results]
    tables = dict(coarse=table(read[0], read[1]), fine=table(read[2], read[3]))
    constant = [constant_charge(rows) for rows in read[4:]]
    print(f"charge per cycle at {corner['name']}, code {args.code}, "
          f"{'behavioural' if args.behavioural else 'buffered'} FDIV, fC: error (ps), constant-error runs, "
          "table runs at 25 ps steps, table runs as the model takes them (interpolated)")
    worst = dict(coarse=0.0, fine=0.0)
    for error, value in constant:
        found = {name: float(np.interp(error, result["error"], result["charge"])) for name, result in tables.items()}
        for name in worst:
            worst[name] = max(worst[name], abs(found[name] - value))
        print(f"{error * 1e12:8.1f} {value * 1e15:9.2f} {found['fine'] * 1e15:9.2f} {found['coarse'] * 1e15:9.2f}")
    errors, values = zip(*constant)
    reference = Table(dict(code=args.code, vcp=0.5 * vdd, error=list(errors), charge=list(values))).gain()
    print(f"constant-error runs: {reference * 1e6:.1f} uA about zero error")
    for name, result in tables.items():
        gain = Table(dict(result, code=args.code)).gain()
        print(f"table runs, {'25 ps steps' if name == 'fine' else 'as the model takes them'}: VCP {result['vcp']:.4f} V, "
              f"{gain * 1e6:.1f} uA about zero error, at most {worst[name] * 1e15:.2f} fC from the constant-error runs")
    cost = runner.cpu
    print(f"CPU s of ngspice: table runs {cost['table_negative'] + cost['table_positive']:.1f}, at 25 ps steps "
          f"{cost['fine_negative'] + cost['fine_positive']:.1f}, constant-error runs "
          f"{sum(v for k, v in cost.items() if k.startswith('constant')):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model charge: {error}", file=sys.stderr)
        sys.exit(1)
