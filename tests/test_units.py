import os

import pytest

from forswap import units

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLIST = """* extracted
.subckt forswap_array CKA1 CKA2 HAP HAN DP1 DP2 DN1 DN2 VDD VSS
X0 xcmp1_p CKA1 xcmp1_n VSS sg13_lv_nmos w=1u l=0.13u
X1 xcmp2_p CKA2 xcmp2_n VSS sg13_lv_nmos w=1u
+ l=0.13u
X2 xcmp1_q HAP t1 VSS sg13_lv_nmos w=2u l=0.13u
X3 VSS VSS VSS VSS sg13_lv_pmos w=1u l=0.13u
X4 t1 t2 VSS rppd l=3.59u w=2u
Cw0 xcmp1_p xcmp2_p 1e-15
Cw1 xcmp2_n HAP 2e-15
Cw2 xcmp2_n VSS 3e-15
Cw3 DP1 t1 4e-15
Cw4 xcmp2_p DN2 5e-15
Rfloat0 net_1 0 1e15
.ends
.subckt other A B
R1 A B 1k
.ends
"""


def body(text):
    lines = text.split("\n")
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt forswap_array"))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start + 1:end]


def test_unit_of_nets():
    assert units.unit_of("xcmp12_nck") == 12
    assert units.unit_of("CKB7") == 7
    assert units.unit_of("DN15") == 15
    assert units.unit_of("valid5") == 5
    assert units.unit_of("t12") is None
    assert units.unit_of("HAP") is None
    assert units.unit_of("xladder_t0") is None


def test_carve_keeps_unit_and_shared_nets():
    text, dropped, grounded = units.carve(NETLIST, {1})
    kept = body(text)
    names = [line.split()[0] for line in kept if line and not line.startswith("*")]
    assert "X0" in names and "X2" in names and "X4" in names and "Rfloat0" in names and "Cw3" in names
    assert "X1" not in names and "Cw2" not in names and "Cw4" not in names
    # shorted dummy out of every unit
    assert "X3" not in names
    # coupling to a left-out unit goes to ground, on the kept side
    assert "Cw0 xcmp1_p VSS 1e-15" in kept
    assert "Cw1 HAP VSS 2e-15" in kept
    assert {"Ropen_CKA2 CKA2 VSS 1e9", "Ropen_DP2 DP2 VSS 1e9", "Ropen_DN2 DN2 VSS 1e9"} <= set(kept)
    assert not any(line.startswith("Ropen_CKA1") for line in kept)
    assert (dropped, grounded) == (3, 2)
    # the other subcircuits are untouched
    assert ".subckt other A B\nR1 A B 1k\n.ends" in text


def test_carve_of_every_unit_changes_nothing_but_dummies():
    text, dropped, grounded = units.carve(NETLIST, {1, 2})
    assert (dropped, grounded) == (0, 0)
    assert "X1 xcmp2_p CKA2 xcmp2_n VSS sg13_lv_nmos w=1u l=0.13u" in text
    assert "X3 " not in text


def test_carve_refuses_what_it_cannot_place():
    with pytest.raises(units.UnitsError):
        units.carve(NETLIST, {3})
    with pytest.raises(units.UnitsError):
        units.carve(NETLIST.replace("forswap_array", "something_else"), {1})
    with pytest.raises(units.UnitsError):
        units.carve(NETLIST.replace("X2 xcmp1_q HAP", "X2 xcmp1_q xcmp2_q"), {1})
    with pytest.raises(units.UnitsError):
        units.carve(NETLIST.replace("Rfloat0", "Lstray0"), {1})
    with pytest.raises(units.UnitsError):
        units.carve(NETLIST.replace(".ends\n.subckt other", ".subckt other"), {1})


def test_figures_from_a_log():
    log = "Circuit: x\noffset_mv = 12\noffset1_mv = -0.8\nnote = text\nvalue = 1e-3 V\n  tdec_ns=1.25e+0\n"
    assert units.figures(log) == [("offset_mv", "12"), ("offset1_mv", "-0.8"), ("tdec_ns", "1.25e+0")]
    assert units.figures("offset search failed\n") == []


CASE_LOG = """Circuit: Forswap comparator 8 decision time, channel B
tout = 3.136884e-08
tdec_pos_ns = 1.21684
tdec_neg_ns = 1.20921
trip_mv = -3.625
complete = 1
"""


def every_case(time=1.0):
    return {(unit, channel): time for unit in units.COMPARATORS for channel in units.CHANNELS}


def test_case_takes_the_slower_sign():
    assert units.case_figures(CASE_LOG) == pytest.approx(1.21684)
    swapped = CASE_LOG.replace("1.21684", "1.10000").replace("1.20921", "1.21684")
    assert units.case_figures(swapped) == pytest.approx(1.21684)


