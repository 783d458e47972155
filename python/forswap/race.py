"""Figures of adc_race: the whole converter's mode sample taken as the array goes idle at the edge."""
import argparse
import sys

from forswap import measure, mode
from forswap.measure import MeasureError, crossings, read_table

PREFIX = "xadc."
WAKE = 4              # edges before the first trial
TRIALS = 17
TAIL = 5              # edges after the last trial that bring out its codes
EDGES = WAKE + 2 * TRIALS + TAIL
IDLE_AFTER = 1e-9     # conversion 0 is running this long after its edge


def columns():
    base = ["time", "clk", "vinp_s", "vinn_s", "valid", "flash"] + [f"code{b}" for b in range(4)]
    return base + mode.columns(PREFIX)[1:] + [PREFIX + "xrdy.idle"]


def trials(table, vdd):
    """Each trial's race case: s, the time from the idle of conversion 0 to the CK edge of conversion 1,
    and mode.judge's reading of conversion 1."""
    half = vdd / 2
    t = table["time"]
    edges = crossings(t, table[PREFIX + "ck"], half, True)
    if len(edges) != EDGES:
        raise MeasureError(f"{len(edges)} CK edges, {EDGES} expected")
    idles = crossings(t, table[PREFIX + "xrdy.idle"], half, True)
    cases = []
    for n in range(TRIALS):
        first, race = float(edges[WAKE + 2 * n]), float(edges[WAKE + 2 * n + 1])
        idle = idles[idles > first + IDLE_AFTER]
        if len(idle) == 0 or idle[0] > race + 1e-9:
            raise MeasureError(f"trial {n}: conversion 0 does not go idle near edge 1")
        case = mode.judge(table, vdd, race, PREFIX)
        case["s_ps"] = (race - float(idle[0])) * 1e12
        cases.append(case)
    return cases


def codes(table, vdd):
    """Conversions of every trial edge, and the trial edges that gave no code."""
    edges, _, found = measure.conversions(table, vdd, measure.LATENCY)
    if len(edges) != EDGES:
        raise MeasureError(f"{len(edges)} CLK edges, {EDGES} expected")
    judged = edges[WAKE:WAKE + 2 * TRIALS]
    found = [c for c in found if c.edge >= judged[0] - 1e-13]
    coded = {round(c.edge * 1e13) for c in found}
    lost = sum(1 for e in judged if round(e * 1e13) not in coded)
    return found, lost


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table, columns())
        cases = trials(table, args.vdd)
        for n, case in enumerate(cases):
            print(f"trial {n}: s {case['s_ps']:.2f} ps; " + mode.describe(n, case).split(": ", 1)[1])
        found, lost = codes(table, args.vdd)
        for c in found:
            print(f"edge {c.edge * 1e9:.3f} ns: code {c.code}, ideal {c.ideal}, {'flash' if c.flash else 'search'}")
        closest = mode.reached(cases, "trials")
        late = [c["resolve_ns"] for c in cases if c["resolve_ns"] is not None]
        print(f"trials = {len(cases)}")
        print(f"bracket_ps = {closest:.2f}")
        print(f"latest_decision_ns = {max(late):.4f}")
        print(f"mode_faults = {sum(1 for c in cases if c['faults'])}")
        print(f"lost_samples = {lost}")
        print(f"max_error_lsb = {measure.max_error_lsb(found)}")
    except MeasureError as err:
        print(f"race: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
