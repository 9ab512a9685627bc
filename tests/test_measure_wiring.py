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
