import argparse
import json
import math
from pathlib import Path

STAGES = "logs/sky130hd/wake_control/base"
INPUTS = ["rtl/wake_control.sv", "flow/config.mk", "flow/constraint.sdc", "flow/restore_clock.tcl", "flow/run.sh"]

# name printed, metrics file, key
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]

# the flow writes about 1e30 for a slack with no timed path
NO_PATH = 1e29


class FigureError(Exception):
    pass


def read_metrics(path):
    if not path.is_file():
        raise FigureError(f"{path}: no such file, run make flow")
    try:
        metrics = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a table of metrics")
    return metrics


def figure(metrics, path, name, key):
    if key not in metrics:
        raise FigureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is {value!r}, not a number")
    if name == "route_violations":
        if value != int(value) or value < 0:
            raise FigureError(f"{path}: {key} is {value!r}, not a count")
        return int(value)
    if abs(value) >= NO_PATH:
        raise FigureError(f"{path}: {key} is {value!r}, so no path was timed")
    return float(value)


def check_fresh(paths, inputs):
    # a report older than the RTL or the flow settings belongs to an earlier design
    for source in inputs:
        if not source.is_file():
            raise FigureError(f"{source}: no such file")
        for path in paths:
            if path.stat().st_mtime < source.stat().st_mtime:
                raise FigureError(f"{path} is older than {source}, run make flow")


def figures(work, inputs):
    paths = {file: Path(work) / STAGES / file for _, file, _ in FIGURES}
    tables = {file: read_metrics(path) for file, path in paths.items()}
    check_fresh(paths.values(), [Path(source) for source in inputs])
    return {name: figure(tables[file], paths[file], name, key) for name, file, key in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="slack and route violations of the wake_control flow")
    parser.add_argument("--work", default="build/flow", help="WORK_HOME of the flow")
    parser.add_argument("--inputs", nargs="*", default=INPUTS, help="files the reports must be newer than")
    options = parser.parse_args(argv)
    try:
        found = figures(options.work, options.inputs)
    except FigureError as error:
        raise SystemExit(f"flow.figures: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
