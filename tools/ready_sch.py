#!/usr/bin/env python3
"""Writes xschem/forswap_ready.sch and xschem/forswap_bank.sch from the cell lists below.

Both blocks are sg13g2 cells joined by name, so each schematic is placed on a
grid by this script and labelled pin by pin. Edit the cell lists here, then
run `make ready-sch` and commit the script and both schematics.

The decision banks are a cell of their own because ngspice mishandles a
subcircuit of more than 100 ports once any .param is defined (its nets come
out unconnected), and the ready logic with both banks had 117.
"""
import sys

PINS = {  # symbol pin offsets of the kit's sg13g2_stdcells symbols
    "or2_1": {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)},
    "and2_1": {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)},
    "and2_2": {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)},
    "a21o_2": {"A1": (-80, -40), "A2": (-80, 0), "B1": (-80, 40), "X": (80, 0)},
    "buf_8": {"A": (-40, 0), "X": (40, 0)},
    "xor2_1": {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)},
    "nor2_1": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "or3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "X": (60, 0)},
    "and3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "X": (60, 0)},
    "nor3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0)},
    "nor4_1": {"A": (-60, -60), "B": (-60, -20), "C": (-60, 20), "D": (-60, 60), "Y": (60, 0)},
    "dlygate4sd1_1": {"A": (-40, 0), "X": (40, 0)},
    "or4_1": {"A": (-60, -60), "B": (-60, -20), "C": (-60, 20), "D": (-60, 60), "X": (60, 0)},
    "and4_1": {"A": (-60, -60), "B": (-60, -20), "C": (-60, 20), "D": (-60, 60), "X": (60, 0)},
    "inv_1": {"A": (-40, 0), "Y": (40, 0)},
    "inv_4": {"A": (-40, 0), "Y": (40, 0)},
    "buf_1": {"A": (-40, 0), "X": (40, 0)},
    "buf_2": {"A": (-40, 0), "X": (40, 0)},
    "buf_4": {"A": (-40, 0), "X": (40, 0)},
    "dlygate4sd2_1": {"A": (-40, 0), "X": (40, 0)},
    "dlygate4sd3_1": {"A": (-40, 0), "X": (40, 0)},
    "mux2_1": {"A0": (-40, -20), "A1": (-40, 20), "S": (-40, 60), "X": (40, 0)},
    "dlhrq_1": {"GATE": (-90, -20), "D": (-90, 0), "RESET_B": (-90, 20), "Q": (90, -20)},
    "dllrq_1": {"GATE_N": (-90, -20), "D": (-90, 0), "RESET_B": (-90, 20), "Q": (90, -20)},
    "dfrbp_1": {"CLK": (-90, -20), "D": (-90, 0), "RESET_B": (-90, 20), "Q": (90, -20), "Q_N": (90, 0)},
}

# search tree: comparator -> (child fired on a low decision, child fired on a high one)
TREE = {8: (4, 12), 4: (2, 6), 12: (10, 14), 2: (1, 3), 6: (5, 7), 10: (9, 11), 14: (13, 15)}
PARENT = {child: (parent, side) for parent, kids in TREE.items() for side, child in zip("NP", kids)}
LEAVES = [1, 3, 5, 7, 9, 11, 13, 15]
ROWS = list(range(1, 16))

READY_PORTS = (["START", "KILL", "SELA", "EN"] + [f"DP{k}" for k in ROWS] + [f"DN{k}" for k in ROWS]
               + [f"CK{k}" for k in ROWS] + ["SA", "SB"] + [f"V{k}" for k in ROWS]
               + ["GOA", "GOB", "BFL", "ENB", "DONE", "BUSY", "VDD", "VSS"])
READY_OUTPUTS = set([f"CK{k}" for k in ROWS] + [f"V{k}" for k in ROWS]
                    + ["SA", "SB", "GOA", "GOB", "BFL", "ENB", "DONE", "BUSY"])
BANK_PORTS = (["GATE", "RESET_B", "BF"] + [f"DP{k}" for k in ROWS] + [f"V{k}" for k in ROWS]
              + [f"D{k}" for k in ROWS] + [f"R{k}" for k in ROWS] + ["M", "VDD", "VSS"])
BANK_OUTPUTS = set([f"D{k}" for k in ROWS] + [f"R{k}" for k in ROWS] + ["M"])
SUPPLIES = {"VDD", "VSS"}


