import shutil
from pathlib import Path

import pytest

from conftest import refused
from integration import figures, views

CASES = Path(__file__).parent / "cases" / "integration"
ROOT = Path(__file__).parent.parent
TECHLEF = CASES / "techlef.tlef"


def place(work, name, report="report_clean.rpt", grt="grt_clean.txt", route="route_clean.txt"):
    folder = work / name
    stages = folder / figures.STAGES
    stages.mkdir(parents=True)
    shutil.copy(CASES / report, folder / figures.REPORT)
    shutil.copy(CASES / grt, stages / figures.GRT_LOG)
    shutil.copy(CASES / route, stages / figures.ROUTE_LOG)
    return folder


def run_figures(work, capsys, *placements):
    figures.main(["--work", str(work), "--techlef", str(TECHLEF), "--placements", *placements])
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# flow logs

def test_overflow_known_answer():
    assert figures.overflow(CASES / "grt_clean.txt") == 0
    assert figures.overflow(CASES / "grt_overflow.txt") == 7


def test_violations_after_the_last_iteration():
    assert figures.route_violations(CASES / "route_clean.txt") == 0
    assert figures.route_violations(CASES / "route_violation.txt") == 3


def test_log_cut_short():
    with pytest.raises(figures.FigureError, match="did not finish"):
        figures.route_violations(CASES / "route_cut.txt")


def test_route_unfinished(tmp_path):
    # a stage that ends without completing detailed routing
    path = tmp_path / "route.log"
    lines = (CASES / "route_clean.txt").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "DRT-0198" not in line) + "\n")
    with pytest.raises(figures.FigureError, match="did not complete"):
        figures.route_violations(path)


@pytest.mark.parametrize("name, old, new", [
    ("grt_clean.txt", "Total            25130            69            0.27%             0 /  0 /  0",
     "Total            25130            69            0.27%             0 /  0 / x"),
    ("route_clean.txt", "Number of violations = 0.", "Number of violations = none."),
])
def test_unparsed_line(tmp_path, name, old, new):
    path = tmp_path / name
    text = (CASES / name).read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    reader = figures.overflow if name.startswith("grt") else figures.route_violations
    with pytest.raises(figures.FigureError, match="unparsed"):
        reader(path)


def test_missing_log(tmp_path):
    with pytest.raises(figures.FigureError, match="no such file"):
        figures.overflow(tmp_path / "5_1_grt.log")


# sheet resistance

def test_sheet_resistance_known_answer():
    wires, cuts = figures.sheet_resistance(TECHLEF)
    assert wires == {"met2": 0.125, "met3": 0.047}
    assert cuts == {"via2": 3.41}


def test_resistance_known_answer():
    wires, cuts = figures.sheet_resistance(TECHLEF)
    report = figures.read_report(CASES / "report_clean.rpt")
    # 30 um of 0.3 um metal3 is 100 squares
    assert figures.resistance(figures.analog_nets(report, "inp"), wires, cuts) == pytest.approx(4.7)
    # 28 um of metal3, 2 um of 0.14 um metal2 and two single-cut via2
    expected = 0.047 * 28 / 0.3 + 0.125 * 2 / 0.14 + 2 * 3.41
    assert figures.resistance(figures.analog_nets(report, "inn"), wires, cuts) == pytest.approx(expected)


def test_resistance_of_an_unknown_layer():
    report = figures.read_report(CASES / "report_clean.rpt")
    with pytest.raises(figures.FigureError, match="met3"):
        figures.resistance(figures.analog_nets(report, "inp"), {"met2": 0.125}, {"via2": 3.41})


# figures of a placement

def test_clean_placement(tmp_path, capsys):
    place(tmp_path, "lower")
    found = run_figures(tmp_path, capsys, "lower")
    for name in ("supply_pins_unconnected", "overflow", "route_violations", "pins_unrouted", "analog_instances"):
        assert found[f"lower_{name}"] == 0
    assert found["lower_vdd_vias"] == 3
    assert found["lower_vss_vias"] == 2
    assert found["lower_inp_ohm"] == pytest.approx(4.7, abs=1e-3)
    assert found["lower_outn_ohm"] == pytest.approx(2.35, abs=1e-3)
    # inn is the longer input and outp the longer output, so the signs differ
    assert found["lower_in_difference_ohm"] == pytest.approx(4.7 - 12.99238, abs=1e-3)
    assert found["lower_out_difference_ohm"] == pytest.approx(4.7 - 2.35, abs=1e-3)
    assert (found["lower_macro_x_um"], found["lower_macro_y_um"]) == (30, 40)


