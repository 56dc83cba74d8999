# -----------------------------------------------------------------------------
# test_netlist.py          Parallel fingers of an extracted netlist merged
# -----------------------------------------------------------------------------

import pytest

from ns_sar import netlist

HEADER = ".subckt cell a b g vdd vss\n"
FOOTER = ".ends\n"


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def merged_pair(first, second):
    """The one device that two parallel lines become, and its parameters."""
    result, merged = netlist.merge(HEADER + first + "\n" + second + "\n" + FOOTER)
    assert merged == 1
    (device,) = devices(result)
    return device, params(device)


def test_two_fingers_become_one_device_of_two():
    _, values = merged_pair("X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u",
                            "X1 a g b vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u")
    assert values["m"] == "2"
    # averages that keep the sums: ad 1p + 3p over two fingers
    assert float(values["ad"]) == pytest.approx(2e-12)
    assert float(values["pd"]) == pytest.approx(6e-6)
    assert float(values["as"]) == pytest.approx(1e-12)


def test_wiring_capacitance_is_kept():
    result, _ = netlist.merge(HEADER + "X0 a g b vss sg13_lv_nmos w=2u l=0.5u\n"
                              + "C0 a b 1f\n" + FOOTER)
    assert "C0 a b 1f" in result


def test_a_finger_drawn_the_other_way_round_swaps_its_junctions():
    device, values = merged_pair(
        "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=5p ps=9u w=2u l=0.5u",
        "X1 b g a vss sg13_lv_nmos ad=5p pd=9u as=1p ps=4u w=2u l=0.5u")
    assert device[1:5] == ["a", "g", "b", "vss"]
    # both fingers have 1p on net a and 5p on net b
    assert float(values["ad"]) == pytest.approx(1e-12)
    assert float(values["as"]) == pytest.approx(5e-12)


@pytest.mark.parametrize("second", [
    "X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u",   # other width
    "X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",     # other length
    "X1 a vdd b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u",  # other gate
    "X1 a g b vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u",   # other model
])
def test_devices_that_are_not_parallel_stay_apart(second):
    text = (HEADER + "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u\n"
            + second + "\n" + FOOTER)
    result, merged = netlist.merge(text)
    assert merged == 0
    assert len(devices(result)) == 2


def test_multipliers_add_up():
    text = (HEADER + "X0 a g b vss sg13_lv_nmos ad=1p as=1p w=2u l=0.5u m=3\n"
            + "X1 a g b vss sg13_lv_nmos ad=1p as=1p w=2u l=0.5u\n" + FOOTER)
    result, _ = netlist.merge(text)
    (device,) = devices(result)
    assert params(device)["m"] == "4"
    assert float(params(device)["ad"]) == pytest.approx(1e-12)


def test_other_lines_and_subcircuits_are_kept():
    text = (".subckt one a b\nX0 a b rppd l=2u w=1u\nC1 a b 2f\n.ends\n"
            + HEADER + "X0 a g b vss sg13_lv_nmos w=2u l=0.5u\n" + FOOTER)
    result, merged = netlist.merge(text)
    assert merged == 0
    assert "X0 a b rppd l=2u w=1u" in result
    assert "C1 a b 2f" in result
    assert result.count(".ends") == 2


@pytest.mark.parametrize("text", [
    "",                                                           # no subcircuit
    "X0 a g b vss sg13_lv_nmos w=2u l=0.5u\n",                    # no subcircuit
    HEADER + "X0 a g b vss sg13_lv_nmos w=2u\n" + FOOTER,         # no length
    HEADER + "X0 a g b vss sg13_lv_nmos w=2u l=0.5u ad\n" + FOOTER,  # not name=value
    HEADER + "X0 a g b vss sg13_lv_nmos w=2u l=0.5u ad=x\n" + FOOTER,  # not a number
    HEADER + "X0 a g b vss sg13_lv_nmos w=2u l=0.5u\n",           # no .ends
    HEADER + "X0 a g b vss sg13_lv_nmos w=2u l=0.5u m=0\n" + FOOTER,
    HEADER + "X0 a g b vss sg13_lv_nmos ad=1p w=2u l=0.5u\n"
    + "X1 a g b vss sg13_lv_nmos w=2u l=0.5u\n" + FOOTER,         # junctions differ
])
def test_garbled_netlist_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.merge(text)


def test_command_writes_nothing_for_a_missing_or_garbled_file(tmp_path):
    target = tmp_path / "out.spice"
    assert netlist.main([str(tmp_path / "missing.spice"), str(target)]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(HEADER + "X0 a g b vss sg13_lv_nmos w=2u\n" + FOOTER)
    assert netlist.main([str(garbled), str(target)]) == 1
    assert not target.exists()
    assert netlist.main([str(garbled)]) == 2


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(HEADER + "X0 a g b vss sg13_lv_nmos w=2u l=0.5u\n"
                      + "X1 b g a vss sg13_lv_nmos w=2u l=0.5u\n" + FOOTER)
    target = tmp_path / "out.spice"
    assert netlist.main([str(source), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* Generated by ns_sar/netlist.py")
    assert len(devices(text)) == 1


#---- Small wiring capacitors ----------------------------------------------------
def lumped_caps(text):
    """Grounded totals of the lumped capacitors, by net."""
    return {fields[1]: float(fields[3]) for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("Clump")}


def test_small_coupling_is_grounded_at_both_ends_and_large_kept():
    text = HEADER + "Cw0 a b 0.4f\nCw1 a vss 0.2f\nCw2 a g 3f\n" + FOOTER
    result, lumped = netlist.lump(text)
    assert lumped == 2
    totals = lumped_caps(result)
    # a keeps 0.4 fF to b and 0.2 fF to vss as 0.6 fF to ground, b its 0.4 fF
    assert totals["a"] == pytest.approx(0.6e-15)
    assert totals["b"] == pytest.approx(0.4e-15)
    assert "vss" not in totals
    assert "Cw2 a g 3f" in result
    assert "Cw0" not in result and "Cw1" not in result


def test_threshold_is_strict_in_both_directions():
    text = HEADER + "Cw0 a b 1e-15\nCw1 a b 0.999e-15\n" + FOOTER
    result, lumped = netlist.lump(text)
    assert lumped == 1
    assert "Cw0 a b 1e-15" in result
    assert lumped_caps(result) == pytest.approx({"a": 0.999e-15, "b": 0.999e-15})


def test_garbled_or_negative_capacitor_fails():
    with pytest.raises(netlist.NetlistError, match="value"):
        netlist.lump(HEADER + "Cw0 a b many\n" + FOOTER)
    with pytest.raises(netlist.NetlistError, match="negative"):
        netlist.lump(HEADER + "Cw0 a b -1f\n" + FOOTER)
    with pytest.raises(netlist.NetlistError, match="NAME NET NET VALUE"):
        netlist.lump(HEADER + "Cw0 a b\n" + FOOTER)
