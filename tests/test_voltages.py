from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from measure import voltages
from measure.common import MeasureError
from measure.coupling import logical_lines

CASES = Path(__file__).parent / "cases" / "voltages"
CORE = CASES / "core.spice"
VDD = 1.2
TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])

# resting levels: clk low, the inverters' outputs high, the switches off
REST = {"vdd": VDD, "vss": 0.0, "clk": 0.0, "xclock_mid": VDD, "track_drive": 0.0, "xtrack_gate": VDD,
        "gt": 0.0, "vb_track": VDD, "inp": 0.3, "sp": 0.3, "xtrack_plate": 0.0}


def record(changes=None):
    waves = {net: np.full(TIME.size, level) for net, level in REST.items()}
    for net, points in (changes or {}).items():
        for index, level in points.items():
            waves[net][index] = level
    return {"time": TIME.copy(), **waves}


# xclock_mid 0.3 V below vss, xtrack_gate 0.25 V above vdd
FIRST = {"xclock_mid": {1: -0.3}, "xtrack_gate": {2: 1.45}}
# the track phase: gt and vb_track boosted, xtrack_gate not quite down, sp
# below inp, and the plate below vss
SECOND = {"gt": {3: 2.4}, "vb_track": {3: 2.4}, "xtrack_gate": {3: 0.2}, "sp": {3: 0.05},
          "xtrack_plate": {3: -0.4}}


def devices():
    return voltages.read_devices(CORE.read_text())


def figures(worst):
    return {key: (pytest.approx(extreme.value, abs=1e-12), extreme.where) for key, extreme in worst.items()}


# reading the netlist

def test_devices_and_nets():
    found = {device.name: device for device in devices()}
    assert sorted(found) == [f"x{k}" for k in range(9)]
    assert found["x1"].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert found["x1"].oxide == "thin"
    assert found["x1"].nets == ("xclock_mid", "clk", "vdd", "vdd")
    assert found["x3"].oxide == "thin"
    assert found["x3"].nets == ("xtrack_gate", "track_drive", "vdd", "vdd")
    assert found["x3"].size == "W 2 L 0.35"
    assert [found[name].oxide for name in ("x0", "x2", "x4", "x5", "x6")] == ["thin", "thin", "thick", "thick", "thick"]
    assert found["x6"].nets == ("sp", "gt", "inp", "vss")
    assert found["x7"].oxide == ""
    assert found["x7"].nets == ("vb_track", "xtrack_plate")
    assert voltages.device_nets(found.values()) == sorted(REST)


@pytest.mark.parametrize("model, oxide", [
    ("nfet_01v8", "thin"), ("pfet_01v8", "thin"), ("nfet_01v8_lvt", "thin"), ("pfet_01v8_lvt", "thin"),
    ("pfet_01v8_hvt", "thin"), ("special_nfet_01v8", "thin"), ("nfet_g5v0d10v5", "thick"),
    ("pfet_g5v0d10v5", "thick"),
])
def test_oxide_of_each_model(model, oxide):
    device = voltages.read_device(1, f"X9 a b c d sky130_fd_pr__{model} w=1 l=0.5", {})
    assert (device.oxide, device.nets) == (oxide, ("a", "b", "c", "d"))


@pytest.mark.parametrize("line", [
    "X9 a b c d sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5",
    "X9 a b c d sky130_fd_pr__nfet_05v0_nvt w=1 l=0.5",
    "X9 a b c d sky130_fd_pr__esd_nfet_g5v0d10v5 w=1 l=0.5",
    "X9 a b sky130_fd_pr__cap_var_lvt w=1 l=1",
    "X9 a b c d nfet w=1 l=0.5",
    "D9 a b sky130_fd_pr__diode_pw2nd_05v5 area=1",
    "Q9 a b c sky130_fd_pr__npn_05v5",
])
def test_unknown_model_fails(line):
    with pytest.raises(MeasureError, match="line 4"):
        voltages.read_device(4, line, {})


