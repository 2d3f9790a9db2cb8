import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vco_sweep", ROOT / "benches" / "vco_sweep.py")
vco_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_sweep)

LOG = """freq = 6.402000e+09
amp = 5.270000e-01
vbc = 2.430000e-01
vemin = 2.030000e-01
veavg = 2.870000e-01
vb = 1.043000e+00
idd = -2.400000e-03
tstart = 2.450000e-09
"""


def test_figures_read_from_the_log():
    values = vco_sweep.parse_figures(LOG, "run")
    assert values["freq"] == pytest.approx(6.402e9)
    assert values["idd"] == pytest.approx(-2.4e-3)
    assert values["vemin"] < values["veavg"]


def test_last_value_of_a_figure_wins():
    values = vco_sweep.parse_figures(LOG + "freq = 6.1e+09\n", "run")
    assert values["freq"] == pytest.approx(6.1e9)


def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="vbc"):
        vco_sweep.parse_figures(LOG.replace("vbc =", "vbx ="), "run")


@pytest.mark.parametrize("text,expected", [
    ('doAnalyses: TRAN:  Timestep too small; time = 3e-14, timestep = 3.75e-24: trouble with node "vtune"', True),
    ('doAnalyses: TRAN:  Timestep too small; time = 2.5e-09, timestep = 1e-20: trouble with node "tp"', False),
    ("run simulation(s) aborted", False),
])
def test_only_a_failed_first_step_is_retried(tmp_path, text, expected):
    log = tmp_path / "vco_tran.log"
    log.write_text(text + "\n")
    assert vco_sweep.failed_at_start(log) is expected


def test_private_blocks_replace_the_shared_ones(tmp_path):
    (tmp_path / "vco.sp").write_text(".subckt vco_private_marker a b\n.ends\n")
    text = vco_sweep.netlist_text(tmp_path)
    assert "vco_private_marker" in text
    assert (ROOT / "spice" / "vco.sp").read_text() not in text
    assert (ROOT / "spice" / "coil.sp").read_text() in text
