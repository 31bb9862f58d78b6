import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("netlist", ROOT / "layout" / "netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist)

NETLIST = """.subckt ota1 avdd vss ibias
X0 avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=132.9 ps=1030 w=1 l=4
X1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=5.22 pd=36.58 as=0 ps=0 w=18 l=1.5
X3 avdd vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C0 avdd vss 0.8p
.ends
"""


def test_only_shorted_transistors_are_dropped():
    kept, transistors, dropped = netlist.drop_dummies(NETLIST.splitlines(keepends=True))
    names = [line.split()[0] for line in kept if line[0] in "XC"]
    assert (transistors, dropped) == (3, 2)
    assert names == ["X1", "X3", "C0"]


def test_a_netlist_without_ota1_fails(tmp_path):
    source = tmp_path / "other.spice"
    source.write_text(NETLIST.replace(".subckt ota1", ".subckt other"))
    assert netlist.main("ota1", str(source), str(tmp_path / "out.spice")) == 1


def test_capacitances_come_in_the_order_of_their_nets():
    lines = ["X1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\n", "C0 vss avdd 0.8p\n",
             "C1 ibias avdd 0.3f\n", "C2 avdd ibias 1.2f $ **FLOATING\n"]
    ordered = netlist.order_capacitances(lines)
    assert ordered == ["X1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\n", "C0 avdd ibias 0.3f\n",
                       "C1 avdd ibias 1.2f\n", "C2 avdd vss 0.8p\n"]
