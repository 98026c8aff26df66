import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("wire_loads", pathlib.Path(__file__).resolve().parents[1] / "cells/wire_loads.py")
wire_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_loads)

NETLIST = """.subckt pair A B VDD VSS
XM1 N1 A VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+ mult=1 m=1
XM2 B N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=1 m=1
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""


def test_rule_on_a_known_netlist():
    assert wire_loads.loads(NETLIST) == {"A": 13.0, "B": 13.0, "N1": 5.0}


def test_unknown_device_fails():
    with pytest.raises(SystemExit):
        wire_loads.loads(".subckt bad A VSS\nXQ1 A VSS VSS sky130_fd_pr__npn_05v5\n.ends\n")
