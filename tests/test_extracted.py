import pytest

from extracted import main, simulation_copy

NETLIST = """* pixel, extracted by Magic
.subckt pixel pd vdd vss a b
X1 pd vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26 area=42.25
X2 pd vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26 area=42.25 rs_int=0
* X3 pd vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26 area=42.25
X4 a b vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.3 ps=3 w=1 l=1
X5 vss b a vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=3 as=0.1 ps=1 w=1 l=1
X6 a b vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=1
C1 a vss 1.5e-16
.ends
"""


def test_rs_int_added_once_and_only_to_photodiodes():
    lines = simulation_copy(NETLIST).splitlines()
    assert lines[2].endswith("area=42.25 rs_int=0")
    assert lines[3].count("rs_int") == 1
    assert "rs_int" not in lines[4]


def test_parallel_units_merge_with_their_drain_and_source_areas_kept_apart():
    lines = simulation_copy(NETLIST).splitlines()
    units = [line for line in lines if "nfet" in line]
    assert len(units) == 2
    assert units[0].endswith("w=1 l=1 m=2")
    assert "ad=0.1 " in units[0] and "ps=3 " in units[0]
    assert units[1].startswith("X6 ") and "m=" not in units[1]
    assert "C1 a vss 1.5e-16" in lines


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        simulation_copy("X1 pd vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26 area=42.25\n")
    assert main(["extracted.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert main(["extracted.py"]) == 2
