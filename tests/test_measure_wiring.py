import subprocess
import sys

import pytest

from measure import wiring
from measure.errors import MeasureError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_capacitance_on_both_nets():
    found = wiring.net_capacitance(CASES / "wiring_extracted" / "cells.spice")

    assert found["a"] == pytest.approx(1.7e-15)
    assert found["xfirst_mid"] == pytest.approx(3.3e-15)
    assert found["y"] == pytest.approx(4e-15)
    assert found["xfirst_quiet"] == 0.0


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="3.1q"):
        wiring.net_capacitance(CASES / "wiring_garbled" / "cells.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing netlist"):
        wiring.net_capacitance(tmp_path / "cells.spice")


def test_schematic_without_wiring_fails():
    with pytest.raises(MeasureError, match="no wiring capacitor"):
        wiring.net_capacitance(CASES / "wiring_leaf" / "stage.spice")


def test_annotated_copy_carries_each_internal_net():
    capacitance = wiring.net_capacitance(CASES / "wiring_extracted" / "cells.spice")

    text = wiring.annotated(CASES / "wiring_leaf" / "stage.spice", "stage", "xfirst", capacitance)

    lines = text.splitlines()
    assert lines[0] == ".subckt stage__xfirst a y vdd vss"
    assert "cwire_mid mid vss 3.3e-15" in lines
    assert "cwire_quiet quiet vss 0" in lines
    assert not any(line.startswith(("cwire_a ", "cwire_y ")) for line in lines)
    assert lines[-1] == ".ends stage__xfirst"


def test_annotated_copy_refuses_an_unknown_instance():
    capacitance = wiring.net_capacitance(CASES / "wiring_extracted" / "cells.spice")

    with pytest.raises(MeasureError, match="no extracted wiring for xsecond"):
        wiring.annotated(CASES / "wiring_leaf" / "stage.spice", "stage", "xsecond", capacitance)


def test_wired_top_names_each_copy_and_loads_each_net():
    capacitance = wiring.net_capacitance(CASES / "wiring_top" / "extracted.spice")

    text = wiring.wired(CASES / "wiring_top" / "top.spice", "pair", CASES / "wiring_leaf", capacitance)

    lines = text.splitlines()
    top = lines[:lines.index(".ends pair") + 1]
    assert top == [
        ".subckt pair a y vdd vss",
        "xfirst a mid vdd vss stage__xfirst",
        "xsecond mid y vdd vss stage__xsecond",
        "xload y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1",
        "cwire_a a vss 1.2e-15",
        "cwire_mid mid vss 3e-15",
        "cwire_y y vss 3.5e-15",
        ".ends pair",
    ]
    assert [line for line in lines if line.startswith(".subckt")][1:] == [
        ".subckt stage__xfirst a y vdd vss",
        ".subckt stage__xsecond a y vdd vss",
    ]
    assert "cwire_mid mid vss 8e-16" in lines
    assert "cwire_mid mid vss 9e-16" in lines


def test_leaf_instances_leave_out_the_kit_devices():
    found = wiring.leaf_instances(CASES / "wiring_top" / "top.spice", "pair")

    assert found == {"xfirst": "stage", "xsecond": "stage"}


def test_wired_top_refuses_a_net_without_wiring():
    capacitance = wiring.net_capacitance(CASES / "wiring_extracted" / "cells.spice")

    with pytest.raises(MeasureError, match="no extracted wiring on mid"):
        wiring.wired(CASES / "wiring_top" / "top.spice", "pair", CASES / "wiring_leaf", capacitance)


def test_wired_top_refuses_a_truncated_top():
    capacitance = wiring.net_capacitance(CASES / "wiring_top" / "extracted.spice")

    with pytest.raises(MeasureError, match="no .ends"):
        wiring.wired(CASES / "wiring_top_truncated" / "top.spice", "pair", CASES / "wiring_leaf", capacitance)


def test_wired_top_refuses_a_missing_leaf(tmp_path):
    capacitance = wiring.net_capacitance(CASES / "wiring_top" / "extracted.spice")

    with pytest.raises(MeasureError, match="missing netlist"):
        wiring.wired(CASES / "wiring_top" / "top.spice", "pair", tmp_path, capacitance)


