import pytest

from flow.report import ReportError, corner_slack, route_violations, size, worst

TIMING = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
worst slack max 0.3247
worst slack min 0.3071
cell count 2139
cell area 31231.3 um2
max_delay/setup group LCLK
manual_icp[0]$_DFFE_PN1P_/D (sg13g2_dfrbpq_1)   10.337   10.012    0.325 (MET)
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 374.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 63.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """violation type: Short
	srcs: net:_1250_ net:_1251_
	bbox = (215.4200, 87.6800) - (215.6200, 88.7200) on Layer Metal2
"""


def test_known_corner_report():
    assert corner_slack(TIMING, "slow") == (0.3247, 0.3071)
    assert size(TIMING, "slow") == (2139, pytest.approx(31231.3))


def test_worst_when_slow_corner_is_worse():
    slacks = {"slow": (-0.12, 0.05), "fast": (1.9, 0.31)}
    assert worst(slacks) == (-0.12, 0.05)


def test_worst_when_fast_corner_is_worse():
    slacks = {"slow": (0.42, 0.6), "fast": (0.07, -0.02)}
    assert worst(slacks) == (0.07, -0.02)


def test_worst_takes_setup_and_hold_from_different_corners():
    slacks = {"slow": (0.2, 0.9), "fast": (0.8, 0.1)}
    assert worst(slacks) == (0.2, 0.1)
    assert worst(dict(reversed(list(slacks.items())))) == (0.2, 0.1)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        worst({})


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.3247\n",
    "worst slack min 0.3071\n",
    "worst slack max 0.3247\nworst slack min 0.3071\nworst slack min 0.1\n",
    "worst slack max abc\nworst slack min 0.3071\n",
    "worst slack max INF\nworst slack min 0.3071\n",
    "worst slack max nan\nworst slack min 0.3071\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ReportError):
        corner_slack(text, "slow")


@pytest.mark.parametrize("text", [
    "cell area 31231.3 um2\n",
    "cell count 2139\n",
    "cell count 21.5\ncell area 31231.3 um2\n",
    "cell count 0\ncell area 0.0 um2\n",
])
def test_missing_or_garbled_size_fails(text):
    with pytest.raises(ReportError):
        size(text, "slow")


def test_route_takes_last_iteration():
    assert route_violations(ROUTE_LOG, "", "route") == 0


def test_route_counts_listed_violations():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert route_violations(log, VIOLATION * 2, "route") == 2


def test_route_report_that_disagrees_fails():
    with pytest.raises(ReportError):
        route_violations(ROUTE_LOG, VIOLATION, "route")


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0199]   Number of violations = many.\n",
])
def test_route_log_without_count_fails(log):
    with pytest.raises(ReportError):
        route_violations(log, "", "route")