@pytest.mark.parametrize("line", [
    "X9 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.5",
    "X9 a b c d e sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
    "X9 a b w=1 c d sky130_fd_pr__nfet_01v8 l=0.5",
    "X9 a b c d sky130_fd_pr__nfet_01v8 w = 1",
    "X9 sky130_fd_pr__nfet_01v8 w=1",
    "C9 a b",
    "R9 a b",
    "C9 a b=1 2f",
])
def test_unread_device_fails(line):
    with pytest.raises(MeasureError, match="line 7"):
        voltages.read_device(7, line, {})


def test_unknown_model_in_netlist_fails():
    with pytest.raises(MeasureError, match="line 5: model sky130_fd_pr__nfet_03v3_nvt"):
        voltages.read_devices((CASES / "unknown_model.spice").read_text())


def test_garbled_netlist_fails():
    with pytest.raises(MeasureError, match="line 5"):
        voltages.read_devices((CASES / "garbled.spice").read_text())


def test_hierarchical_core_fails():
    with pytest.raises(MeasureError, match="booster"):
        voltages.read_devices((CASES / "hierarchical.spice").read_text())


def test_missing_core_fails():
    with pytest.raises(MeasureError, match="no subcircuit sampler"):
        voltages.read_devices(CORE.read_text(), "sampler")


def test_core_without_transistors_fails():
    kept = [line for line in CORE.read_text().splitlines() if line[0] not in "X+" or "cap_mim" in line]
    text = "\n".join(kept)
    with pytest.raises(MeasureError, match="no transistor"):
        voltages.read_devices(text)


# probes through the fixture

def deck_lines(name):
    return logical_lines((CASES / name).read_text().split("\n", 1)[1])


@pytest.mark.parametrize("name, message", [
    ("two_cores.sp", "2 instances of sampler_core"),
    ("short_instance.sp", "gives 10 nodes to sampler_core"),
])
def test_core_instance_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        voltages.probes(deck_lines(name), ["gt"])


def run_setting(folder, netlist=CORE):
    return voltages.setting(Namespace(dir=str(folder), header=str(folder / "header.spice"), netlist=str(netlist)))


@pytest.mark.parametrize("case, inner", [("sfdr", "xbench.xdut"), ("power_on", "xbench.xdut.xcore")])
def test_probes_of_the_fixture(tmp_path, case, inner):
    nets = voltages.case_deck(run_setting(tmp_path), case)[1]
    assert nets["gt"] == f"{inner}.gt"
    assert nets["vss"] == "0"
    assert nets["vdd"] == "vdd"
    assert nets["clk"] == "clk"
    assert nets["inp"] == "inp"
    assert nets["sp"] == f"{inner}.sp"
    logic = "xbench.xdut.track_drive" if case == "power_on" else "xbench.track_drive"
    assert nets["track_drive"] == logic


def test_decks(tmp_path):
    run = run_setting(tmp_path)
    decks = {case: voltages.case_deck(run, case)[0] for case in voltages.CASES}
    for case, text in decks.items():
        assert text.startswith(f"voltages: device terminals of the core, case {case}\n")
        assert f'.include "{CORE}"' in text
        assert ".subckt sampler_core" not in text
        assert text.count(".control") == 1
        assert "v(xbench.xdut.xclock_mid)" in text.replace("xcore.", "")
        assert "v(xbench.xdut.xcore.ge)" not in text and "v(xbench.xdut.ge)" not in text
    assert "0.601u 0)" in decks["sfdr"]
    assert "2.101u {vdd} 2.85u {vdd} 2.851u 0)" in decks["pd_track"]
    assert "vstop clk_stop 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)" in decks["clk_high"]
    assert "harness_ready" in decks["power_on"] and "pwl(0 0 2u {vdd})" in decks["power_on"]
    assert "tran 0.5n 3.5e-06 0 2n" in decks["sfdr"]


# figures

