# ----------------------------------------------------------------------------
# test_netlist.py    net names of an extracted netlist
# ----------------------------------------------------------------------------

import pytest

from leapfrog.netlist import net_names


def test_ports_devices_and_capacitors_give_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* flat\n.subckt cell a b\nX1 a n1 b sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    "C1 n1 n2 1f\n.ends\n")
    assert net_names(path) == {"a", "b", "n1", "n2"}


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        net_names(tmp_path / "none.spice")


def test_netlist_without_nets_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n.end\n")
    with pytest.raises(ValueError, match="no net"):
        net_names(path)
