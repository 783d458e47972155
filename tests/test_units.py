import pytest

from forswap import units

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
