# ==============================================================================
# test_netlist.py: a written netlist alone reproduces its table point
# ==============================================================================

import re

import pytest

from ilex_ager.errors import InputError
from ilex_ager.kit import read_subcircuit, write_subcircuit
from ilex_ager.liberty.interpolate import interpolate
from ilex_ager.liberty.parser import parse_library

CELL = "sky130_fd_sc_hd__clkinv_8"

# One point of the small grid, with no control script
DECK = """vin A 0 pwl(0 0 20p 0 {edge_end}p 1.8 {fall_start}p 1.8 {fall_end}p 0)
xdut A VGND VNB VPB VPWR Y {cell}
cload Y 0 {load}p
.tran 1p {stop}p 0 5p
.meas tran cell_fall trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
.meas tran cell_rise trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
.end
"""


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise AssertionError(f"ngspice printed no {name}")
    return float(match.group(1))


def test_netlist_alone_reproduces_table_point(small_char, run_deck):
    library = parse_library(small_char / f"{CELL}.lib")
    timing = library.groups("cell")[0].group("pin", "Y").groups("timing")[0]
    slew, load = 0.2, 0.05
    ramp = slew / 0.6 * 1000
    body = DECK.format(cell=CELL, load=load, edge_end=20 + ramp, fall_start=2020 + ramp,
                       fall_end=2020 + 2 * ramp, stop=4020 + 2 * ramp)
    printed = run_deck(f"{CELL} alone, slew {slew} ns, load {load} pF",
                       small_char / "netlists" / f"{CELL}.sp", body)

    for name in ("cell_rise", "cell_fall"):
        table = timing.groups(name)[0]
        expected = interpolate(table.complex("index_1"), table.complex("index_2"),
                               table.complex("values"), slew, load)
        alone = measured(printed, name) * 1e9
        assert abs(alone - expected) <= max(0.005 * expected, 0.0005), (name, alone, expected)


def test_netlist_has_one_gate_source_per_pmos():
    subcircuit = read_subcircuit(CELL)
    text = write_subcircuit(subcircuit, {subcircuit.pmos()[0].name: 0.05})
    pmos = subcircuit.pmos()
    assert len(pmos) == 12
    assert text.count("Vdvth_") == len(pmos)
    assert f"dvth_{pmos[0].name}=0.05" in text
    assert f"dvth_{pmos[1].name}=0.0" in text


def test_shift_for_unknown_device_fails():
    with pytest.raises(InputError):
        write_subcircuit(read_subcircuit(CELL), {"X99": 0.05})


def test_unknown_cell_fails():
    with pytest.raises(InputError):
        read_subcircuit("sky130_fd_sc_hd__nokit_1")
