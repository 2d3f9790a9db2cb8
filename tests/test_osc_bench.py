import pytest

from osc import bench, deck

FIRST = 'doAnalyses: TRAN:  Timestep too small; time = 3e-14, timestep = 3.75e-24: trouble with node "vtune"'
LATER = 'doAnalyses: TRAN:  Timestep too small; time = 2.5e-09, timestep = 1e-20: trouble with node "tp"'
RESULT = dict(frequency=6.4e9, simulated=6.39e9, amplitude=0.5, tail=0.2, vbc=0.25, divides=True)


@pytest.mark.parametrize("text,expected", [
    (FIRST, True),
    (LATER, False),
    (FIRST.replace("3e-14", "x"), False),
    ("run simulation(s) aborted", False),
    ("", False),
])
def test_only_a_stop_at_the_first_time_point_is_recognised(text, expected):
    assert deck.failed_at_first_point(text + "\n") is expected


def fake_points(tmp_path, monkeypatch, logs, unsettled=0):
    """Points whose runs fail with the given logs in turn (None passes)."""
    runs = []
    measured = []

    def run(path, folder):
        runs.append(path.read_text())
        log = logs[len(runs) - 1] if len(runs) <= len(logs) else None
        (folder / "point.log").write_text(log or "done\n")
        if log:
            raise RuntimeError("ngspice reported 'Timestep too small'")
        return "done\n"

    def measure_point(folder, stop):
        measured.append(stop)
        if len(measured) <= unsettled:
            raise bench.MeasurementError("not settled")
        return dict(RESULT, stop=stop)

    monkeypatch.setattr(bench.kit, "run", run)
    monkeypatch.setattr(bench, "measure_point", measure_point)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    points = bench.Points(tmp_path, header, tmp_path / "cells.spice", tmp_path / "bench.spice", 1)
    return points, header, runs


def tran_line(text):
    return next(line for line in text.splitlines() if line.startswith("tran "))


def test_a_clean_point_runs_once(tmp_path, monkeypatch):
    points, header, runs = fake_points(tmp_path, monkeypatch, [])
    assert points.simulate(header, 25.0, 42, 0.6)["frequency"] == 6.4e9
    assert len(runs) == 1
    assert points.first_step == []


def test_a_stop_at_the_first_point_is_rerun_once_with_another_print_step(tmp_path, monkeypatch):
    points, header, runs = fake_points(tmp_path, monkeypatch, [FIRST])
    assert points.simulate(header, -40.0, 127, 0.3)["frequency"] == 6.4e9
    assert len(runs) == 2
    assert tran_line(runs[0]) == "tran 5.00p 3.0000n 0 5.00p"
    assert tran_line(runs[1]) == "tran 2.00p 3.0000n 0 5.00p"
    assert points.first_step == ["band 127 at 0.300 V and -40 C"]


def test_a_second_stop_fails_the_point(tmp_path, monkeypatch):
    points, header, runs = fake_points(tmp_path, monkeypatch, [FIRST, FIRST, None])
    with pytest.raises(RuntimeError, match="failed again"):
        points.simulate(header, -40.0, 127, 0.3)
    assert len(runs) == 2


def test_a_later_stop_is_not_rerun(tmp_path, monkeypatch):
    points, header, runs = fake_points(tmp_path, monkeypatch, [LATER, None])
    with pytest.raises(RuntimeError):
        points.simulate(header, 25.0, 42, 0.6)
    assert len(runs) == 1
    assert points.first_step == []


def test_a_longer_run_keeps_the_new_print_step_and_gets_no_second_rerun(tmp_path, monkeypatch):
    points, header, runs = fake_points(tmp_path, monkeypatch, [FIRST, None, FIRST], unsettled=1)
    with pytest.raises(RuntimeError, match="Timestep"):
        points.simulate(header, 25.0, 42, 0.6)
    assert len(runs) == 3
    assert tran_line(runs[2]) == "tran 2.00p 6.0000n 0 5.00p"


def test_an_unsettled_point_is_never_skipped(tmp_path, monkeypatch):
    points, header, runs = fake_points(tmp_path, monkeypatch, [], unsettled=2)
    with pytest.raises(bench.MeasurementError, match="band 42"):
        points.simulate(header, 25.0, 42, 0.6)
    assert len(runs) == 2


def test_a_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    def fail(*args):
        raise RuntimeError("band 127 at 0.300 V and -40 C failed again")

    monkeypatch.setattr(bench.kit, "prepare", lambda folder, corner: (tmp_path / "h", tmp_path / "n"))
    monkeypatch.setattr(bench.kit, "bench_cells", lambda folder, netlist, names: tmp_path / "c")
    (tmp_path / "h").write_text(".temp -40\n")
    monkeypatch.setattr(bench, "run_bench", fail)
    assert bench.main(["--corner", "ff_1v26_m40c", "--folder", str(tmp_path)]) == 1
    assert "failed again" in capsys.readouterr().err