FAULTS = [
    # vdd loses its vias and vss its net
    ("grid_via VDD met4 met5 50.000 59.040 51.600 60.640\n", ""),
    ("grid_via VDD met4 met5 130.000 59.040 131.600 60.640\n", ""),
    ("grid_via VDD met4 met5 50.000 86.240 51.600 87.840\n", ""),
    ("supply vss VSS met4 90.000", "supply vss - met4 90.000"),
    ("supply vss VSS met4 170.000", "supply vss - met4 170.000"),
    # a port buffer between the macro's outp and its port
    ("pin outp outp ", "pin outp net7 "),
    ("terminal outp sampler_macro sampler outp\n", "terminal outp output3 sky130_fd_sc_hd__buf_2 X\n"),
    ("net outn 1\n", "net net7 1\nterminal net7 sampler_macro sampler outp\n"
     "terminal net7 output3 sky130_fd_sc_hd__buf_2 A\nsegment net7 met3 198.500 150.300 203.500 150.300 0.300\nnet outn 1\n"),
    # an antenna diode on inn
    ("terminal inn sampler_macro sampler inn\n",
     "terminal inn sampler_macro sampler inn\nterminal inn ANTENNA_1 sky130_fd_sc_hd__diode_2 DIODE\n"),
    # the clk wire stops 1 um short of its pin, and ready is on no net
    ("segment clknet_leaf met2 35.140 30.000 35.140 40.500", "segment clknet_leaf met2 35.140 30.000 35.140 39.000"),
    ("pin ready ready_macro ", "pin ready - "),
]


def test_faulty_placement(tmp_path, capsys):
    folder = place(tmp_path, "lower", grt="grt_overflow.txt", route="route_violation.txt")
    place(tmp_path, "upper")
    path = folder / figures.REPORT
    text = path.read_text()
    for old, new in FAULTS:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path.write_text(text)
    found = run_figures(tmp_path, capsys, "lower", "upper")
    assert found["lower_supply_pins_unconnected"] == 2
    assert found["lower_overflow"] == 7
    assert found["lower_route_violations"] == 3
    assert found["lower_pins_unrouted"] == 2
    assert found["lower_analog_instances"] == 2
    assert found["upper_supply_pins_unconnected"] == 0
    assert found["upper_analog_instances"] == 0


def test_stopped_by_overflow(tmp_path, capsys):
    # the flow stops after global routing, so no route log or report exists
    folder = place(tmp_path, "lower", grt="grt_congestion.txt")
    (folder / figures.STAGES / figures.ROUTE_LOG).unlink()
    (folder / figures.REPORT).unlink()
    place(tmp_path, "upper")
    found = run_figures(tmp_path, capsys, "lower", "upper")
    assert [name for name in found if name.startswith("lower")] == ["lower_overflow"]
    assert found["lower_overflow"] == 1
    assert found["upper_overflow"] == 0


def test_stopped_with_no_overflow(tmp_path, capsys):
    folder = place(tmp_path, "lower", grt="grt_congestion.txt")
    path = folder / figures.STAGES / figures.GRT_LOG
    path.write_text(path.read_text().replace("1 /  0 /  1", "0 /  0 /  0"))
    message = refused(figures.main, ["--work", str(tmp_path), "--techlef", str(TECHLEF), "--placements", "lower"], capsys)
    assert "no overflow" in message


def test_missing_report(tmp_path, capsys):
    folder = place(tmp_path, "lower")
    place(tmp_path, "upper")
    (folder / figures.REPORT).unlink()
    message = refused(figures.main, ["--work", str(tmp_path), "--techlef", str(TECHLEF)], capsys)
    assert "no such file" in message


