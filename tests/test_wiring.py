import os

import pytest

from measure import wiring

CASE = os.path.join(os.path.dirname(__file__), "cases", "wiring.spice")


def test_sums_both_orders_and_units():
    caps = wiring.capacitances(open(CASE).read())
    total, to_supplies = wiring.wiring(caps, "INN1")
    assert total == pytest.approx(4.96)
    assert to_supplies == pytest.approx(4.0)
    total, to_supplies = wiring.wiring(caps, "OUT1")
    assert total == pytest.approx(300.96)
    assert to_supplies == pytest.approx(300.0)


def test_main_prints_each_net(capsys):
    assert wiring.main([CASE, "OUT1", "INN1"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "OUT1: wiring_ff=301.0 to_supplies_ff=300.0 to_other_nets_ff=1.0"
    assert out[1] == "INN1: wiring_ff=5.0 to_supplies_ff=4.0 to_other_nets_ff=1.0"


def test_unknown_net_fails():
    caps = wiring.capacitances(open(CASE).read())
    with pytest.raises(wiring.WiringError):
        wiring.wiring(caps, "INN2")


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError):
        wiring.capacitances("C0 A B 1.2q\n")


def test_missing_file_fails(tmp_path):
    assert wiring.main([str(tmp_path / "none.spice"), "INN1"]) == 1


def test_netlist_without_capacitors_fails():
    with pytest.raises(wiring.WiringError):
        wiring.capacitances("X0 A B cell\n")
