"""Comparator units cut out of the extracted array, for block benches that fire only a few of them."""
import argparse
import os
import re
import subprocess
import sys

from forswap import meta

UNIT_NET = re.compile(r"xcmp(\d+)_")
UNIT_PORT = re.compile(r"(CKA|CKB|DP|DN|(?i:valid))(\d+)$")     # VALIDk is internal and comes out of the extraction in lower case
GROUND = "VSS"
OPEN_PORT = "1e9"       # a left-out unit's ports keep a DC path, so the deck's loads on them stay solvable
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")
OFFSET_UNITS = (1, 8, 15)
COMPARATORS = range(1, 16)
CHANNELS = ("A", "B")
CENTRE = 8
TDEC_FIGURES = ("tdec_pos_ns", "tdec_neg_ns", "trip_mv", "complete")
TRIP_RANGE_MV = 31      # the deck searches +-32 mV; a trip at its edge means the search ran off


class UnitsError(Exception):
    pass


def unit_of(net):
    """The comparator a net belongs to, or None for the ladder, the held inputs, the supplies and
    the floating metal that every unit shares."""
    found = UNIT_NET.match(net) or UNIT_PORT.match(net)
    return int(found.group(found.lastindex)) if found else None


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nets(words):
    """Nets of one element line: a capacitor's or resistor's two, a subcircuit's all but its name."""
    kind = words[0][0].upper()
    if kind in "CR":
        return words[1:3]
    if kind == "X":
        nodes = [word for word in words[1:] if "=" not in word]
        return nodes[:-1]
    raise UnitsError(f"element {words[0]} is of no kind that the extraction writes")


def carve(text, kept, cell="forswap_array"):
    """The netlist with the cell cut down to the comparator units kept. Devices of other units are
    left out. A capacitor from a kept net to a left-out one goes to ground instead, since a unit
    that never fires sits in reset, held to a rail. The ports of left-out units get a resistor to
    ground. A device with every terminal on one net (a shorted dummy) carries nothing and goes too."""
    kept = set(kept)
    lines = logical_lines(text)
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if start is None:
        raise UnitsError(f"no subcircuit {cell} in the netlist")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise UnitsError(f"subcircuit {cell} has no .ends")
    ports = lines[start].split()[2:]
    units = {unit_of(port) for port in ports} - {None}
    if not kept <= units:
        raise UnitsError(f"units {sorted(kept - units)} are not in {cell}")

    body, dropped, grounded, shorted = [], 0, 0, 0
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        nets = element_nets(words)
        if words[0][0].upper() == "X" and len(set(nets)) == 1:
            shorted += 1
            continue
        owners = {unit_of(net) for net in nets} - {None}
        if words[0][0].upper() == "X" and len(owners) > 1:
            raise UnitsError(f"device {words[0]} joins units {sorted(owners)}")
        if owners <= kept:
            body.append(line)
            continue
        if words[0][0].upper() != "C":
            dropped += 1
            continue
        inside = [net for net in nets if unit_of(net) is None or unit_of(net) in kept]
        if len(inside) == 1 and inside[0] != GROUND:
            body.append(f"{words[0]} {inside[0]} {GROUND} {' '.join(words[3:])}")
            grounded += 1
        else:
            dropped += 1
    body += [f"Ropen_{port} {port} {GROUND} {OPEN_PORT}" for port in ports
             if unit_of(port) is not None and unit_of(port) not in kept]
    note = (f"* {cell} cut down to units {', '.join(str(k) for k in sorted(kept))}: "
            f"{dropped} elements left out, {grounded} capacitors grounded, {shorted} shorted dummies left out")
    return "\n".join(lines[:start] + [note, lines[start]] + body + lines[end:]), dropped, grounded


def write_carved(netlist, folder, kept, name):
    with open(netlist) as f:
        text, _, _ = carve(f.read(), kept)
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def deck_body(path):
    """A bench deck without its title line, as the sign-off's deck runs use it."""
    with open(path) as f:
        lines = f.read().split("\n")
    return lines[1:]


def run_deck(deck, folder, log):
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT, text=True)
    with open(log) as f:
        text = f.read()
    wrong = [line for line in text.split("\n") if meta.ERRORS.search(line)]
    if done.returncode != 0 or wrong:
        raise UnitsError(f"ngspice failed ({wrong[0].strip() if wrong else f'exit {done.returncode}'}); see {log}")
    return text


def figures(text):
    return [(m.group(1), m.group(2)) for m in map(FIGURE.match, text.split("\n")) if m]


def offset_deck(header, cells, kit, body):
    """cmp_offset on the cut array, with the kit's cells for its fire lines and decision loads."""
    lines = [f"Forswap comparator offset, array cut down to units {', '.join(map(str, OFFSET_UNITS))}",
             f'.include "{header}"', f'.include "{cells}"', f'.include "{kit}"']
    return "\n".join(lines + body) + "\n"


def kit_cells(folder, netlist):
    """The kit's standard-cell SPICE, for the firing gates and loads that the decks place."""
    try:
        return meta.kit_file(folder, netlist)
    except meta.MetaError as err:
        raise UnitsError(str(err))