def test_known_figures():
    worst = figures(voltages.stress(devices(), {"first": record(FIRST), "second": record(SECOND)}))
    assert worst["across"] == (1.5, "drain to source of x1 pfet_01v8_hvt W 2 L 0.2 (drain xclock_mid, gate clk, "
                                    "source vdd, body vdd), case first at 0.0010 us")
    assert worst["terminal"] == (1.45, "drain of x3 pfet_01v8_lvt W 2 L 0.35 (drain xtrack_gate, gate track_drive, "
                                       "source vdd, body vdd), case first at 0.0020 us")
    assert worst["gate_source"][0] == 2.2
    assert worst["gate_source"][1].startswith("x4 pfet_g5v0d10v5 W 10 L 0.5 (drain gt, gate xtrack_gate,")
    assert worst["gate_source"][1].endswith("case second at 0.0030 us")
    assert worst["gate_drain"][0] == 2.35
    assert worst["gate_drain"][1].startswith("x6 nfet_g5v0d10v5")
    assert worst["lowest"] == (-0.4, "net xtrack_plate, case second at 0.0030 us")
    assert worst["forward"][0] == 0.3
    assert worst["forward"][1].startswith("drain junction of x0 nfet_01v8 ")


@pytest.mark.parametrize("reverse_devices", [False, True])
@pytest.mark.parametrize("reverse_cases", [False, True])
def test_worst_in_either_order(reverse_devices, reverse_cases):
    found = devices()
    order = [("first", record(FIRST)), ("second", record(SECOND))]
    if reverse_devices:
        found.reverse()
    if reverse_cases:
        order.reverse()
    expected = figures(voltages.stress(devices(), dict([("first", record(FIRST)), ("second", record(SECOND))])))
    assert figures(voltages.stress(found, dict(order))) == expected


@pytest.mark.parametrize("larger", ["x1", "x3"])
def test_thin_worst_of_two(larger):
    # the dip below vss stresses x1 and the rise above vdd stresses x3; either may be the larger
    dip, rise = (-0.35, 1.5) if larger == "x1" else (-0.25, 1.6)
    worst = voltages.stress(devices(), {"case": record({"xclock_mid": {1: dip}, "xtrack_gate": {2: rise}})})
    assert worst["across"].value == pytest.approx(VDD - dip if larger == "x1" else rise)
    assert f"of {larger} " in worst["across"].where
    assert worst["terminal"].value == pytest.approx(rise)
    assert "drain of x3 " in worst["terminal"].where


def test_gate_below_source_counts():
    # the magnitude counts, so a gate 1.7 V below its source is read as 1.7 V
    worst = voltages.stress(devices(), {"case": record({"clk": {2: -0.5}, "xclock_mid": {2: 0.0}})})
    assert worst["across"].value == pytest.approx(1.7)
    assert worst["across"].where.startswith("gate to source of x1 ")
    assert worst["lowest"].value == pytest.approx(-0.5)


def test_terminal_against_vss():
    # every net rises 0.5 V with vss, so only the difference to vss counts
    lifted = record()
    for net in REST:
        lifted[net] = lifted[net] + 0.5
    worst = voltages.stress(devices(), {"case": lifted})
    assert worst["terminal"].value == pytest.approx(VDD)
    assert worst["lowest"].value == pytest.approx(0.0)


@pytest.mark.parametrize("net, level, junction", [
    ("xclock_mid", 1.55, "drain junction of x1 "),
    ("track_drive", -0.45, "drain junction of x2 "),
    ("inp", -0.2, "source junction of x6 "),
])
def test_forward_junctions(net, level, junction):
    worst = voltages.stress(devices(), {"case": record({net: {2: level}})})
    expected = {"xclock_mid": level - VDD, "track_drive": -level, "inp": -level}[net]
    assert worst["forward"].value == pytest.approx(expected)
    assert worst["forward"].where.startswith(junction)


def test_well_junction():
    # a pfet whose every terminal sits 0.2 V below vss forward-biases only its well
    switch = voltages.Device("x9", "sky130_fd_pr__pfet_g5v0d10v5", ("a", "b", "c", "d"), "thick", "W 1 L 0.5")
    level = np.full(TIME.size, -0.2)
    waves = {"time": TIME, "vss": np.zeros(TIME.size), "a": level, "b": level, "c": level, "d": level}
    worst = voltages.stress([switch], {"case": waves})
    assert worst["forward"].value == pytest.approx(0.2)
    assert worst["forward"].where.startswith("well junction of x9 ")