@pytest.mark.parametrize("name", [figures.GRT_LOG, figures.ROUTE_LOG])
def test_missing_log_of_a_placement(tmp_path, capsys, name):
    place(tmp_path, "lower")
    folder = place(tmp_path, "upper")
    (folder / figures.STAGES / name).unlink()
    assert name in refused(figures.main, ["--work", str(tmp_path), "--techlef", str(TECHLEF)], capsys)


def test_missing_techlef(tmp_path, capsys):
    place(tmp_path, "lower")
    message = refused(figures.main, ["--work", str(tmp_path), "--techlef", str(tmp_path / "none.tlef"),
                                     "--placements", "lower"], capsys)
    assert "no such file" in message


def test_report_cut_short(tmp_path, capsys):
    folder = place(tmp_path, "lower")
    path = folder / figures.REPORT
    text = path.read_text()
    path.write_text(text[: text.index("net outp")])
    message = refused(figures.main, ["--work", str(tmp_path), "--techlef", str(TECHLEF), "--placements", "lower"], capsys)
    assert "cut short" in message


@pytest.mark.parametrize("old, new", [
    ("segment inp met3 0.400 150.300 30.400 150.300 0.300", "segment inp met3 0.400 150.300 30.400 0.300"),
    ("segment inp met3 0.400 150.300 30.400 150.300 0.300", "segment inp met3 0.4O0 150.300 30.400 150.300 0.300"),
    ("via inn M2M3_PR met2 met3 via2 1 10.400 148.260", "via inn M2M3_PR met2 met3 via2 0 10.400 148.260"),
    ("terminal inp sampler_macro sampler inp", "terminal input9 sampler_macro sampler inp"),
    ("end", "end\nnet spare 0"),
    ("net clk 0", "wire clk 0"),
])
def test_garbled_report(tmp_path, capsys, old, new):
    folder = place(tmp_path, "lower")
    path = folder / figures.REPORT
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    message = refused(figures.main, ["--work", str(tmp_path), "--techlef", str(TECHLEF), "--placements", "lower"], capsys)
    assert "unparsed line" in message


# verilog view

def test_view_matches_the_schematic():
    verilog = views.verilog_ports(ROOT / "cells" / "sampler.v", "sampler")
    netlist = views.netlist_ports(ROOT / "cells" / "sampler.spice", "sampler")
    assert [name for name, _ in verilog] == netlist
    assert views.mismatches(verilog, netlist, views.lef_pins(CASES / "abstract_pins.txt", "sampler")) == 0


def test_supplies_only_with_power_pins():
    ports = views.verilog_ports(ROOT / "cells" / "sampler.v", "sampler", defines=())
    assert [name for name, _ in ports] == ["inp", "inn", "vcm", "outp", "outn", "clk", "pd", "ready"]
    assert dict(ports)["ready"] == "output"
    assert dict(views.verilog_ports(ROOT / "cells" / "sampler.v", "sampler"))["vdd"] == "inout"


def test_view_mismatches():
    verilog = views.verilog_ports(ROOT / "cells" / "sampler.v", "sampler")
    netlist = views.netlist_ports(ROOT / "cells" / "sampler.spice", "sampler")
    pins = views.lef_pins(CASES / "abstract_pins.txt", "sampler")
    swapped = [{"outp": "outn", "outn": "outp"}.get(name, name) for name in netlist]
    assert views.mismatches(verilog, swapped, pins) == 2
    assert views.mismatches(verilog, netlist, dict(pins, outp="input")) == 1
    assert views.mismatches(verilog, netlist, {name: pins[name] for name in pins if name != "ready"}) == 1
    assert views.mismatches(verilog, netlist + ["spare"], pins) == 1


def test_view_refuses_missing_and_garbled(tmp_path, capsys):
    lef = str(CASES / "abstract_pins.txt")
    spice = str(ROOT / "cells" / "sampler.spice")
    assert "no such file" in refused(views.main, ["--verilog", str(tmp_path / "none.v"), "--netlist", spice,
                                                  "--lef", lef], capsys)
    garbled = tmp_path / "sampler.v"
    garbled.write_text((ROOT / "cells" / "sampler.v").read_text().replace("input  wire vcm,", "input  wire [1:0] vcm,"))
    assert "unparsed" in refused(views.main, ["--verilog", str(garbled), "--netlist", spice, "--lef", lef], capsys)
