import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def base_count(deck):
    """N0, the n0 parameter of the weights bench."""
    found = re.findall(r"^\.param\s+n0\s*=\s*(\d+)\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of n0")
    return int(found[0])


def netlist_units(netlist):
    """Units of hysdac's schematic by drain net: pfets with their gate on BR and their source on VDD, less the diode."""
    drains = {}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("X") and "pfet" in fields[5]:
            drain, gate, source = (field.upper() for field in fields[1:4])
            if gate == "BR" and source == "VDD" and drain != "BR":
                drains[drain] = drains.get(drain, 0) + 1
    return drains


def layout_units(script):
    """Unit columns of hysdac's layout script by drain net, less the diode."""
    drains = {}
    for drain in re.findall(r"\{punit \{(\w+) BR VDD\}", script):
        if drain != "BR":
            drains[drain] = drains.get(drain, 0) + 1
    return drains


# KNOWN ANSWERS
def test_counts_of_a_small_netlist_and_script():
    netlist = "\n".join([
        "XM17A BR BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2",
        "XM18A IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2",
        "XM18B IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2",
        "XM19A D0 BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2",
        "XM11 BR GHI VNR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.3",
    ])
    assert netlist_units(netlist) == {"IH": 2, "D0": 1}
    script = '{punit {BR BR VDD} "" {} ""}\n{punit {IH BR VDD} "" {} ""}\n{punit {D1 BR VDD} "" {} h}\n{punit DUMMY "" {} h}'
    assert layout_units(script) == {"IH": 1, "D1": 1}


@pytest.mark.parametrize("deck", ["* no parameter\n", ".param n0=15\n.param n0=16\n", ".param n0=fifteen\n"])
def test_a_missing_repeated_or_garbled_n0_fails(deck):
    with pytest.raises(ValueError):
        base_count(deck)


# THE PROJECT'S FILES
def test_block_and_layout_hold_n0_base_units():
    n0 = base_count(read("benches/hysdac_weights.sp"))
    expected = {"IH": n0, "D0": 1, "D1": 2}
    assert netlist_units(read("blocks/hysdac.spice")) == expected
    assert layout_units(read("layout/hysdac.tcl")) == expected