def offset_bench(root, folder, header, netlist):
    """cmp_offset on comparators 1, 8 and 15 of both channels, the other twelve units left out."""
    kit = kit_cells(folder, netlist)
    cells = write_carved(netlist, folder, OFFSET_UNITS, "units.spice")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as f:
        f.write(offset_deck(header, cells, kit, deck_body(os.path.join(root, "benches", "cmp_offset.sp"))))
    text = run_deck(deck, folder, os.path.join(folder, "run.log"))
    found = figures(text)
    if "offset search failed" in text or not found:
        raise UnitsError("the offset search gave no figures; see run.log")
    return found


def array_instance(unit, channel):
    """forswap_array with one unit's fire line on CK and its outputs on DP and DN. The firing
    channel's held inputs are HSP and HSN, the idle channel's HOP and HON."""
    fire = {name: ["0"] * 15 for name in CHANNELS}
    fire[channel][unit - 1] = "CK"
    held = "HSP HSN HOP HON" if channel == "A" else "HOP HON HSP HSN"
    dp = " ".join("DP" if k == unit else f"DP{k}" for k in COMPARATORS)
    dn = " ".join("DN" if k == unit else f"DN{k}" for k in COMPARATORS)
    return [f"Xarray {' '.join(fire['A'])}", f"+ {' '.join(fire['B'])}", f"+ {held} VREFP VREFN EN",
            f"+ {dp}", f"+ {dn}", "+ VDD VSS forswap_array"]


def tdec_deck(header, cells, kit, body, unit, channel):
    """cmp_tdec_unit on one comparator and channel, fired through the gate that forswap_ready gives it."""
    if unit == CENTRE:
        gate = "Xgate GATE FIRE_N VDD VSS sg13g2_inv_1"
    else:
        gate = "Xgate GATE FIRE_N VSS VDD VSS sg13g2_nor2_2"
    # The idle channel holds full scale of the sign opposite to the threshold.
    other = "-(vrefp - vrefn)" if unit >= CENTRE else "vrefp - vrefn"
    lines = [f"Forswap comparator {unit} decision time, channel {channel}",
             f'.include "{header}"', f'.include "{cells}"', f'.include "{kit}"', "",
             "* COMPARATOR",
             f".param other={{{other}}}",
             f"Vthreshold threshold 0 {{{unit - CENTRE}*(vrefp - vrefn)/8}}",
             gate] + array_instance(unit, channel)
    return "\n".join(lines + body) + "\n"


def case_figures(text):
    """The decision time of one case, the slower sign's, from its deck's log."""
    found = dict(figures(text))
    missing = [name for name in TDEC_FIGURES if name not in found]
    if missing:
        raise UnitsError(f"no {', '.join(missing)} in the log")
    values = {name: float(found[name]) for name in TDEC_FIGURES}
    if values["complete"] != 1:
        raise UnitsError("the transient stopped early")
    if abs(values["trip_mv"]) > TRIP_RANGE_MV:
        raise UnitsError(f"trip point {values['trip_mv']:.2f} mV off the threshold, at the edge of the search")
    times = (values["tdec_pos_ns"], values["tdec_neg_ns"])
    if not all(0 < time < 99 for time in times):
        raise UnitsError("a decision at 5 mV did not come")
    return max(times)


def slowest(times):
    """The comparator, channel and time of the slowest case; every case must have its time."""
    if not times:
        raise UnitsError("no decision times")
    expected = {(unit, channel) for unit in COMPARATORS for channel in CHANNELS}
    if set(times) != expected:
        raise UnitsError(f"cases missing: {sorted(expected - set(times))}")
    unit, channel = max(times, key=lambda case: times[case])
    return unit, channel, times[(unit, channel)]


def tdec_bench(root, folder, header, netlist):
    """The decision time at 5 mV of every comparator on both channels, each unit cut out alone."""
    kit = kit_cells(folder, netlist)
    body = deck_body(os.path.join(root, "benches", "cmp_tdec_unit.sp"))
    times = {}
    for unit in COMPARATORS:
        cells = write_carved(netlist, folder, (unit,), f"unit{unit}.spice")
        for channel in CHANNELS:
            name = f"tdec{unit}{channel.lower()}"
            deck = os.path.join(folder, f"{name}.sp")
            with open(deck, "w") as f:
                f.write(tdec_deck(header, cells, kit, body, unit, channel))
            text = run_deck(deck, folder, os.path.join(folder, f"{name}.log"))
            try:
                times[(unit, channel)] = case_figures(text)
            except UnitsError as err:
                raise UnitsError(f"comparator {unit}, channel {channel}: {err}; see {name}.log")
            print(f"comparator {unit} channel {channel}: {times[(unit, channel)]:.4f} ns", flush=True)
    unit, channel, time = slowest(times)
    print(f"slowest: comparator {unit} channel {channel}")
    return [("tdec_ns", f"{time:.4f}")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches on comparator units cut out of the extracted array")
    parser.add_argument("bench", choices=["offset", "tdec"])
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise UnitsError(f"{', '.join(missing)} not set")
        folder, header, netlist = (os.environ[name] for name in names)
        bench = offset_bench if args.bench == "offset" else tdec_bench
        for name, value in bench(os.getcwd(), folder, header, netlist):
            print(f"{name} = {value}")
    except (UnitsError, OSError) as err:
        print(f"units: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
