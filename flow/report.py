import math
import re

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
CELLS = re.compile(r"^cell count (\S+)$")
AREA = re.compile(r"^cell area (\S+) um2$")
ROUTER = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
VIOLATION = re.compile(r"^violation type:")


class ReportError(Exception):
    pass


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{source}: '{text}' is not a finite number")
    return value


def single(pattern, text, source, what):
    matches = [pattern.match(line.strip()) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise ReportError(f"{source}: {len(matches)} lines of {what}, expected one")
    return matches[0]


def corner_slack(text, source):
    """Worst setup and hold slack of one corner's timing log."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind = match.group(1)
        if kind in found:
            raise ReportError(f"{source}: worst {kind} slack given twice")
        found[kind] = number(match.group(2), source)
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{source}: no worst {kind} slack")
    return found["max"], found["min"]


def worst(slacks):
    """Least setup and least hold slack over corners given as {name: (setup, hold)}."""
    if not slacks:
        raise ReportError("no corner was timed")
    setup = min(slacks.values(), key=lambda pair: pair[0])[0]
    hold = min(slacks.values(), key=lambda pair: pair[1])[1]
    return setup, hold


def size(text, source):
    """Cell count and cell area in um2, fill cells left out."""
    cells = number(single(CELLS, text, source, "cell count").group(1), source)
    area = number(single(AREA, text, source, "cell area").group(1), source)
    if cells != int(cells) or cells <= 0 or area <= 0:
        raise ReportError(f"{source}: {cells:g} cells of {area:g} um2")
    return int(cells), area


def route_violations(log, drc, source):
    """Violations left by the detailed router, from its log and its final DRC report."""
    counts = ROUTER.findall(log)
    if not counts:
        raise ReportError(f"{source}: the detailed router gave no violation count")
    last = number(counts[-1], source)
    if last != int(last) or last < 0:
        raise ReportError(f"{source}: violation count '{counts[-1]}'")
    listed = sum(1 for line in drc.splitlines() if VIOLATION.match(line))
    if listed != last:
        raise ReportError(f"{source}: router counts {int(last)} violations, its report lists {listed}")
    return int(last)
