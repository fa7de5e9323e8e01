import json
import os
import shutil
from pathlib import Path

import pytest

from conftest import refused
from flow import figures

CASES = Path(__file__).parent / "cases" / "flow"


# slack and route figures

@pytest.fixture
def work(tmp_path):
    stages = tmp_path / figures.STAGES
    stages.mkdir(parents=True)
    for name in ("6_report.json", "5_2_route.json"):
        shutil.copy(CASES / name, stages / name)
    source = tmp_path / "wake_control.sv"
    source.write_text("module wake_control;\nendmodule\n")
    os.utime(source, (0, 0))
    return tmp_path


def run_figures(work, capsys, *inputs):
    figures.main(["--work", str(work), "--inputs", *(inputs or [str(work / "wake_control.sv")])])
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines), lines


def edit(work, name, change):
    path = work / figures.STAGES / name
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def test_figures_known_answer(work, capsys):
    found, lines = run_figures(work, capsys)
    assert [line.split(" = ")[0] for line in lines] == ["setup_slack_ns", "hold_slack_ns", "route_violations"]
    assert float(found["setup_slack_ns"]) == pytest.approx(41.335)
    assert float(found["hold_slack_ns"]) == pytest.approx(0.237065)
    assert found["route_violations"] == "3"


def test_negative_slack_is_kept(work, capsys):
    edit(work, "6_report.json", lambda metrics: metrics.update({"finish__timing__hold__ws": -0.052}))
    found, _ = run_figures(work, capsys)
    assert float(found["hold_slack_ns"]) == pytest.approx(-0.052)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_report(work, capsys, name):
    (work / figures.STAGES / name).unlink()
    assert name in refused(figures.main, ["--work", str(work), "--inputs"], capsys)


@pytest.mark.parametrize("name, key", [(file, key) for _, file, key in figures.FIGURES])
def test_missing_figure(work, capsys, name, key):
    edit(work, name, lambda metrics: metrics.pop(key))
    assert key in refused(figures.main, ["--work", str(work), "--inputs"], capsys)


@pytest.mark.parametrize("name, key, value", [
    ("6_report.json", "finish__timing__setup__ws", "41.3.35"),
    ("6_report.json", "finish__timing__setup__ws", None),
    ("6_report.json", "finish__timing__setup__ws", 1e30),
    ("6_report.json", "finish__timing__hold__ws", True),
    ("6_report.json", "finish__timing__hold__ws", [0.2]),
    ("5_2_route.json", "detailedroute__route__drc_errors", 2.5),
    ("5_2_route.json", "detailedroute__route__drc_errors", -1),
    ("5_2_route.json", "detailedroute__route__drc_errors", "0"),
])
def test_garbled_figure(work, capsys, name, key, value):
    edit(work, name, lambda metrics: metrics.update({key: value}))
    assert key in refused(figures.main, ["--work", str(work), "--inputs"], capsys)


def test_not_a_number(work, capsys):
    path = work / figures.STAGES / "6_report.json"
    path.write_text(path.read_text().replace("41.335", "NaN"))
    assert "finish__timing__setup__ws" in refused(figures.main, ["--work", str(work), "--inputs"], capsys)


def test_truncated_report(work, capsys):
    path = work / figures.STAGES / "5_2_route.json"
    path.write_text(path.read_text()[:60])
    assert "not JSON" in refused(figures.main, ["--work", str(work), "--inputs"], capsys)


def test_stale_report(work, capsys):
    source = work / "wake_control.sv"
    os.utime(source, None)
    os.utime(work / figures.STAGES / "5_2_route.json", (0, 0))
    assert "older than" in refused(figures.main, ["--work", str(work), "--inputs", str(source)], capsys)


def test_missing_input(work, capsys):
    assert "no such file" in refused(figures.main, ["--work", str(work), "--inputs", str(work / "none.sv")], capsys)
