"""Checks of ready_mode: the mode sample of forswap_ready taken as the array goes idle at the edge."""
import argparse
import os
import sys

import numpy as np

from forswap.measure import MeasureError, crossings, read_table

ROWS = range(1, 16)
CASES = 23            # two ends, eleven bisection steps and ten cases below the bisection
SAMPLE = 2.2e-9       # BUSY and MODEOPEN are read up to this long after edge 1
RACE = 10e-12         # a search and a flash whose BUSY fell this close, counted from BFLI closing, bracket the pair
BANK_READ = 0.3e-9    # bank mode read this long after GOA falls
RUNT = 0.2            # a fire line past this fraction of VDD has begun to fire its comparator


def columns(prefix=""):
    names = ["ck", "xrdy.busy", "xrdy.modeopen", "bfl", "xrdy.goa", "ma", "xrdy.search_n", "xrdy.flash_n", "dp8", "dn8"] + \
        [f"cka{k}" for k in ROWS]
    return ["time"] + [prefix + name for name in names]


def first(times, after, before=np.inf):
    times = times[(times > after) & (times < before)]
    return float(times[0]) if len(times) else None


def judge(table, vdd, edge=None, prefix=""):
    """The channel A conversion of one case, that of the second CK edge unless an edge is given: when
    BUSY fell, the mode the array fired with and ended in, and what went wrong. Columns are named
    as in ready_mode, after the prefix of the converter instance."""
    half = vdd / 2
    t = table["time"]
    table = {name[len(prefix):]: values for name, values in table.items() if name.startswith(prefix)}
    if edge is None:
        rises = crossings(t, table["ck"], half, True)
        if len(rises) < 2:
            raise MeasureError("fewer than two clock edges")
        edge = float(rises[1])
    case = {"faults": []}
    decided = first(crossings(t, table["xrdy.busy"], half, False), edge - 0.3e-9, edge + SAMPLE)
    case["resolve_ns"] = None if decided is None else (decided - edge) * 1e9
    hold = first(crossings(t, table["xrdy.modeopen"], half, False), edge - 0.3e-9, edge + SAMPLE)
    case["margin_ps"] = None if decided is None or hold is None else (decided - hold) * 1e12
    go = first(crossings(t, table["xrdy.goa"], half, True), edge)
    if go is None:
        case["faults"].append("GOA does not rise after edge 1")
        return case
    case["go_ns"] = (go - edge) * 1e9
    stop = first(crossings(t, table["xrdy.goa"], half, False), go)
    if stop is None:
        case["faults"].append("GOA does not fall")
        return case
    case["flash"] = bool(np.interp(stop - 10e-12, t, table["bfl"]) > half)

    # firings: comparator 8 fires on GO, the others on their parent's decision or a flash
    fired = [first(crossings(t, table[f"cka{k}"], half, True), go - 50e-12, stop) for k in ROWS if k != 8]
    fired = [f for f in fired if f is not None]
    if not fired:
        case["faults"].append("no comparator after 8 fires")
        return case
    start = min(fired)
    case["fired_ns"] = (start - edge) * 1e9
    moved = [first(crossings(t, table["bfl"], half, rising), start, stop) for rising in (True, False)]
    moved = [m for m in moved if m is not None]
    if moved:
        case["faults"].append(f"BFL changes {(min(moved) - start) * 1e9:.3f} ns after the first enabled firing")
    if not case["flash"]:
        eight = [first(crossings(t, table[name], half, True), go) for name in ("dp8", "dn8")]
        eight = min([e for e in eight if e is not None], default=stop)
        early = [k for k in ROWS if k != 8 and
                 first(crossings(t, table[f"cka{k}"], RUNT * vdd, True), go - 50e-12, eight) is not None]
        if early:
            case["faults"].append(f"a search drives fire lines {early} before comparator 8 decides")

    # bank and done lines
    if bool(np.interp(stop + BANK_READ, t, table["ma"]) > half) != case["flash"]:
        case["faults"].append("bank A holds a mode other than the one the conversion ended in")
    ends = [first(crossings(t, table[name], half, False), go, stop) for name in ("xrdy.search_n", "xrdy.flash_n")]
    if all(e is not None for e in ends):
        case["faults"].append("both SEARCH_N and FLASH_N fall")
    return case


def describe(n, case):
    if case["resolve_ns"] is None:
        fell = "BUSY did not fall near edge 1"
    else:
        fell = f"BUSY fell {case['resolve_ns']:.3f} ns after edge 1"
    if case.get("margin_ps") is not None:
        fell += f" ({case['margin_ps']:+.1f} ps from BFLI closing)"
    mode = {True: "flash", False: "search"}.get(case.get("flash"), "none")
    faults = "; ".join(case["faults"]) or "ok"
    return f"case {n}: {fell}, ended as a {mode}: {faults}"


def bracket(cases):
    """The closest pair of a search and a flash by the time from BFLI closing to BUSY falling, in ps."""
    searches = [c["margin_ps"] for c in cases if c.get("margin_ps") is not None and c.get("flash") is False]
    flashes = [c["margin_ps"] for c in cases if c.get("margin_ps") is not None and c.get("flash") is True]
    if not searches or not flashes:
        return None
    return min(abs(f - s) for f in flashes for s in searches)


def reached(cases, what="cases"):
    """The closest bracket in ps. Some search and some flash must have BUSY falling within RACE of each
    other, counted from BFLI closing, or the cases missed the race."""
    closest = bracket(cases)
    if closest is None or closest > RACE * 1e12:
        raise MeasureError(f"no search and flash have BUSY falling within {RACE * 1e12:.0f} ps of each other "
                           f"as BFLI closes, so the {what} miss the race")
    return closest


def check(cases):
    """Failed cases, the closest bracket of the mode latch's decision, and the latest fall of BUSY."""
    if len(cases) != CASES:
        raise MeasureError(f"{len(cases)} cases, {CASES} expected")
    if cases[0].get("flash") is not False or cases[1].get("flash") is not True:
        raise MeasureError("the ends of the bisection do not give one search and one flash")
    closest = reached(cases)
    late = [c["resolve_ns"] for c in cases if c["resolve_ns"] is not None]
    return sum(1 for c in cases if c["faults"]), closest, max(late)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        cases = []
        while os.path.exists(os.path.join(args.folder, f"case{len(cases)}.txt")):
            table = read_table(os.path.join(args.folder, f"case{len(cases)}.txt"), columns())
            cases.append(judge(table, args.vdd))
        for n, case in enumerate(cases):
            print(describe(n, case))
        changes, closest, latest = check(cases)
        print(f"cases = {len(cases)}")
        print(f"bracket_ps = {closest:.2f}")
        print(f"latest_decision_ns = {latest:.4f}")
        print(f"mode_changes = {changes}")
    except MeasureError as err:
        print(f"mode: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