def bank_cells():
    """One decision bank: transparent while its channel converts, held until its next GO."""
    c = []
    for k in ROWS:
        c.append((f"xd{k}", "dlhrq_1", {"GATE": "GATE", "D": f"DP{k}", "RESET_B": "RESET_B", "Q": f"D{k}"},
                  "decision" if k == 1 else None))
        c.append((f"xr{k}", "dlhrq_1", {"GATE": "GATE", "D": f"V{k}", "RESET_B": "RESET_B", "Q": f"R{k}"},
                  "resolved" if k == 1 else None))
    c.append(("xm", "dlhrq_1", {"GATE": "GATE", "D": "BF", "RESET_B": "RESET_B", "Q": "M"},
              "mode of the conversion, read by the controller"))
    return c


def ready_cells():
    """(name, cell, {pin: net}, note) for every instance."""
    c = []

    # START ARMING
    c.append(("xbf", "dfrbp_1", {"CLK": "START", "D": "BUSY", "RESET_B": "ENB", "Q": "BFQ", "Q_N": "BFQ_N"},
              "mode of the coming conversion: flash if the array is busy at the START edge"))
    c.append(("xreq", "dfrbp_1", {"CLK": "START", "D": "REQ_N", "RESET_B": "ENB", "Q": "REQ", "Q_N": "REQ_N"},
              "toggles once a START; with the XOR, AND and GO latch it delays GO by about 0.35 ns, so BF and SELA settle first"))
    c.append(("xack", "dfrbp_1", {"CLK": "GO", "D": "ACK_N", "RESET_B": "ENB", "Q": "ACK", "Q_N": "ACK_N"},
              "toggles once a GO, so exactly one GO a START"))
    c.append(("xpend", "xor2_1", {"A": "REQ", "B": "ACK", "X": "PEND"}, None))
    c.append(("xenb", "buf_4", {"A": "EN", "X": "ENB"}, "resets both banks, 63 latches"))
    c.append(("xenn", "inv_1", {"A": "EN", "Y": "EN_N"}, None))

    # IDLE DETECTION
    c.append(("xq0", "nor4_1", {"A": "V1", "B": "V2", "C": "V3", "D": "V4", "Y": "QUIET0"}, None))
    c.append(("xq1", "nor4_1", {"A": "V5", "B": "V6", "C": "V7", "D": "V8", "Y": "QUIET1"}, None))
    c.append(("xq2", "nor4_1", {"A": "V9", "B": "V10", "C": "V11", "D": "V12", "Y": "QUIET2"}, None))
    c.append(("xq3", "nor4_1", {"A": "V13", "B": "V14", "C": "V15", "D": "GO", "Y": "QUIET3"}, None))
    c.append(("xidle", "and4_1", {"A": "QUIET0", "B": "QUIET1", "C": "QUIET2", "D": "QUIET3", "X": "IDLE"}, None))
    c.append(("xidd", "dlygate4sd1_1", {"A": "IDLE", "X": "IDLE_DLY"},
              "0.12 ns: the comparators finish their reset before the next GO"))
    c.append(("xidq", "and2_1", {"A": "IDLE", "B": "IDLE_DLY", "X": "IDLE_OK"}, "rises late, falls at once"))
    c.append(("xbusy", "inv_1", {"A": "IDLE_OK", "Y": "BUSY"}, None))
    c.append(("xl0", "or4_1", {"A": "V1", "B": "V3", "C": "V5", "D": "V7", "X": "LEAF0"}, None))
    c.append(("xl1", "or4_1", {"A": "V9", "B": "V11", "C": "V13", "D": "V15", "X": "LEAF1"}, None))
    c.append(("xleaf", "or2_1", {"A": "LEAF0", "B": "LEAF1", "X": "LEAF"}, None))

    # DONE
    c.append(("xall0", "and4_1", {"A": "V1", "B": "V2", "C": "V3", "D": "V4", "X": "ALL0"}, None))
    c.append(("xall1", "and4_1", {"A": "V5", "B": "V6", "C": "V7", "D": "V8", "X": "ALL1"}, None))
    c.append(("xall2", "and4_1", {"A": "V9", "B": "V10", "C": "V11", "D": "V12", "X": "ALL2"}, None))
    c.append(("xall3", "and3_1", {"A": "V13", "B": "V14", "C": "V15", "X": "ALL3"}, None))
    c.append(("xall", "and4_1", {"A": "ALL0", "B": "ALL1", "C": "ALL2", "D": "ALL3", "X": "ALL"}, None))
    c.append(("xdone", "mux2_1", {"A0": "LEAF", "A1": "ALL", "S": "BFL", "X": "DONE"},
              "a search ends on any leaf, a flash on all fifteen"))

    # KILL
    c.append(("xkd", "dlygate4sd2_1", {"A": "KILL", "X": "KILLD"}, None))
    c.append(("xkdn", "inv_1", {"A": "KILLD", "Y": "KILLD_N"}, None))
    c.append(("xkp", "and2_1", {"A": "KILL", "B": "KILLD_N", "X": "KILLP"}, "0.17 ns pulse on the KILL edge"))
    c.append(("xmis", "xor2_1", {"A": "SELL", "B": "SELA", "X": "OTHER"},
              "the running conversion is the previous one"))
    c.append(("xkm", "and2_1", {"A": "KILLP", "B": "OTHER", "X": "KILLM"}, None))

    # GO LATCH
    c.append(("xset", "and2_1", {"A": "PEND", "B": "IDLE_OK", "X": "GOSET"}, None))
    c.append(("xclr", "or3_1", {"A": "DONE", "B": "KILLM", "C": "EN_N", "X": "GOCLR"}, None))
    c.append(("xgo", "nor2_1", {"A": "GOCLR", "B": "GO_N", "Y": "GOL"}, None))
    c.append(("xgon", "nor2_1", {"A": "GOSET", "B": "GOL", "Y": "GO_N"}, None))
    c.append(("xgob8", "buf_8", {"A": "GOL", "X": "GO"}, "GO reaches about twenty gates; the latch itself sees one buffer"))
    c.append(("xbfl", "dllrq_1", {"GATE_N": "GO", "D": "BFQ", "RESET_B": "ENB", "Q": "BFL"},
              "BF held while the conversion runs"))
    c.append(("xsel", "dllrq_1", {"GATE_N": "GO", "D": "SELA", "RESET_B": "ENB", "Q": "SELL"},
              "SELA held while the conversion runs"))

    # FIRING
    c.append(("xgobf", "and2_2", {"A": "GO", "B": "BFL", "X": "GOBF"}, "fourteen fire gates"))
    c.append(("xck8", "buf_8", {"A": "GO", "X": "CK8"}, "the root fires on GO in both modes"))
    for k in ROWS:
        if k == 8:
            continue
        parent, side = PARENT[k]
        note = "GO in every term, so the whole tree resets at once when GO falls" if k == 4 else None
        c.append((f"xck{k}", "a21o_2", {"A1": "GO", "A2": f"D{side}{parent}", "B1": "GOBF", "X": f"CK{k}"}, note))
    c.append(("xsa", "buf_4", {"A": "SELL", "X": "SA"}, "fifteen select gates"))
    c.append(("xsb", "inv_4", {"A": "SELL", "Y": "SB"}, None))

    # DECISION BANKS
    for k in ROWS:
        c.append((f"xv{k}", "or2_1", {"A": f"DP{k}", "B": f"DN{k}", "X": f"V{k}"}, None))
    c.append(("xgoa", "and2_1", {"A": "GO", "B": "SELL", "X": "GOA"}, "bank A open while A converts"))
    c.append(("xgob", "nor2_1", {"A": "GO_N", "B": "SELL", "Y": "GOB"}, None))
    return c


