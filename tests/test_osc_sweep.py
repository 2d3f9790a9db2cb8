import math

import pytest

from osc.measure import MeasurementError
from osc.sweep import summarise

INDUCTANCE = 0.45e-9


def bank(extra_from=None, extra=0.0):
    """Whole bank with a 3.1 fF unit, 40 fF of varactor swing and, from one code on, extra capacitance."""
    curves = {}
    for code in range(128):
        added = extra if extra_from is not None and code >= extra_from else 0.0
        curves[code] = {}
        for vtune, varactor in ((0.3, 40e-15), (0.9, 0.0)):
            capacitance = 1.2e-12 + varactor + code * 3.1e-15 + added
            curves[code][vtune] = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))
    return curves


def test_ends_and_margins_known_answer():
    curves = bank()
    summary = summarise(curves)
    assert summary["f_low"] == curves[127][0.3]
    assert summary["f_high"] == curves[0][0.9]
    step_low = (curves[63][0.3] - curves[127][0.3]) / 64
    assert summary["margin_low"] == pytest.approx((6.15e9 - curves[127][0.3]) / step_low)
    assert summary["mean_step"]["0.9"] == pytest.approx((curves[0][0.9] - curves[127][0.9]) / 127)


@pytest.mark.parametrize("join", [64, 6])
def test_least_overlap_falls_at_the_heavy_join(join):
    # 25 fF more from the join on makes a join step of about 9 units against a
    # band span of about 13, so about 4 units overlap, some 44% of that step
    summary = summarise(bank(extra_from=join, extra=25e-15))
    overlap, where = summary["least_overlap"]
    assert where == join - 1
    assert 35 < overlap < 50
    assert summary["least_step"]["0.3"][1] != join - 1


def test_missing_band_fails():
    curves = bank()
    del curves[100][0.9]
    with pytest.raises(MeasurementError):
        summarise(curves)


def test_document_lists_each_sweep_and_the_missing_ones(tmp_path, monkeypatch):
    from osc import sweep

    folder = tmp_path / "sweep" / "tt_1v20_25c_t25"
    folder.mkdir(parents=True)
    summary = summarise(bank(extra_from=64, extra=25e-15))
    summary.update(corner="tt_1v20_25c", temp=25.0, cpu_s=1020.0, retries=[],
                   first_step=["band 127 at 0.300 V and 25 C"],
                   command="python3 -m osc.sweep --corner tt_1v20_25c --temp 25 --workers 3")
    (folder / "summary.json").write_text(sweep.json.dumps(summary))
    failed = tmp_path / "sweep" / "ff_1v26_m40c_t-40"
    failed.mkdir()
    (failed / "failure.json").write_text(sweep.json.dumps(dict(
        corner="ff_1v26_m40c", temp=-40.0, cpu_s=600.0, error="band 5 at 0.300 V and -40 C failed again",
        command="python3 -m osc.sweep --corner ff_1v26_m40c --temp -40 --workers 3")))
    monkeypatch.setattr(sweep, "SWEEPS", tmp_path / "sweep")
    monkeypatch.setattr(sweep, "DOCUMENT", tmp_path / "bands.rst")
    text = sweep.document().read_text()
    assert "tt_1v20_25c at 25 C\n-----" in text
    assert "``python3 -m osc.sweep --corner tt_1v20_25c --temp 25 --workers 3``" in text
    assert "bands 63 and 64" in text
    assert "band 127 at 0.300 V and 25 C" in text
    assert "failed after 10 CPU minutes: band 5 at 0.300 V and -40 C failed again" in text
    missing = text.split("No sweep has been recorded for")[1].split("\n")[0]
    assert "ss_1v14_125c at -40 C" in missing
    assert "ff_1v26_m40c at -40 C" not in missing


def test_document_without_sweeps_fails(tmp_path, monkeypatch):
    from osc import sweep

    monkeypatch.setattr(sweep, "SWEEPS", tmp_path / "none")
    monkeypatch.setattr(sweep, "DOCUMENT", tmp_path / "bands.rst")
    with pytest.raises(MeasurementError):
        sweep.document()
