import argparse
import re
from collections import defaultdict

NODES = [("XNA", "XPA"), ("XNB", "XPB"), ("LNA", "LPA"), ("LNB", "LPB")]
MIRROR = {"XNA": "XPA", "LNA": "LPA", "CNA": "CPA", "XNB": "XPB", "LNB": "LPB", "CNB": "CPB",
          "DN": "DP", "DNS": "DPS"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

parser = argparse.ArgumentParser(description="wire capacitance of the latch and drain nodes")
parser.add_argument("netlist")
parser.add_argument("comparator", type=int)
parser.add_argument("--least", type=float, default=0.1, help="smallest coupling listed, fF")
args = parser.parse_args()
k = args.comparator
prefix = f"xcmp{k}_"

# Unit-local name of a net: the comparator's own nets lose their prefix, its ports their number
def local(net):
    lower = net.lower()
    if lower.startswith(prefix):
        return net[len(prefix):].upper()
    match = re.fullmatch(r"(CKA|CKB|DP|DN|VALID)(\d+)", net, re.IGNORECASE)
    if match and int(match.group(2)) == k:
        return match.group(1).upper()
    return net

# Comparators 1 to 7 are flipped: their DP port carries DN and the reverse
def image(net):
    return MIRROR.get(net, net)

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

print(f"| node | wire, fF | node | wire, fF |")
print("|---|---|---|---|")
for n, p in NODES:
    print(f"| {n} | {total[n]:.2f} | {p} | {total[p]:.2f} |")
print()
print("| coupling | N side, fF | P side, fF | difference |")
print("|---|---|---|---|")
rows = []
for n, p in NODES:
    others = {b for (a, b) in coupling if a == n} | {image(b) for (a, b) in coupling if a == p}
    for other in sorted(others):
        if other in (n, p):
            continue
        cn, cp = coupling.get((n, other), 0.0), coupling.get((p, image(other)), 0.0)
        if max(cn, cp) >= args.least:
            rows.append((max(cn, cp), f"| {other} to {n}, {image(other)} to {p} | {cn:.3f} | {cp:.3f} | "
                         f"{100 * (cn - cp) / max(cn, cp):+.1f}% |"))
    cnp = coupling.get((n, p), 0.0)
    if cnp >= args.least:
        rows.append((cnp, f"| {n} to {p} | {cnp:.3f} | {cnp:.3f} | 0% |"))
for _, row in sorted(rows, key=lambda item: -item[0]):
    print(row)
