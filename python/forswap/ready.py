"""Checks of ready_bench: the ready logic and both decision banks, from its waveform table."""
import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from forswap.measure import MeasureError, crossings, read_table

ROWS = range(1, 16)
LSB = 0.05
# search tree: child -> (parent, the parent's decision that fires it)
PARENT = {4: (8, "n"), 12: (8, "p"), 2: (4, "n"), 6: (4, "p"), 10: (12, "n"), 14: (12, "p"),
          1: (2, "n"), 3: (2, "p"), 5: (6, "n"), 7: (6, "p"), 9: (10, "n"), 11: (10, "p"),
          13: (14, "n"), 15: (14, "p")}
WINDOW = 100e-12      # each side of an edge that the sweep must reach
MODE_EARLY = 300e-12  # BUSY falling from this long before an edge ...
MODE_LATE = 150e-12   # ... to this long after it counts towards both mode outcomes
LOOKBACK = 1.5e-9     # an array quiet this long before an edge is idle at it
RACE = 30e-12         # a decision this close to the gate closing may go either way
AFTER = 0.8e-9        # time after GO falls in which the gate and fire lines fall
SETTLE = 50e-12       # ARM must have settled this long before a falling edge
FLASH_CYCLE = ("go_to_fire_ns", "decision_ns", "resolve_gate_ns", "flash_valid_to_done_ns", "done_to_go_ns",
               "go_to_gate_ns", "gate_to_fire_low_ns", "fire_low_to_outputs_low_ns", "outputs_low_to_idle_ns",
               "idle_to_go_ns")
DUTIES = (45, 50, 55)


def threshold(k):
    return (k - 8) * LSB


def search_path(held):
    """Comparators a search fires for a held input, from 8 down to a leaf."""
    path, k, step = [], 8, 4
    while True:
        path.append(k)
        if step == 0:
            return path
        k = k + step if held > threshold(k) else k - step
        step //= 2


def needed_columns():
    names = ["time", "ck", "arm", "en", "ga", "gb", "clra", "clrb", "bfl", "xrdy.go", "xrdy.goa", "xrdy.gob",
             "xrdy.firea_n", "xrdy.fireb_n",
             "xrdy.search_n", "xrdy.flash_n", "xrdy.idle", "xrdy.busy", "ma", "mb", "rana", "ranb", "vha", "vhb"]
    for k in ROWS:
        names += [f"cka{k}", f"ckb{k}", f"dp{k}", f"dn{k}", f"xrdy.v{k}_n"]
        names += [f"pa{k}", f"na{k}", f"pb{k}", f"nb{k}"]
    return names


@dataclass
class Conversion:
    index: int
    start: float
    channel: str
    duty: int
    go_on: float = None
    go_off: float = None
    flash: bool = None
    done: float = None
    killed: bool = False
    mode_race: bool = False
    fired: list = field(default_factory=list)
    decisions: dict = field(default_factory=dict)   # k -> ("p" or "n", time)