def write(path, ports, outputs, cell_list):
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Generated by tools/ready_sch.py: edit the cell list there, not this file} 0 -200 0 0 0.4 0.4 {}"]
    for i, port in enumerate(ports):
        sym = "iopin" if port in SUPPLIES else ("opin" if port in outputs else "ipin")
        out.append(f"C {{{sym}.sym}} {-400 if sym != 'opin' else -200} {i * 20} 0 0 {{name=p{i} lab={port}}}")
    label = 0
    for n, (name, cell, pins, note) in enumerate(cell_list):
        x, y = 400 + (n % 8) * 400, (n // 8) * 200
        out.append(f"C {{sg13g2_stdcells/sg13g2_{cell}.sym}} {x} {y} 0 0 "
                   f"{{name={name} VDD=VDD VSS=VSS prefix=sg13g2_ }}")
        for pin, net in pins.items():
            dx, dy = PINS[cell][pin]
            label += 1
            flip = 1 if dx > 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        if note:
            out.append(f"T {{{note}}} {x - 60} {y + 70} 0 0 0.15 0.15 {{}}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def main(folder):
    write(f"{folder}/forswap_ready.sch", READY_PORTS, READY_OUTPUTS, ready_cells())
    write(f"{folder}/forswap_bank.sch", BANK_PORTS, BANK_OUTPUTS, bank_cells())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem")
