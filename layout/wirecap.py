import argparse
import re
from collections import defaultdict

NODES = [("XNA", "XPA"), ("XNB", "XPB"), ("LNA", "LPA"), ("LNB", "LPB")]
MIRROR = {"XNA": "XPA", "LNA": "LPA", "CNA": "CPA", "XNB": "XPB", "LNB": "LPB", "CNB": "CPB",
          "DN": "DP", "DNS": "DPS"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

parser = argparse.ArgumentParser(description="wire capacitance of one comparator's latch and drain nodes")
parser.add_argument("netlist", help="the extracted forswap_array")
parser.add_argument("comparator", type=int)
parser.add_argument("--least", type=float, default=0.1, help="smallest coupling listed, fF")
parser.add_argument("--held", action="store_true",
                    help="only couplings from a fire line or the other channel, which must match within 5%%")
args = parser.parse_args()
k = args.comparator
prefix = f"xcmp{k}_"

# The array's nets on this comparator's ports. Comparators 1 to 7 are flipped, so their
# inputs, taps and outputs are swapped.
ports = {f"CKA{k}": "CKA", f"CKB{k}": "CKB", f"VALID{k}": "VALID"}
if k >= 8:
    ports.update({"HAP": "HAP", "HAN": "HAN", "HBP": "HBP", "HBN": "HBN", f"DP{k}": "DP", f"DN{k}": "DN"})
    taps = {f"T{k}": "RP", f"T{16 - k}": "RN"}
else:
    ports.update({"HAN": "HAP", "HAP": "HAN", "HBN": "HBP", "HBP": "HBN", f"DN{k}": "DP", f"DP{k}": "DN"})
    taps = {f"T{16 - k}": "RP", f"T{k}": "RN"}
if k != 8:
    ports.update(taps)


def local(net):
    if net.lower().startswith(prefix):
        return net[len(prefix):].upper()
    return ports.get(net.upper(), net)


# The image of a net across the unit's centre line, seen from a node of the given channel.
# The input gates are imaged device by device (MA1 on HAP faces MA2 on RP).
def image(net, channel):
    gates = {f"H{channel}P": "RP", "RP": f"H{channel}P", "RN": f"H{channel}N", f"H{channel}N": "RN"}
    return gates.get(net, MIRROR.get(net, net))


# A fire line of any unit, or a net of the other channel than the node's
def held(other, node):
    if re.fullmatch(r"CK[AB]\d*", other):
        return True
    if re.fullmatch(r"(XN|XP|LN|LP|CN|CP)[AB]", other):
        return other[-1] != node[-1]
    if re.fullmatch(r"T[AB][12]|H[AB][PN]", other):
        return other[1] != node[-1]
    return False


coupling = defaultdict(float)
total = defaultdict(float)
for line in open(args.netlist):
    fields = line.split()
    if not fields or not fields[0].upper().startswith("C"):
        continue
    a, b, value = local(fields[1]), local(fields[2]), float(fields[3]) * 1e15
    total[a] += value
    total[b] += value
    coupling[(a, b)] += value
    coupling[(b, a)] += value

if not args.held:
    print("| node | wire, fF | node | wire, fF |")
    print("|---|---|---|---|")
    for n, p in NODES:
        print(f"| {n} | {total[n]:.2f} | {p} | {total[p]:.2f} |")
    print()
print("| coupling | N side, fF | P side, fF | difference |")
print("|---|---|---|---|")
rows = []
seen = set()
for n, p in NODES:
    channel = n[-1]
    others = {b for (a, b) in coupling if a == n} | {image(b, channel) for (a, b) in coupling if a == p}
    for other in sorted(others):
        if other in (n, p) or frozenset((n, other)) in seen:
            continue
        seen.update({frozenset((n, other)), frozenset((p, image(other, channel)))})
        if args.held and not held(other, n):
            continue
        cn, cp = coupling.get((n, other), 0.0), coupling.get((p, image(other, channel)), 0.0)
        if max(cn, cp) >= args.least:
            rows.append((max(cn, cp), f"| {other} to {n}, {image(other, channel)} to {p} | {cn:.2f} | {cp:.2f} | "
                         f"{100 * (cn - cp) / max(cn, cp):+.1f}% |"))
    if not args.held and coupling.get((n, p), 0.0) >= args.least:
        rows.append((coupling[(n, p)], f"| {n} to {p} | {coupling[(n, p)]:.2f} | | |"))
for _, row in sorted(rows, key=lambda item: -item[0]):
    print(row)
