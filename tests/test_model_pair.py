import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import model as extract

ROOT = Path(__file__).parent.parent
BENCH = Path(__file__).parent / "cases" / "model_pair" / "pair_tb.sv"
SOURCES = (ROOT / "rtl" / "wake_control.sv", ROOT / "model" / "sampler.sv", BENCH)
TYPICAL = ROOT / "benches" / "logic" / "typical.params"
SKEW_PS = 30
CAPACITANCE_STEP = 0.0005


def typical():
    rows = [line.split() for line in TYPICAL.read_text().splitlines()]
    return {fields[0]: float(fields[1]) for fields in rows if fields and not fields[0].startswith("#")}


def write(path, parameters):
    extract.write_parameters(path, parameters)
    return path


def run_pair(folder, params_i, params_q):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    image = folder / "pair.vvp"
    steps = (["iverilog", "-g2012", "-s", "pair_tb", "-o", str(image),
              f'-DPARAMS_I="{params_i}"', f'-DPARAMS_Q="{params_q}"', *map(str, SOURCES)],
             ["vvp", "-n", str(image), f"+wave={folder / 'wave.txt'}"])
    for command in steps:
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
        text = done.stdout + done.stderr
        if done.returncode or re.search(r"(?im)^\s*(error|fatal|warning)\b", text):
            raise RuntimeError(f"{command[0]}: {' '.join(text.split())[-400:]}")
    return folder


def test_skew_and_gain_match(tmp_path, measure):
    parameters = typical()
    late = dict(parameters)
    late["sampling_delay"] += 1e-12 * SKEW_PS
    late["hold_capacitance"] *= 1 + CAPACITANCE_STEP
    run_pair(tmp_path, write(tmp_path / "i.params", parameters), write(tmp_path / "q.params", late))
    figures = measure("iq_match", tmp_path, "--samples", "32", "--bin", "15")

    # the model takes output_capacitance as a number of its own, so raising
    # hold_capacitance alone raises G = hold_capacitance / output_capacitance
    # of channel q by exactly 0.05% and the gain match reads 1 - 1 / 1.0005.
    # The output capacitance that the hold bench measures contains the hold
    # capacitance, so a real 0.05% larger capacitor would raise both and give
    # about 0.016%; the file leaves it alone to test the model
    assert figures["gain_match_pct"] == pytest.approx(100 * (1 - 1 / (1 + CAPACITANCE_STEP)), abs=0.001)
    assert figures["gain_q"] > figures["gain_i"]
    gain = parameters["hold_capacitance"] / parameters["output_capacitance"] * (1 + parameters["injection_gain"])
    assert figures["gain_i"] == pytest.approx(gain, rel=1e-4)

    # the larger capacitor also slows the tracking of q and reads it about
    # 0.36 ps early, inside the tolerance
    assert figures["skew_ps"] == pytest.approx(SKEW_PS, abs=1)
    assert figures["tone_mhz"] == pytest.approx(0.9375, rel=1e-9)


def test_equal_files_match(tmp_path, measure):
    params = write(tmp_path / "i.params", typical())
    run_pair(tmp_path, params, params)
    figures = measure("iq_match", tmp_path, "--samples", "32", "--bin", "15")
    assert figures["skew_ps"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_match_pct"] == pytest.approx(0, abs=1e-9)


def test_missing_q_file_fails(tmp_path):
    params = write(tmp_path / "i.params", typical())
    with pytest.raises(RuntimeError, match="cannot open .*q.params"):
        run_pair(tmp_path, params, tmp_path / "q.params")