def test_slowest_case_in_either_order():
    times = every_case()
    times[(8, "B")] = 1.2168
    times[(5, "B")] = 1.1924
    assert units.slowest(times) == (8, "B", 1.2168)
    times[(8, "B")], times[(5, "B")] = 1.1924, 1.2168
    assert units.slowest(times) == (5, "B", 1.2168)
    times = every_case()
    times[(1, "A")] = 0.99
    times[(15, "B")] = 1.01
    assert units.slowest(times) == (15, "B", 1.01)


def test_missing_or_garbled_case_fails():
    with pytest.raises(units.UnitsError):
        units.case_figures(CASE_LOG.replace("tdec_neg_ns = 1.20921\n", ""))
    with pytest.raises(units.UnitsError):
        units.case_figures(CASE_LOG.replace("1.20921", "1.2O921"))
    with pytest.raises(units.UnitsError):
        units.case_figures(CASE_LOG.replace("complete = 1", "complete = 0"))
    with pytest.raises(units.UnitsError):
        units.case_figures(CASE_LOG.replace("1.21684", "99"))
    with pytest.raises(units.UnitsError):
        units.case_figures(CASE_LOG.replace("-3.625", "-31.875"))
    with pytest.raises(units.UnitsError):
        units.case_figures("")
    times = every_case()
    del times[(8, "B")]
    with pytest.raises(units.UnitsError):
        units.slowest(times)
    with pytest.raises(units.UnitsError):
        units.slowest({})


def test_deck_fires_its_own_unit_through_its_own_gate():
    deck = units.tdec_deck("h.spice", "u.spice", "k.spice", ["* BODY"], 8, "B")
    assert "Xgate GATE FIRE_N VDD VSS sg13g2_inv_1" in deck
    assert "Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n+ 0 0 0 0 0 0 0 CK 0 0 0 0 0 0 0\n+ HOP HON HSP HSN" in deck
    assert " DP DP9 " in deck and " DN DN9 " in deck
    deck = units.tdec_deck("h.spice", "u.spice", "k.spice", ["* BODY"], 3, "A")
    assert "Xgate GATE FIRE_N VSS VDD VSS sg13g2_nor2_2" in deck
    assert "Xarray 0 0 CK 0" in deck and "+ HSP HSN HOP HON" in deck
    assert "{-5*(vrefp - vrefn)/8}" in deck and ".param other={vrefp - vrefn}" in deck


def test_offset_deck_includes_the_kit_cells():
    deck = units.offset_deck("h.spice", "u.spice", "k.spice", ["* BODY"])
    lines = deck.split("\n")
    assert lines[0].startswith("Forswap comparator offset")
    assert lines[1:5] == ['.include "h.spice"', '.include "u.spice"', '.include "k.spice"', "* BODY"]


def test_offset_bench_fires_each_line_as_the_product_does():
    with open(os.path.join(ROOT, "benches", "cmp_offset.sp")) as f:
        text = f.read()
    lines = units.logical_lines(text)
    assert not any(".subckt firing" in line for line in lines)
    gates = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("xf") and words[-1].startswith("fire_"):
            gates[words[2]] = words[-1]
    assert gates == {"CKA15": "fire_outer", "CKA1": "fire_outer", "CKA8": "fire_centre",
                     "CKB15": "fire_outer", "CKB1": "fire_outer", "CKB8": "fire_centre"}
    for cell, gate in (("fire_outer", "Xgate GATE FIRE_N VSS VDD VSS sg13g2_nor2_2"),
                       ("fire_centre", "Xgate GATE FIRE_N VDD VSS sg13g2_inv_1")):
        start = lines.index(f".subckt {cell} GO CK VDD VSS")
        body = lines[start + 1:lines.index(f".ends {cell}")]
        assert body == ["Xfire FIRE_N GO VDD VSS sg13g2_inv_8", "Cfire FIRE_N VSS 75f", gate,
                        "Xdrive CK GATE VDD VSS sg13g2_buf_16", "Cwire CK VSS 8f"]
    for unit in units.OFFSET_UNITS:
        for output in (f"DP{unit}", f"DN{unit}"):
            loads = [line.split() for line in lines if line.split()[:1] and line.split()[0][0] in "XC"
                     and output in line.split()[1:-1] and not line.startswith("Xarray")]
            cells = sorted(words[-1] for words in loads)
            wanted = ["8f", "sg13g2_a21oi_1", "sg13g2_a21oi_1", "sg13g2_nor2_2"]
            if unit == units.CENTRE:
                wanted.append("sg13g2_nor2_1")
            assert cells == sorted(wanted), output
