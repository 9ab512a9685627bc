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