def test_missing_net_fails():
    waves = record()
    del waves["xtrack_plate"]
    with pytest.raises(MeasureError, match="case third: no waveform of net xtrack_plate"):
        voltages.stress(devices(), {"third": waves})


def test_no_thick_device_fails():
    thin = [device for device in devices() if device.oxide != "thick"]
    with pytest.raises(MeasureError, match="thick_oxide_gate_source_v"):
        voltages.report(voltages.stress(thin, {"case": record()}))


# the command on waves that a run left

def write_case(folder, nets, waves):
    names = sorted({name for name in nets.values() if name != "0"})
    columns = {name: next(waves[net] for net, probe in nets.items() if probe == name) for name in names}
    (folder).mkdir(parents=True, exist_ok=True)
    with open(folder / "wave.txt", "w") as stream:
        stream.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        np.savetxt(stream, np.column_stack([TIME] + [columns[name] for name in names]), fmt="%.12e")


@pytest.fixture
def left_run(tmp_path):
    run = run_setting(tmp_path)
    for case in voltages.CASES:
        changes = {"pd_track": FIRST, "power_on": SECOND}.get(case)
        write_case(tmp_path / case, voltages.case_deck(run, case)[1], record(changes))
    return tmp_path


def command(folder, *extra, netlist=CORE):
    return ["--reread", "--dir", str(folder), "--header", str(folder / "header.spice"), "--netlist", str(netlist),
            *extra]


def test_command_prints_figures_with_their_devices(left_run, capsys):
    voltages.main(command(left_run))
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx({
        "thin_oxide_across_v": 1.5, "thin_oxide_terminal_v": 1.45, "thick_oxide_gate_source_v": 2.2,
        "thick_oxide_gate_drain_v": 2.35, "terminal_min_v": -0.4, "junction_forward_v": 0.3})
    words = {line.split(": ", 1)[0]: line for line in lines if " = " not in line}
    assert sorted(words) == sorted(printed)
    assert "of x1 pfet_01v8_hvt" in words["thin_oxide_across_v"]
    assert words["thin_oxide_across_v"].endswith("case pd_track at 0.0010 us")
    assert "net xtrack_plate, case power_on" in words["terminal_min_v"]


@pytest.fixture
def refuse(capsys):
    def run(argv):
        with pytest.raises(SystemExit) as exit_info:
            voltages.main(argv)
        assert exit_info.value.code not in (0, None)
        assert capsys.readouterr().out == ""
        return str(exit_info.value.code)
    return run


def test_missing_wave_fails(left_run, refuse):
    (left_run / "clk_high" / "wave.txt").unlink()
    assert "clk_high/wave.txt: no such file" in refuse(command(left_run))


def test_missing_column_fails(left_run, refuse):
    path = left_run / "sfdr" / "wave.txt"
    path.write_text(path.read_text().replace("v(xbench.xdut.gt)", "v(xbench.xdut.gx)", 1))
    assert "missing column v(xbench.xdut.gt)" in refuse(command(left_run))


def test_garbled_wave_fails(left_run, refuse):
    path = left_run / "power_on" / "wave.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    assert "power_on/wave.txt" in refuse(command(left_run))


def test_short_wave_fails(left_run, refuse):
    path = left_run / "pd_track" / "wave.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    assert "rows" in refuse(command(left_run))


def test_unknown_model_fails_the_command(left_run, refuse):
    message = refuse(command(left_run, netlist=CASES / "unknown_model.spice"))
    assert "nfet_03v3_nvt" in message


def test_missing_netlist_fails(tmp_path, refuse):
    assert "no such file" in refuse(command(tmp_path, netlist=tmp_path / "cells.spice"))


def test_signoff_setting_needed(tmp_path, refuse, monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert "SIGNOFF_DIR" in refuse(["--reread"])


def test_without_ngspice_fails(left_run, refuse, monkeypatch):
    monkeypatch.setenv("PATH", str(left_run))
    assert "ngspice not on PATH" in refuse(command(left_run)[1:])
