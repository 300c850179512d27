import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import supply_bench  # noqa: E402

EXTRACTED = """* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 1e-16
.ends sky130_fd_sc_hd__inv_1
"""

PLAIN = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

OWN = """.subckt own_gate a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* a gate capacitor whose shared diffusion an extractor put on its drain alone
xc vss y vss vss sky130_fd_pr__nfet_01v8 ad=0.455 pd=3.53 as=0 ps=0 w=3.25 l=1
.ends own_gate
"""


def test_extracted_cell_first_passes_over_its_plain_copy():
    assert supply_bench.bare_transistors(EXTRACTED + OWN + PLAIN) == {}


def test_plain_cell_first_is_found():
    assert supply_bench.bare_transistors(PLAIN + EXTRACTED) == {"sky130_fd_sc_hd__inv_1": "X0"}


def test_device_with_only_some_areas_is_found():
    text = OWN.replace("+ ad=0.29 as=0.29 pd=2.58 ps=2.58", "+ ad=0.29 as=0.29")
    assert supply_bench.bare_transistors(text) == {"own_gate": "xn"}


def test_device_with_no_diffusion_area_at_all_is_found():
    text = OWN.replace("ad=0.455 pd=3.53", "ad=0 pd=3.53")
    assert supply_bench.bare_transistors(text) == {"own_gate": "xc"}


def test_netlist_checks(tmp_path):
    good, bad, empty, garbled = (tmp_path / name for name in ("good", "bad", "empty", "garbled"))
    good.write_text(EXTRACTED + PLAIN)
    bad.write_text(PLAIN)
    empty.write_text("* nothing\n")
    garbled.write_text(EXTRACTED.replace("ad=0.169", "ad=x"))
    supply_bench.check_junctions(good)
    with pytest.raises(supply_bench.BenchError, match="1 simulated subcircuits"):
        supply_bench.check_junctions(bad)
    with pytest.raises(supply_bench.BenchError, match="no subcircuit"):
        supply_bench.check_junctions(empty)
    with pytest.raises(supply_bench.BenchError, match="unreadable junction area"):
        supply_bench.check_junctions(garbled)
    with pytest.raises(OSError):
        supply_bench.check_junctions(tmp_path / "missing")
