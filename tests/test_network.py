import re
from pathlib import Path

import pytest

from measure import network

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "tubscf_sc.spice"


def netlist_with(count_of):
    """The committed network with some unit counts replaced."""
    text = NETLIST.read_text()
    for name, count in count_of.items():
        text, found = re.subn(rf"(?m)^(X{name} .*?\bm=)\d+( mult=)\d+", rf"\g<1>{count}\g<2>{count}", text)
        assert found == 1, name
    return text


def test_committed_counts_pass(capsys):
    assert network.main([str(NETLIST)]) == 0
    printed = capsys.readouterr().out
    assert "CB=104" in printed and "CB=349" in printed
    assert "units drawn: 603" in printed


def test_mode_counts_add_the_mode_array():
    counts = network.unit_counts(NETLIST.read_text())
    low = network.mode_counts(counts, "500k")
    high = network.mode_counts(counts, "250k")
    assert (low["CA"], low["C6"], low["CB"], low["C7"]) == (26, 37, 104, 17)
    assert (high["CA"], high["C6"], high["CB"], high["C7"]) == (39, 22, 349, 11)


def test_known_coefficients_and_dc_gain():
    low = {"CA": 26, "C6": 37, "CIN1": 35, "C5": 29, "CB": 104, "C4": 61, "C3": 7, "C7": 17}
    errors, dc_db, peak, gains = network.summary(low, "500k")
    assert errors["b0"] == pytest.approx(7 / 104 / 0.067455 - 1, abs=1e-9)
    assert errors["a2"] == pytest.approx(26 / 63 / 0.412802 - 1, abs=1e-9)
    assert network.dc_gain(low) == pytest.approx((37 * 10 / 61 - 35) / 29)
    assert gains[500e3] == pytest.approx(-3.03, abs=0.01)
    assert 0.9 < peak < 0.92


@pytest.mark.parametrize("name, count", [("CBH", 200), ("C4H", 28), ("C6L", 14), ("CIN1", 21)])
def test_a_wrong_count_fails(tmp_path, name, count):
    path = tmp_path / "sc.spice"
    path.write_text(netlist_with({name: count}))
    assert network.main([str(path)]) == 1


def test_each_rule_fails_alone():
    # every coefficient within 0.41 % and DC within 0.05 dB, but amplifier 1 peaks at 1.80 and 0.988
    peaking = {"CA": 39, "C6": 22, "CIN1": 40, "C5": 38, "CB": 349, "C4": 45, "C3": 7, "C7": 11}
    assert [miss.split(":")[1].split()[0] for miss in network.misses(peaking, "250k")] == ["amplifier"]
    assert network.summary(peaking, "250k")[2] == pytest.approx(1.797, abs=0.002)
    candidate = {"CA": 39, "C6": 22, "CIN1": 22, "C5": 21, "CB": 350, "C4": 82, "C3": 7, "C7": 11}
    assert network.misses(candidate, "250k") == []
    assert network.summary(candidate, "250k")[2] == pytest.approx(0.988, abs=0.002)
    # C5 = 10, CA 16, C6 9, CIN1 10, C4 74 keeps every coefficient within 0.44 % but DC at -0.43 dB
    drifting = {"CA": 16, "C6": 9, "CIN1": 10, "C5": 10, "CB": 350, "C4": 74, "C3": 7, "C7": 11}
    assert network.summary(drifting, "250k")[1] == pytest.approx(-0.43, abs=0.01)
    assert "DC" in network.misses(drifting, "250k")[0]
    assert max(map(abs, network.summary(drifting, "250k")[0].values())) < 0.005
    # the FSEL-low counts against the FSEL-high reference break the coefficients
    low = {"CA": 26, "C6": 37, "CIN1": 35, "C5": 29, "CB": 104, "C4": 61, "C3": 7, "C7": 17}
    assert any("coefficient" in miss for miss in network.misses(low, "250k"))


def test_missing_or_garbled_netlist_fails(tmp_path):
    assert network.main([str(tmp_path / "absent.spice")]) == 1
    path = tmp_path / "sc.spice"
    path.write_text(NETLIST.read_text().replace("XC7L ", "XC7Q "))
    assert network.main([str(path)]) == 1
    path.write_text(NETLIST.read_text().replace("m=245 mult=245", "m=245 mult=244"))
    assert network.main([str(path)]) == 1
    path.write_text(NETLIST.read_text().replace("XCB INN2", "XCBX INN2"))
    assert network.main([str(path)]) == 1