def test_wired_top_refuses_an_unread_line(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text((CASES / "wiring_top" / "top.spice").read_text().replace("* two", "vbias a vss 1\n* two"))
    capacitance = wiring.net_capacitance(CASES / "wiring_top" / "extracted.spice")

    with pytest.raises(MeasureError, match="not read: vbias"):
        wiring.wired(top, "pair", CASES / "wiring_leaf", capacitance)


def generate(extracted, output):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "wired_schematic.py"), str(extracted), str(output),
         "--top", str(CASES / "wiring_top" / "top.spice"), "--cell", "pair", "--leaves", str(CASES / "wiring_leaf")],
        capture_output=True, text=True, timeout=60)


def test_generator_writes_the_wired_top(tmp_path):
    done = generate(CASES / "wiring_top" / "extracted.spice", tmp_path / "wired.spice")

    assert done.returncode == 0, done.stderr
    text = (tmp_path / "wired.spice").read_text()
    assert text.startswith("* pair with the wiring of ")
    assert "cwire_y y vss 3.5e-15" in text.splitlines()


def test_generator_fails_on_a_garbled_extraction(tmp_path):
    done = generate(CASES / "wiring_garbled" / "cells.spice", tmp_path / "wired.spice")

    assert done.returncode == 1
    assert "3.1q" in done.stderr
    assert not (tmp_path / "wired.spice").exists()


def test_extracted_instance_keeps_its_devices_and_inner_wiring():
    text = wiring.extracted_instance(CASES / "wiring_top" / "extracted.spice", "pair", "xsecond",
                                     CASES / "wiring_leaf" / "stage.spice", CASES / "wiring_top" / "top.spice")

    assert text.splitlines() == [
        ".subckt stage__xsecond a y vdd vss",
        "X5 mid a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        "X6 mid a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        "X7 y mid vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        "X8 y mid vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        "X9 quiet y vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        "C4 mid vdd 0.9f",
        ".ends stage__xsecond",
    ]


def test_extracted_instance_takes_outside_wiring_to_ground(tmp_path):
    extracted = tmp_path / "extracted.spice"
    text = (CASES / "wiring_top" / "extracted.spice").read_text()
    extracted.write_text(text.replace("C5 y vss 3e-15", "C5 y vss 3e-15\nC6 xsecond_mid xfirst_mid 0.4f"))

    text = wiring.extracted_instance(extracted, "pair", "xsecond", CASES / "wiring_leaf" / "stage.spice",
                                     CASES / "wiring_top" / "top.spice")

    assert "cwire_mid mid vss 4e-16" in text.splitlines()


def test_extracted_instance_refuses_an_undrawn_net(tmp_path):
    leaf = tmp_path / "stage.spice"
    leaf.write_text((CASES / "wiring_leaf" / "stage.spice").read_text().replace(".ends", "XM6 spare y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends"))

    with pytest.raises(MeasureError, match="no extracted wiring for xsecond: spare"):
        wiring.extracted_instance(CASES / "wiring_top" / "extracted.spice", "pair", "xsecond", leaf,
                                  CASES / "wiring_top" / "top.spice")


def test_cut_moves_the_loads_and_wiring_off_the_drivers():
    text = wiring.cut(CASES / "wiring_top" / "extracted.spice", "pair", {"mid": "heard"})

    lines = text.splitlines()
    assert lines[0] == ".subckt pair_cut a y vdd vss heard mid"
    assert lines[-1] == ".ends pair_cut"
    assert lines[3].startswith("X2 mid xfirst_mid vdd vdd ")
    assert lines[5].startswith("X4 xfirst_quiet heard vss vss ")
    assert lines[6].startswith("X5 xsecond_mid heard vdd vdd ")
    assert "C1 heard vss 2.5f" in lines
    assert "C2 heard y 0.5f" in lines


def test_cut_refuses_a_net_without_loads():
    with pytest.raises(MeasureError, match="1 drivers and 0 loads"):
        wiring.cut(CASES / "wiring_top" / "extracted.spice", "pair", {"xfirst_quiet": "heard"})
    with pytest.raises(MeasureError, match="already a port"):
        wiring.cut(CASES / "wiring_top" / "extracted.spice", "pair", {"a": "heard"})


def test_replaced_instance_draws_the_cell_from_its_schematic():
    text = wiring.replaced_instance(CASES / "wiring_top" / "extracted.spice", "pair", "xsecond",
                                    CASES / "wiring_top" / "top.spice")

    lines = text.splitlines()
    assert lines[:2] == [".subckt pair a y vdd vss", "xsecond mid y vdd vss stage"]
    assert not any(line.split()[0] in ("X5", "X6", "X7", "X8", "X9", "C4") for line in lines[2:-1])
    assert "C2 mid y 0.5f" in lines
    assert lines[-1] == ".ends pair"
