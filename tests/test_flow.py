import json
import os
import shutil
from pathlib import Path

import pytest

from flow import figures, spice

CASES = Path(__file__).parent / "cases" / "flow"
KIT = CASES / "kit.spice"
NETLIST = CASES / "netlist.v"


def refused(main, argv, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main(argv)
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""
    return str(exit_info.value.code)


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


# spice netlist

def convert(tmp_path, text=None, kit=KIT):
    netlist = NETLIST
    if text is not None:
        netlist = tmp_path / "netlist.v"
        netlist.write_text(text)
    out = tmp_path / "wake_control.spice"
    spice.main([str(netlist), "--kit", str(kit), "--out", str(out)])
    return out.read_text()


def instances(text):
    lines = text.splitlines()
    body = lines[lines.index(".subckt wake_control vdd vss track_drive pd ready") + 1:lines.index(".ends wake_control")]
    return {line.split()[0]: line.split()[1:] for line in body}


def refused_netlist(tmp_path, capsys, text, kit=KIT):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(text)
    out = tmp_path / "wake_control.spice"
    message = refused(spice.main, [str(netlist), "--kit", str(kit), "--out", str(out)], capsys)
    assert not out.exists()
    return message


def test_header(tmp_path):
    lines = convert(tmp_path).splitlines()
    assert lines[0].startswith("* generated by flow/spice.py")
    assert ".subckt wake_control vdd vss track_drive pd ready" in lines
    assert ".ends wake_control" in lines


def test_port_order(tmp_path):
    found = instances(convert(tmp_path))
    assert found["Xcount_0___DFFE_NP0P_"] == [
        "track_drive", "sum_0_", "_02_", "vss", "vss", "vdd", "vdd", "count_0_", "sky130_fd_sc_hd__dfrtn_1"]
    assert found["X_11_"] == ["net2", "count_0_", "vss", "vss", "vdd", "vdd", "open__11__COUT", "sum_1_", "sky130_fd_sc_hd__ha_1"]


def test_supplies(tmp_path):
    found = instances(convert(tmp_path))
    assert found["XDECAP_1"] == ["vss", "vdd", "vdd", "vss", "sky130_ef_sc_hd__decap_12"]
    assert found["X_09_"] == ["pd", "vss", "vss", "vdd", "vdd", "_02_", "sky130_fd_sc_hd__inv_1"]


def test_cells_without_devices(tmp_path):
    text = convert(tmp_path)
    found = instances(text)
    assert "XTAP_TAPCELL_ROW_0_0" not in found
    assert "XFILLER_0_0" not in found
    assert len(found) == 7
    assert text.splitlines()[1] == "* left out, with no device in the kit: 1 sky130_fd_sc_hd__fill_1, 1 sky130_fd_sc_hd__tapvpwrvgnd_1"


def test_supplies_written_out(tmp_path):
    text = NETLIST.read_text().replace(" sky130_fd_sc_hd__inv_1 _09_ (.A(pd),",
                                       " sky130_fd_sc_hd__inv_1 _09_ (.A(pd), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),")
    text = text.replace(" input pd;", " input pd;\n inout VDD;\n inout VSS;").replace("(pd,", "(VDD, VSS, pd,")
    found = instances(convert(tmp_path, text))
    assert found["X_09_"] == ["pd", "vss", "vss", "vdd", "vdd", "_02_", "sky130_fd_sc_hd__inv_1"]


def test_supply_on_wrong_net(tmp_path, capsys):
    text = NETLIST.read_text().replace(" sky130_fd_sc_hd__inv_1 _09_ (.A(pd),", " sky130_fd_sc_hd__inv_1 _09_ (.A(pd), .VPWR(VSS),")
    text = text.replace(" input pd;", " input pd;\n wire VSS;")
    assert "VPWR" in refused_netlist(tmp_path, capsys, text)


def test_cells_copied_once(tmp_path):
    text = convert(tmp_path)
    for cell in ("sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__ha_1", "sky130_ef_sc_hd__decap_12"):
        assert text.count(f".subckt {cell} ") == 1
    assert "+ COUT SUM" in text
    assert ".subckt sky130_fd_sc_hd__fill_1" not in text
    assert "buf_1" not in text
    assert "kapwr" not in text


def test_unknown_cell(tmp_path, capsys):
    text = NETLIST.read_text().replace("sky130_fd_sc_hd__inv_1 output2", "sky130_fd_sc_hd__inv_8 output2")
    assert "sky130_fd_sc_hd__inv_8" in refused_netlist(tmp_path, capsys, text)


def test_unknown_cell_without_devices(tmp_path, capsys):
    text = NETLIST.read_text().replace("sky130_fd_sc_hd__fill_1 FILLER_0_0", "sky130_fd_sc_hd__fill_3 FILLER_0_0")
    assert "sky130_fd_sc_hd__fill_3" in refused_netlist(tmp_path, capsys, text)


def test_unknown_pin(tmp_path, capsys):
    text = NETLIST.read_text().replace(".Y(ready)", ".Z(ready)")
    assert "no pin Z" in refused_netlist(tmp_path, capsys, text)


def test_supply_without_rail(tmp_path, capsys):
    text = NETLIST.read_text().replace("sky130_ef_sc_hd__decap_12 DECAP_1", "sky130_fd_sc_hd__lpflow_decapkapwr_3 DECAP_1")
    assert "KAPWR" in refused_netlist(tmp_path, capsys, text)


@pytest.mark.parametrize("old, new", [
    (".A(pd),\n    .Y(_02_));", ".A(pd)\n    .Y(_02_));"),
    (".A(pd),\n    .Y(_02_));", ".A(pd),\n    .Y(_02_);"),
    (".A(pd),", ".A(pd%),"),
    (".SUM(sum[0])", ".SUM(sum[x])"),
    (" wire net2;", " wire net2\n"),
    (" wire net2;", " wire net2;\n assign ready = net2;"),
    (".Q(net2),", ".Q(net3),"),
    ("endmodule", ""),
    ("endmodule", "endmodule\nmodule extra;"),
])
def test_garbled_line(tmp_path, capsys, old, new):
    text = NETLIST.read_text()
    assert old in text
    refused_netlist(tmp_path, capsys, text.replace(old, new, 1))


def test_wrong_ports(tmp_path, capsys):
    text = NETLIST.read_text().replace("(pd,", "(pd, clk,").replace(" input pd;", " input pd;\n input clk;")
    assert "ports" in refused_netlist(tmp_path, capsys, text)


def test_net_named_as_supply(tmp_path, capsys):
    text = NETLIST.read_text().replace("_02_", "gnd")
    assert "supply" in refused_netlist(tmp_path, capsys, text)


def test_names_that_collide(tmp_path, capsys):
    text = NETLIST.read_text().replace(" wire net2;", " wire net2;\n wire count_0_;")
    text = text.replace(".A(net2),\n    .Y(ready)", ".A(count_0_),\n    .Y(ready)")
    assert "count_0_" in refused_netlist(tmp_path, capsys, text)


def test_missing_kit(tmp_path, capsys):
    assert "no such file" in refused_netlist(tmp_path, capsys, NETLIST.read_text(), kit=tmp_path / "none.spice")


def test_kit_port_order():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = spice.read_kits(sorted((Path(root) / spice.KIT).glob("*.spice")))
    assert kit["sky130_fd_sc_hd__dfrtn_1"]["ports"] == ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit["sky130_ef_sc_hd__decap_12"]["ports"] == ["VGND", "VPWR", "VPB", "VNB"]
    # fill and tap cells are defined, with no devices
    for cell in ("sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
        assert [line for line in kit[cell]["lines"] if line.strip()] == [kit[cell]["lines"][0], ".ends"]
