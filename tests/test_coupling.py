from pathlib import Path

import pytest

from measure.coupling import main

CASES = Path(__file__).parent / "cases" / "coupling"
CLOCKS = "track_plate_b,early_plate_b,early_drive,track_drive,p2,gt,ge"
OUTPUTS = "outp,outn"


def options(netlist, cell, sources, targets):
    given = [] if netlist is None else ["--netlist", str(netlist)]
    return given + ["--cell", cell, "--from", sources, "--to", targets]


@pytest.fixture
def coupling(capsys):
    def run(netlist, cell="sampler_core", sources=CLOCKS, targets=OUTPUTS):
        main(options(netlist, cell, sources, targets))
        lines = capsys.readouterr().out.splitlines()
        figures = [line for line in lines if " = " in line]
        assert len(figures) == 1
        name, value = figures[0].split(" = ")
        assert name == "coupling_ff"
        pair = [line for line in lines if line.startswith("worst pair: ")]
        assert len(pair) == 1
        source, target = pair[0].removeprefix("worst pair: ").split(" to ")
        return float(value), source, target
    return run


@pytest.fixture
def refuse(capsys):
    def run(netlist, cell="sampler_core", sources=CLOCKS, targets=OUTPUTS):
        with pytest.raises(SystemExit) as exit_info:
            main(options(netlist, cell, sources, targets))
        assert exit_info.value.code not in (0, None)
        assert capsys.readouterr().out == ""
        message = str(exit_info.value.code)
        assert "\n" not in message
        return message
    return run


def test_both_node_orders_add_up(coupling):
    assert coupling(CASES / "known.spice") == (pytest.approx(0.5, abs=1e-9), "ge", "outp")


def test_argument_order_does_not_matter(coupling):
    sources = ",".join(reversed(CLOCKS.split(",")))
    assert coupling(CASES / "known.spice", sources=sources, targets="outn,outp") == \
        (pytest.approx(0.5, abs=1e-9), "ge", "outp")


@pytest.mark.parametrize("sources", ["ge,gt,p2", "p2,gt,ge"])
@pytest.mark.parametrize("case, worst, source, target", [
    ("worst_sum.spice", 0.6, "ge", "outp"),
    ("worst_single.spice", 0.45, "p2", "outn"),
])
def test_worst_pair(coupling, sources, case, worst, source, target):
    assert coupling(CASES / case, sources=sources) == (pytest.approx(worst, abs=1e-9), source, target)


def test_spice_units(coupling):
    assert coupling(CASES / "units.spice", sources="ge") == (pytest.approx(0.6, abs=1e-9), "ge", "outp")


def test_case_continuations_comments_and_net_pieces(coupling):
    assert coupling(CASES / "format.spice", sources="ge") == (pytest.approx(0.35, abs=1e-9), "ge", "outn")


def test_netlist_from_signoff(coupling, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "known.spice"))
    assert coupling(None) == (pytest.approx(0.5, abs=1e-9), "ge", "outp")


def test_no_netlist_named(refuse, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert "SIGNOFF_NETLIST" in refuse(None)


def test_missing_file(refuse, tmp_path):
    assert "no such file" in refuse(tmp_path / "cells.spice")


def test_missing_subcircuit(refuse):
    assert "no subcircuit sampler" in refuse(CASES / "known.spice", cell="sampler")


@pytest.mark.parametrize("net", ["gx", "xbottom_only"])
def test_unknown_net(refuse, net):
    assert f"net {net} does not occur" in refuse(CASES / "known.spice", sources=f"ge,{net}")


def test_net_on_both_sides(refuse):
    assert "both sides" in refuse(CASES / "known.spice", sources="ge,outp")


def test_garbled_line(refuse):
    assert "line 5" in refuse(CASES / "garbled.spice")


@pytest.mark.parametrize("line", [
    "Cw1 outp ge",
    "Cw1 outp ge 2e-16 m=2",
    "Cw1 outp ge two",
    "Cw1 outp ge 2e-16x",
    "Cw1 outp ge -2e-16",
    "Cw1 outp ge 2e999",
])
def test_unreadable_capacitor(refuse, tmp_path, line):
    text = (CASES / "known.spice").read_text().replace("Cw1 outp ge 2e-16", line)
    assert line in text
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert "line 16" in refuse(netlist)


def test_hierarchical_core_fails(refuse):
    assert "bottom_switches" in refuse(CASES / "hierarchical.spice", sources="ge")
