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
parser.add_argument("--held", action="store_true",
                    help="only couplings from a fire line or the other channel, which must match within 5%%")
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

def image(net):
    return MIRROR.get(net, net)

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
        if args.held and not held(other, n):
            continue
        if max(cn, cp) >= args.least:
            rows.append((max(cn, cp), f"| {other} to {n}, {image(other)} to {p} | {cn:.3f} | {cp:.3f} | "
                         f"{100 * (cn - cp) / max(cn, cp):+.1f}% |"))
    cnp = coupling.get((n, p), 0.0)
    if cnp >= args.least and not args.held:
        rows.append((cnp, f"| {n} to {p} | {cnp:.3f} | {cnp:.3f} | 0% |"))
for _, row in sorted(rows, key=lambda item: -item[0]):
    print(row)
