import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .common import MeasureError

SOURCES = ("rtl/wake_control.sv", "model/sampler.sv")
PARAMETERS = "benches/logic/typical.params"
BENCH = ("benches/logic/sampler_tb.sv", "sampler_tb", ("checks", "ready_early", "ready_late", "failures"))
RESET = ("benches/logic/reset_tb.sv", "reset_tb", ("reset_checks", "reset_unknowns"))
FIGURE = re.compile(r"(\w+) = (\S+)")

# fewer checks than this means the bench stopped early or never settled
MIN_CHECKS = 10000
RESET_CHECKS = 12


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise MeasureError(f"{name}: '{value}' is not a count") from None
        if found[name] < 0:
            raise MeasureError(f"{name} is negative")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def simulate(root, folder, bench, top, sources, plusargs=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    files = [str(Path(root) / name) for name in sources + (bench,)]
    steps = (["iverilog", "-g2012", "-s", top, "-o", str(image)] + files,
             ["vvp", "-n", str(image)] + list(plusargs))
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"{command[0]}: {error}") from None
        (folder / f"{top}.{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} failed for {top}: {result.stderr.strip()[-400:]}")
    return result.stdout


def compute(args):
    root = Path(args.root)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/logic")

    parameters = root / PARAMETERS
    if not parameters.is_file():
        raise MeasureError(f"{parameters}: no such file")
    model = f"+params={parameters.resolve()}"

    path, top, names = BENCH
    text = simulate(root, folder, path, top, SOURCES, [model, f"+seed={args.seed}"])
    result = figures(text, names)
    if result["checks"] < MIN_CHECKS:
        raise MeasureError(f"{result['checks']} checks, at least {MIN_CHECKS} are needed")
    if result["ready_early"] + result["ready_late"] != result["failures"]:
        raise MeasureError("early and late mismatches do not add up to the failures")

    path, top, names = RESET
    reset = figures(simulate(root, folder, path, top, SOURCES, [model]), names)
    if reset["reset_checks"] != RESET_CHECKS:
        raise MeasureError(f"{reset['reset_checks']} reset checks, {RESET_CHECKS} expected")
    result.update(reset)
    return result


def parser():
    parser = argparse.ArgumentParser(prog="measure.logic",
                                     description="wake-up logic bench and reset test in Icarus")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--seed", type=int, default=1, help="seed of the random stops and pulses")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        result = compute(args)
    except MeasureError as error:
        sys.exit(f"measure.logic: {' '.join(str(error).split())}")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