class Bench:
    def __init__(self, table, vdd):
        self.w = dict(table)
        self.vdd = vdd
        # DONE is the first of the two ends, each active low at the GO latches
        self.w["done"] = vdd - np.minimum(table["xrdy.search_n"], table["xrdy.flash_n"])
        # resolved lines, active low in the ready logic
        for k in ROWS:
            self.w[f"resolved{k}"] = vdd - table[f"xrdy.v{k}_n"]
        self.t = table["time"]
        self.failures = []
        self.figures = {}

    # waveform helpers
    def at(self, name, when):
        return float(np.interp(when, self.t, self.w[name]))

    def high(self, name, when):
        return self.at(name, when) > self.vdd / 2

    def peak(self, name, lo, hi):
        sel = (self.t >= lo) & (self.t <= hi)
        if not np.any(sel):
            return self.at(name, lo)
        return float(max(self.w[name][sel].max(), self.at(name, lo), self.at(name, hi)))

    def cross(self, name, level, rising, after=-np.inf, before=np.inf):
        times = crossings(self.t, self.w[name], level, rising)
        times = times[(times > after) & (times < before)]
        return float(times[0]) if len(times) else None

    def fail(self, message):
        self.failures.append(message)

    def worst(self, name, value, largest=True):
        old = self.figures.get(name)
        if old is None or (value > old if largest else value < old):
            self.figures[name] = value

    # conversions
    def starts(self):
        half = self.vdd / 2
        enabled = crossings(self.t, self.w["en"], half, True)
        if not len(enabled):
            raise MeasureError("EN never rises")
        rises = crossings(self.t, self.w["ck"], half, True)
        falls = crossings(self.t, self.w["ck"], half, False)
        rises = rises[rises > enabled[0]]
        if len(rises) < 4:
            raise MeasureError("fewer than four clock edges after EN")
        period = float(np.median(np.diff(rises)))
        self.rises, self.falls, self.period = rises, falls, period
        usable = rises[rises < self.t[-1] - 2 * period]
        found = []
        for n, edge in enumerate(usable):
            fall = falls[falls > edge]
            duty = int(round(100 * (fall[0] - edge) / period)) if len(fall) else 0
            channel = "a" if self.high("arm", edge - 60e-12) else "b"
            found.append(Conversion(n, float(edge), channel, duty))
        self.armed(usable)
        return found

    def armed(self, usable):
        """ARM must follow the controller's ODD: low from EN, then toggled by every rising edge and
        settled before the falling edge, where forswap_th opens a track phase."""
        if self.high("arm", usable[0] - 60e-12):
            self.fail("ARM high before the first edge after EN")
        for n, edge in enumerate(usable):
            fall = self.falls[self.falls > edge]
            if not len(fall):
                continue
            following = self.rises[self.rises > edge]
            end = following[0] if len(following) else self.t[-1]
            sel = (self.t >= fall[0] - SETTLE) & (self.t <= end - 60e-12)
            want = n % 2 == 0
            seen = self.w["arm"][sel] > self.vdd / 2
            if not np.all(seen == want):
                self.fail(f"edge {n}: ARM is not {int(want)} from {SETTLE * 1e12:.0f} ps before the falling edge "
                          "to the next rising edge")
            settled = self.cross("arm", self.vdd / 2, want, edge - 60e-12, fall[0])
            if settled is not None:
                self.worst("ck_to_arm_ns", (settled - edge) * 1e9)

    def follow(self, conversions):
        half = self.vdd / 2
        go_on = crossings(self.t, self.w["xrdy.go"], half, True)
        go_off = crossings(self.t, self.w["xrdy.go"], half, False)
        go_on = go_on[go_on > conversions[0].start - self.period]
        if len(go_on) < len(conversions):
            self.fail(f"{len(conversions)} starts and {len(go_on)} GO pulses")
        limit = self.rises[len(conversions)] if len(self.rises) > len(conversions) else self.t[-1]
        extra = np.sum(go_on < limit) - len(conversions)
        if extra > 0:
            self.fail(f"{extra} GO pulses more than starts")
        for c, rise in zip(conversions, go_on):
            after = go_off[go_off > rise]
            line = f"xrdy.go{c.channel}"
            c.go_on = self.cross(line, half, True, rise - 0.8e-9, rise + 50e-12)
            c.go_off = self.cross(line, half, False, rise, after[0] + 50e-12) if len(after) else None
            if c.go_on is None:
                self.fail(f"start {c.index}: GO{c.channel.upper()} does not rise with GO")
                c.go_on = float(rise)
            newer = self.rises[c.index + 2] if c.index + 2 < len(self.rises) else self.t[-1]
            if not c.start < c.go_on < newer:
                self.fail(f"start {c.index} at {c.start * 1e9:.3f} ns: its GO at {c.go_on * 1e9:.3f} ns "
                          "is not before the next start on its channel")
            if c.go_off is None:
                self.fail(f"start {c.index}: GO never falls")

    def examine(self, c, following):
        vdd, half = self.vdd, self.vdd / 2
        on, off = c.go_on, c.go_off
        own, other = ("a", "b") if c.channel == "a" else ("b", "a")
        c.flash = self.high("bfl", (on + off) / 2)
        c.done = self.cross("done", half, True, on, off)
        falls = crossings(self.t, self.w["xrdy.busy"], half, False) - c.start
        c.mode_race = bool(np.any((falls >= -MODE_EARLY) & (falls <= MODE_LATE)))

        # channel
        if self.peak(f"g{own}", on, off + AFTER) < 0.8 * vdd:
            self.fail(f"start {c.index}: gate {own.upper()} does not open for its channel")
        if self.peak(f"g{other}", on, off) > 0.2 * vdd:
            self.fail(f"start {c.index}: gate {other.upper()} opens during a channel {own.upper()} conversion")
        for k in ROWS:
            if self.peak(f"ck{other}{k}", on, off + AFTER) > 0.2 * vdd:
                self.fail(f"start {c.index}: CK{other.upper()}{k} fires during a channel {own.upper()} conversion")

        # mode sample
        edge = c.start
        outputs = [f"d{s}{k}" for k in ROWS for s in "pn"]
        earlier_pending = c.index > 0 and following[c.index - 1].go_on is not None and \
            following[c.index - 1].go_on > edge - LOOKBACK
        busy = self.high("xrdy.go", edge) or any(self.high(name, edge) for name in outputs) or \
            (c.index > 0 and following[c.index - 1].go_on is not None and following[c.index - 1].go_on > edge)
        quiet = self.peak("xrdy.go", edge - LOOKBACK, edge) < 0.2 * vdd and not earlier_pending and \
            all(self.peak(name, edge - LOOKBACK, edge) < 0.2 * vdd for name in outputs)
        if busy and not c.flash:
            self.fail(f"start {c.index}: array busy at its edge and run as a search")
        if quiet and c.flash:
            self.fail(f"start {c.index}: array idle at its edge and run as a flash")

        # firing and decisions
        held = self.at(f"vh{own}", on)
        for k in ROWS:
            if self.cross(f"ck{own}{k}", half, True, on - 50e-12, off + AFTER) is not None:
                c.fired.append(k)
            for side in "pn":
                when = self.cross(f"d{side}{k}", half, True, on, off + AFTER)
                if when is not None:
                    c.decisions[k] = (side, when)
        for k, (side, _) in c.decisions.items():
            if k not in c.fired:
                self.fail(f"start {c.index}: comparator {k} decided without firing")
            if (side == "p") != (held > threshold(k)):
                self.fail(f"start {c.index}: comparator {k} decided {side} for {held * 1e3:.0f} mV")
        if 8 not in c.fired:
            self.fail(f"start {c.index}: comparator 8 did not fire")
        c.killed = c.done is None
        self.mode_held(c, own)
        if c.flash:
            expected = set(ROWS)
        else:
            expected = {8}
            for k, (parent, side) in PARENT.items():
                decided = c.decisions.get(parent)
                if decided and decided[0] == side and decided[1] < off - 0.2e-9:
                    expected.add(k)
            wrong = [k for k in c.fired if k != 8 and not (
                c.decisions.get(PARENT[k][0], ("", 0))[0] == PARENT[k][1])]
            if wrong:
                self.fail(f"start {c.index}: search fired {wrong} without their parents' decision")
        if not c.killed and set(c.fired) != expected:
            self.fail(f"start {c.index}: fired {sorted(c.fired)}, expected {sorted(expected)}")
        if not c.killed and not c.flash and sorted(c.fired) != sorted(search_path(held)):
            self.fail(f"start {c.index}: search fired {sorted(c.fired)} for {held * 1e3:.0f} mV")
        if c.killed:
            falls = self.falls[(self.falls < off) & (self.falls > off - 0.6e-9)]
            newer = c.index + 1 < len(self.rises) and self.rises[c.index + 1] < off
            if not (len(falls) and newer):
                self.fail(f"start {c.index}: GO fell without DONE and without a kill")

        # bank order
        gate = f"g{own}"
        closed = self.cross(gate, 0.1 * vdd, False, on, off + AFTER)
        shut = self.cross(gate, half, False, on, off + AFTER)
        if closed is None or shut is None:
            self.fail(f"start {c.index}: gate {own.upper()} does not close")
            return
        fire_falls = [self.cross(f"ck{own}{k}", half, False, off - 50e-12, off + AFTER) for k in c.fired]
        if any(f is None for f in fire_falls):
            self.fail(f"start {c.index}: a fire line does not fall")
        else:
            if min(fire_falls) <= shut:
                self.fail(f"start {c.index}: a fire line falls before gate {own.upper()} closes")
            self.worst("gate_to_fire_low_ns", (max(fire_falls) - shut) * 1e9)
        self.worst("go_to_gate_ns", (shut - off) * 1e9)
        resets = []
        for k, (side, _) in c.decisions.items():
            when = self.cross(f"d{side}{k}", 0.9 * vdd, False, on, off + 3e-9)
            if when is None:
                self.fail(f"start {c.index}: comparator {k} does not reset")
            else:
                resets.append(when)
        if resets:
            margin = min(resets) - closed
            self.worst("gate_margin_ns", margin * 1e9, largest=False)
            if margin <= 0:
                self.fail(f"start {c.index}: an output of comparator falls {-margin * 1e12:.0f} ps "
                          f"before gate {own.upper()} closes")

        # bank contents, read before the next start on this channel clears it
        later = self.rises[c.index + 2] if c.index + 2 < len(self.rises) else self.t[-1]
        read = later - 20e-12
        bank = own
        if not self.high(f"ran{bank}", read):
            self.fail(f"start {c.index}: RAN of bank {bank.upper()} clear")
        if self.high(f"m{bank}", read) != c.flash:
            self.fail(f"start {c.index}: bank {bank.upper()} holds the wrong mode")
        for k in ROWS:
            for side in "pn":
                stored = self.high(f"{side}{bank}{k}", read)
                decided = c.decisions.get(k)
                if decided is None or decided[0] != side:
                    must = False
                elif decided[1] < shut - RACE:
                    must = True
                elif decided[1] > shut + RACE:
                    must = False
                else:
                    continue
                if stored != must:
                    self.fail(f"start {c.index}: bank {bank.upper()} {side.upper()}{k} is {int(stored)}")

        # segments
        kind = "flash" if c.flash else "search"
        lines = list(ROWS) if c.flash else [8]
        rises = [self.cross(f"ck{own}{k}", half, True, on - 50e-12, off) for k in lines]
        if all(r is not None for r in rises):
            self.worst("go_to_fire_ns", (max(rises) - on) * 1e9)
        for k, (side, when) in c.decisions.items():
            valid = self.cross(f"resolved{k}", half, True, when - 0.3e-9, off + AFTER)
            if valid is not None:
                self.worst("resolve_gate_ns", (valid - when) * 1e9)
            fired = self.cross(f"ck{own}{k}", half, True, on - 50e-12, when)
            if fired is not None:
                self.worst("decision_ns", (when - fired) * 1e9, largest=False)
        if c.done is not None:
            self.worst("done_to_go_ns", (off - c.done) * 1e9)
            valid = [self.cross(f"resolved{k}", half, True, on, c.done + 10e-12) for k in c.decisions]
            valid = [v for v in valid if v is not None]
            if valid:
                self.worst(f"{kind}_valid_to_done_ns", (c.done - max(valid)) * 1e9)
            lows = [self.cross(f"resolved{k}", half, False, c.done, c.done + 4e-9) for k in c.decisions]
            idle = self.cross("xrdy.idle", half, True, off, off + 4e-9)
            if idle is not None:
                self.worst("done_to_idle_ns", (idle - c.done) * 1e9)
                if lows and all(q is not None for q in lows):
                    self.worst("outputs_low_to_idle_ns", (idle - max(lows)) * 1e9)
                    if fire_falls and all(f is not None for f in fire_falls):
                        self.worst("fire_low_to_outputs_low_ns", (max(lows) - max(fire_falls)) * 1e9)
        if quiet and not c.flash:
            fire = self.cross(f"ck{own}8", half, True, c.start, off)
            if fire is not None:
                self.worst("ck_to_fire_ns", (fire - c.start) * 1e9)

    def mode_held(self, c, own):
        """The mode must hold from the first firing it enables to the bank gate closing, and a conversion that
        ends must see each fired comparator decide before its fire line falls."""
        half = self.vdd / 2
        rises = {k: self.cross(f"ck{own}{k}", half, True, c.go_on - 50e-12, c.go_off) for k in ROWS}
        shut = self.cross(f"g{own}", half, False, c.go_on, c.go_off + AFTER)
        enabled = [r for k, r in rises.items() if k != 8 and r is not None]
        if enabled and shut is not None:
            first = min(enabled)
            if self.cross("bfl", half, True, first, shut) is not None or \
                    self.cross("bfl", half, False, first, shut) is not None:
                self.fail(f"start {c.index}: BFL changes between its first enabled firing and gate "
                          f"{own.upper()} closing")
            if self.high(f"m{own}", shut + 50e-12) != self.high("bfl", first):
                self.fail(f"start {c.index}: bank {own.upper()} mode differs from the mode it fired with")
        if c.killed:
            return
        for k, rise in rises.items():
            if rise is None:
                continue
            fall = self.cross(f"ck{own}{k}", half, False, rise, c.go_off + AFTER)
            decided = [self.cross(f"d{side}{k}", half, True, rise, c.go_off + AFTER) for side in "pn"]
            decided = [d for d in decided if d is not None]
            if fall is not None and (not decided or min(decided) > fall):
                self.fail(f"start {c.index}: CK{own.upper()}{k} falls before its comparator decides")

    def late_starts(self, conversions):
        """Starts whose GO follows the falling edge of their cycle, with the array going idle just before
        and just after that edge."""
        half = self.vdd / 2
        seen = [False, False]
        for first, second in zip(conversions, conversions[1:]):
            if first.go_off is None or second.go_on is None:
                continue
            fall = self.falls[self.falls > second.start]
            if not len(fall) or second.go_on < fall[0]:
                continue
            idle = self.cross("xrdy.idle", half, True, first.go_off, second.go_on + 10e-12)
            if idle is not None and abs(idle - fall[0]) <= WINDOW:
                seen[int(idle >= fall[0])] = True
        if not seen[0]:
            self.fail("no start with its GO after the falling edge and the array idle just before that edge")
        if not seen[1]:
            self.fail("no start with its GO after the falling edge and the array idle just after that edge")

    def restarts(self, conversions):
        """GO rising after IDLE for a start that was already pending when the array went idle."""
        half = self.vdd / 2
        for first, second in zip(conversions, conversions[1:]):
            if first.go_off is None or second.go_on is None:
                continue
            idle = self.cross("xrdy.idle", half, True, first.go_off, second.go_on + 10e-12)
            if idle is None or second.start > idle:
                continue
            self.worst("idle_to_go_ns", (second.go_on - idle) * 1e9)
        # A flash cycle from GO to GO, summed from the slowest of each segment.
        parts = [self.figures.get(name) for name in FLASH_CYCLE]
        if all(part is not None for part in parts):
            self.figures["flash_cycle_ns"] = float(sum(parts))

    def edges(self):
        """Slowest 10-90% edge of the lines that fan out to a row."""
        lo, hi = 0.1 * self.vdd, 0.9 * self.vdd
        slowest = 0.0
        for name in ["xrdy.firea_n", "xrdy.fireb_n", "ga", "gb"] + [f"ck{s}{k}" for s in "ab" for k in ROWS]:
            v = self.w[name]
            for rising in (True, False):
                first = crossings(self.t, v, lo if rising else hi, rising)
                second = crossings(self.t, v, hi if rising else lo, rising)
                for start in first:
                    end = second[second > start]
                    if len(end) and end[0] - start < 1e-9:
                        slowest = max(slowest, end[0] - start)
        self.figures["slowest_edge_ns"] = slowest * 1e9

    def coverage(self, conversions):
        """The sweep must put DONE on both sides of each edge, and IDLE on both sides of a rising one."""
        falling = {duty: [False, False] for duty in DUTIES}
        rising = [False, False]
        modes = set()
        for c in conversions:
            if c.go_off is None:
                continue
            later = self.rises[self.rises > c.start + self.period / 2]
            if not len(later):
                continue
            edge = later[0]
            fall = self.falls[self.falls > edge][0] if np.any(self.falls > edge) else None
            if c.done is not None and abs(c.done - edge) <= WINDOW:
                rising[int(c.done >= edge)] = True
            duty = int(round(100 * (fall - edge) / self.period)) if fall is not None else None
            if duty in falling:
                if c.done is not None and fall - WINDOW <= c.done < fall:
                    falling[duty][0] = True
                if c.killed and c.go_on < fall < c.go_off:
                    falling[duty][1] = True
                if c.done is not None and fall <= c.done <= fall + WINDOW:
                    falling[duty][1] = True
            if c.mode_race:
                modes.add(c.flash)
        for duty, (before, after) in falling.items():
            if not before:
                self.fail(f"no DONE just before a falling edge at {duty}% duty")
            if not after:
                self.fail(f"no conversion running across a falling edge at {duty}% duty")
        if not all(rising):
            self.fail("DONE not seen on both sides of a rising edge")
        if modes != {True, False}:
            self.fail("both outcomes of the mode sample not seen with BUSY falling at the edge")

    def run(self, coverage=True):
        conversions = self.starts()
        self.follow(conversions)
        for c in conversions:
            if c.go_on is None or c.go_off is None:
                continue
            self.examine(c, conversions)
        self.restarts(conversions)
        if coverage:
            self.coverage(conversions)
            self.late_starts(conversions)
        self.edges()
        self.figures["conversions"] = len(conversions)
        self.figures["flash_conversions"] = sum(1 for c in conversions if c.flash)
        self.figures["killed_conversions"] = sum(1 for c in conversions if c.killed and c.go_off)
        return conversions


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        bench = Bench(read_table(args.table, needed_columns()), args.vdd)
        bench.run()
    except MeasureError as err:
        print(f"ready: {err}", file=sys.stderr)
        return 1
    for message in bench.failures:
        print(f"fail: {message}")
    for name, value in bench.figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"failures = {len(bench.failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
