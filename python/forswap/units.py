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


def offset_bench(root, folder, header, netlist):
    """cmp_offset on comparators 1, 8 and 15 of both channels, the other twelve units left out."""
    cells = write_carved(netlist, folder, OFFSET_UNITS, "units.spice")
    deck = os.path.join(folder, "run.sp")
    lines = [f"Forswap comparator offset, array cut down to units {', '.join(map(str, OFFSET_UNITS))}",
             f'.include "{header}"', f'.include "{cells}"'] + deck_body(os.path.join(root, "benches", "cmp_offset.sp"))
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    text = run_deck(deck, folder, os.path.join(folder, "run.log"))
    found = figures(text)
    if "offset search failed" in text or not found:
        raise UnitsError("the offset search gave no figures; see run.log")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches on comparator units cut out of the extracted array")
    parser.add_argument("bench", choices=["offset"])
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise UnitsError(f"{', '.join(missing)} not set")
        folder, header, netlist = (os.environ[name] for name in names)
        for name, value in offset_bench(os.getcwd(), folder, header, netlist):
            print(f"{name} = {value}")
    except (UnitsError, OSError) as err:
        print(f"units: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
