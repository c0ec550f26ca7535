import pytest

from orishift.accuracy import corner_cases, flat_size, read_fits
from orishift.delaymodel import BUS_WIRE_UM_PER_WORD, SLICES_PER_LINE, WIRED_NODES, WORD_LINE_UM, Model
from orishift.sizing import load
from orishift.wiring import WiringError, bit_line_wiring, net_capacitance, node_wiring

CELL = """* extracted
.subckt rowdec EN ENH VSS
C0 enh VSS 2f
C1 enh EN 0.5e-15
C2 EN VSS 1.5f
.ends rowdec
"""


def every_node(value=1e-15):
    """A net total for each of the model's nodes, named as the extraction names them."""
    names = {"en": "EN", "a": "A0", "enconv": "xenconv_x", "enconv_up": "xenconv_x", "inv1": "xenconv_xb",
             "buf1": "xenconv_enhb", "buf2": "enh", "nand": "xslice0_wlb", "nand_up": "xslice0_wlb", "drv": "WL0",
             "aconv": "xaconv0_x", "aconv_up": "xaconv0_x", "ainv1": "a0h", "ainv2": "a0hb", "pnand": "xpredeca_n0",
             "pnand_up": "xpredeca_n0", "pinv": "pa0"}
    assert set(names) == set(WIRED_NODES)
    return {net: value for net in names.values()}


# NET TOTALS
def test_each_capacitor_counts_on_both_its_nets():
    totals = net_capacitance(CELL)
    assert totals["enh"] == pytest.approx(2.5e-15)
    assert totals["EN"] == pytest.approx(2.0e-15)
    assert totals["VSS"] == pytest.approx(3.5e-15)


@pytest.mark.parametrize("value", ["2f", "2e-15", "0.002p", "2F"])
def test_values_with_and_without_a_scale(value):
    assert net_capacitance(f".subckt rowdec a b\nC0 a b {value}\n.ends\n")["a"] == pytest.approx(2e-15)


def test_a_continued_capacitor_line_is_read():
    assert net_capacitance(".subckt rowdec a b\nC0 a b\n+ 2f\n.ends\n")["b"] == pytest.approx(2e-15)


def test_capacitors_of_other_cells_are_left_out():
    text = ".subckt row16 WL VSS\nC0 WL VSS 9f\n.ends\n" + CELL
    assert net_capacitance(text)["VSS"] == pytest.approx(3.5e-15)


def test_a_schematic_has_no_wiring():
    assert net_capacitance(".subckt rowdec a b\nxm a b c d nfet w=1 l=1\n.ends\n") is None


@pytest.mark.parametrize("text", ["* no cell\nC0 a b 1f\n", ".subckt rowdec a b\nC0 a b\n.ends\n",
                                  ".subckt rowdec a b\nC0 a b one\n.ends\n", ".subckt rowdec a b\nC0 a b 1f 2f\n.ends\n",
                                  ".subckt rowdec a b\nC0 a b 2fF\n.ends\n", "+ C0 a b 1f\n"])
def test_missing_cell_or_garbled_capacitor_is_refused(text):
    with pytest.raises(WiringError):
        net_capacitance(text)


# NODE LOADS
@pytest.mark.parametrize("order", [("pa0", "pb3"), ("pb3", "pa0")])
def test_the_worst_net_of_a_node_is_taken_in_either_order(order):
    totals = every_node()
    totals.pop("pa0")
    totals[order[0]], totals[order[1]] = 4e-14, 3e-14
    assert node_wiring(totals)["pinv"] == 4e-14


def test_a_node_without_a_net_is_refused():
    totals = every_node()
    totals.pop("enh")
    with pytest.raises(WiringError, match="buf2"):
        node_wiring(totals)


# BIT LINES
def every_bit_line(value=10e-15):
    return {f"{side}{bit}": value for side in ("bl", "blb") for bit in range(16)}


@pytest.mark.parametrize("first, second", [("bl3", "blb12"), ("blb12", "bl3")])
def test_the_most_loaded_bit_line_is_taken_in_either_order(first, second):
    totals = every_bit_line()
    totals[first], totals[second] = 12e-15, 11e-15
    assert bit_line_wiring(totals) == (first, 12e-15)
    ordered = {second: totals.pop(second), **totals}
    assert bit_line_wiring(ordered) == (first, 12e-15)


def test_a_missing_bit_line_is_refused():
    totals = every_bit_line()
    totals.pop("blb15")
    with pytest.raises(WiringError, match="no bit line blb15"):
        bit_line_wiring(totals)


def test_unknown_node_is_refused():
    fits = read_fits("fits/sky130.json", "sky130")
    with pytest.raises(ValueError, match="nowhere"):
        Model("sky130", fits, fits["capacitance"], wiring={"nowhere": 1e-15})


def test_extracted_wire_replaces_the_estimate_on_enh_and_adds_elsewhere():
    """Hand check of two loads: ENH takes the extracted 100 fF in place of 16 words of 2 um of word-line
    wire (13.4 fF), and the word line adds the decoder's own 3.77 fF to the row's 19.95 fF."""
    fits = read_fits("fits/sky130.json", "sky130")
    size = flat_size(load("sizing/sky130.json", "sky130"))
    cases = corner_cases(fits, ["tt"])
    wiring = {"buf2": 100.46e-15, "drv": 3.77e-15}
    plain = Model("sky130", fits, fits["capacitance"], cases=cases).loads(size)
    wired = Model("sky130", fits, fits["capacitance"], cases=cases, wiring=wiring).loads(size)
    estimate = SLICES_PER_LINE["enh"] * BUS_WIRE_UM_PER_WORD * 19.95 / WORD_LINE_UM * 1e-15
    assert estimate == pytest.approx(13.39e-15, abs=0.01e-15)
    assert wired["buf2"] - plain["buf2"] == pytest.approx(100.46e-15 - estimate, abs=1e-19)
    assert wired["drv"] - plain["drv"] == pytest.approx(3.77e-15, abs=1e-19)
    assert wired["nand"] == pytest.approx(plain["nand"])
