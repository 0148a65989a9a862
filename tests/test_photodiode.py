import pytest

from photodiode import junction_fix, main

NETLIST = """* pixel, extracted by Magic
.subckt pixel pd vdd vss
X1 pd vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26 area=42.25
X2 pd vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26 area=42.25 rs_int=0
* X3 pd vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26 area=42.25
X4 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
.ends
"""


def test_rs_int_added_once_and_only_to_photodiodes():
    lines = junction_fix(NETLIST).splitlines()
    assert lines[2].endswith("area=42.25 rs_int=0")
    assert lines[3].count("rs_int") == 1
    assert "rs_int" not in lines[4]
    assert "rs_int" not in lines[5]


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        junction_fix("X1 pd vdd sky130_fd_pr__diode_pd2nw_05v5 perim=26 area=42.25\n")
    assert main(["photodiode.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert main(["photodiode.py"]) == 2
