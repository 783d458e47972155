import argparse
import os
import resource
import subprocess
import sys

import numpy as np

from forswap import measure, meta, spectrum, units

LSB = measure.LSB
COMPARATORS = range(1, 16)
CHANNELS = ("a", "b")


class ModelError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the bench runs under signoff, or with the same variables")
    return value


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ideal_threshold(k):
    return (k - 8) * LSB


# ARRAY BENCH
# Fire timing of the block deck in forswap.meta: a 3 ns period, the firing gate's input high from
# 0.1 ns for 2.1 ns, the read 2.15 ns into the period and the selection changed at 2.45 ns.
PERIOD = meta.PERIOD
READ_AT = meta.READ_AT
SWITCH_AT = meta.SWITCH_AT
FIRE_AT = meta.FIRE_AT
SPAN = 0.0256           # bisection range each side of the ideal threshold
STEPS = 4               # bisection steps, so a trip is known to 3.2 mV
FLASH_SPAN = 0.0256     # flash bisection range each side of the search trip
FLASH_STEPS = 4
REFINE_SPAN = 0.0032    # tdec comparators: range each side of the search trip ...
REFINE_STEPS = 4        # ... bisected again to 0.4 mV
KICK_COMPARATORS = (1, 8, 15)
TDEC_PAIRS = ((("a", 8), ("b", 15)), (("a", 15), ("b", 8)))   # each pair fired side by side
OVERDRIVES = (0.005, 0.015, 0.06, 0.3)   # 3 mV did not decide within the firing at ss_cold
OPEN_READS = 2          # more open reads than this in one bisection fail the run


def partner(k):
    """Channel B's comparator searched beside comparator k of channel A. It never shares a tap with
    k and is about seven thresholds away, so the two firings disturb different taps."""
    shifted = (k + 6) % 15 + 1
    return {12: 5, 13: 4}.get(k, shifted)


class ArrayBench:
    """forswap_array with every fire line selectable, driven through an ngspice pipe. Levels are
    moved at the read of the period before, while the last firing is still latched, and the
    selection while every fire line is low."""

    def __init__(self, folder, name, header, netlist, vdd, vcm, periods, gear=False):
        deck = os.path.join(folder, f"{name}.sp")
        text = meta.block_deck(header, netlist)
        with open(deck, "w") as f:
            f.write(meta.gear_deck(text) if gear else text)
        self.session = meta.Session(deck, folder, os.path.join(folder, f"{name}.log"))
        self.vdd, self.vcm = vdd, vcm
        self.period = 0
        self.selected = set()
        saved = [f"v(dp{k}) v(dn{k})" for k in COMPARATORS] + [f"v(xarray.t{k})" for k in COMPARATORS]
        saved += [f"v(ck{channel}{k})" for pair in TDEC_PAIRS for channel, k in pair]
        self.session.command("save " + " ".join(saved), "stop when time > 0.05n",
                             f"tran 50p {(periods + 2) * PERIOD:.6e} 0 100p")
        self.limit = periods

    def close(self):
        self.session.close()

    def taps(self):
        """Ladder taps t1 to t15 at the operating point, before any firing."""
        values = self.session.values("@taps", *[meta.last(f"xarray.t{k}") for k in COMPARATORS])
        return {k: value for k, value in zip(COMPARATORS, values)}

    def hold(self, channel, level):
        plus, minus = {"a": ("vhap", "vhan"), "b": ("vhbp", "vhbn")}[channel]
        self.session.command(f"alter {plus} dc = {self.vcm + level / 2:.9f}",
                             f"alter {minus} dc = {self.vcm - level / 2:.9f}")

    def fire(self, lines, levels, reads):
        """One period: levels {channel: volts}, lines {(channel, k)} to fire, reads [(channel, k)].
        Returns the decision of each read, +1, -1 or 0 for one still open."""
        for channel, level in levels.items():
            self.hold(channel, level)
        self.period += 1
        if self.period > self.limit:
            raise ModelError(f"array bench ran past its {self.limit} periods")
        self.session.advance((self.period - 1) * PERIOD + SWITCH_AT)
        lines = set(lines)
        if lines != self.selected:
            changes = [f"alter vsel{c}{k} dc = 0" for c, k in sorted(self.selected - lines)]
            changes += [f"alter vsel{c}{k} dc = 1" for c, k in sorted(lines - self.selected)]
            self.session.command(*changes)
            self.selected = lines
        self.session.advance(self.period * PERIOD + READ_AT)
        margins = self.session.values("@read", *[f"{meta.last(f'dp{k}')} - {meta.last(f'dn{k}')}" for _, k in reads])
        return [meta.decision(margin, self.vdd) for margin in margins]

    def decision_time(self, channel, k, rising):
        """Fire line to the winning output, both at half the supply, in the last period."""
        start = self.period * PERIOD + FIRE_AT - 0.05e-9
        self.session.advance(self.period * PERIOD + FIRE_AT + meta.FIRE_WIDTH)
        half = self.vdd / 2
        output = f"dp{k}" if rising else f"dn{k}"
        self.session.command(f"meas tran tfire when v(ck{channel}{k})={half} rise=1 td={start:.6e}",
                             f"meas tran tout when v({output})={half} rise=1 td={start:.6e}")
        fire, out = self.session.values("@tdec", "tfire", "tout")
        if not (start < fire < out < start + PERIOD):
            raise ModelError(f"comparator {k}{channel.upper()}: no decision edge in period {self.period}")
        return out - fire


class Bisection:
    """Bisection over centre +- span. When every read of a range fell on one side, the range moves
    that way by its own width, with its inner edge at the nearest level read on the other side,
    at most twice, since mismatch and corner can put a trip beyond the first range."""

    def __init__(self, name, centre, span, steps, extensions=2):
        self.name = name
        self.width = 2 * span
        self.low, self.high = centre - span, centre + span
        self.read_low = self.read_high = False
        self.steps, self.extensions = steps, extensions
        self.taken = 0
        self.open = 0

    @property
    def level(self):
        return (self.low + self.high) / 2

    @property
    def done(self):
        if self.taken < self.steps:
            return False
        if (self.read_low and self.read_high) or not self.extensions:
            return True
        if self.read_high:
            self.low = self.high - self.width
        else:
            self.high = self.low + self.width
        self.extensions -= 1
        self.taken = 0
        return False

    def record(self, result):
        # An open decision reads as low, which is within the resolution of the step that made it.
        self.open += result == 0
        if result > 0:
            self.high, self.read_high = self.level, True
        else:
            self.low, self.read_low = self.level, True
        self.taken += 1

    @property
    def trip(self):
        if self.open > OPEN_READS:
            raise ModelError(f"{self.name}: {self.open} decisions still open at their read")
        if not (self.read_low and self.read_high):
            raise ModelError(f"{self.name}: the trip is beyond the ranges searched")
        return self.level


def search_pair(bench, k, m):
    """Trips of channel A's comparator k and channel B's comparator m, fired side by side. The pair
    fires once unread first, because a line's first firing after a long rest trips apart from the
    ones that follow it."""
    searches = {"a": Bisection(f"comparator {k}A", ideal_threshold(k), SPAN, STEPS),
                "b": Bisection(f"comparator {m}B", ideal_threshold(m), SPAN, STEPS)}
    lines = [("a", k), ("b", m)]
    bench.fire(lines, {c: s.level for c, s in searches.items()}, [])
    while True:
        waiting = [c for c in CHANNELS if not searches[c].done]
        if not waiting:
            break
        # A channel whose search has ended holds its level and is fired unread.
        decisions = bench.fire(lines, {c: s.level for c, s in searches.items()}, lines)
        for (channel, _), result in zip(lines, decisions):
            if channel in waiting:
                searches[channel].record(result)
    return searches["a"].trip, searches["b"].trip


def bisect_a(bench, lines, k, bisection):
    """Comparator k of channel A read while the lines given fire, until the bisection ends."""
    while not bisection.done:
        bisection.record(bench.fire(lines, {"a": bisection.level}, [("a", k)])[0])
    return bisection.trip


def kick_trips(bench):
    """A few comparators of channel A searched alone, then again while all fifteen fire as in a
    flash, both in the one array so that the difference is the flash's own."""
    search = {}
    for k in KICK_COMPARATORS:
        bisection = Bisection(f"comparator {k}A", ideal_threshold(k), SPAN, STEPS)
        bench.fire([("a", k)], {"a": bisection.level}, [])
        search[k] = bisect_a(bench, [("a", k)], k, bisection)
    lines = [("a", k) for k in COMPARATORS]
    # Only the first flash is fired unread: every line of channel A fires in each period after it.
    bench.fire(lines, {"a": search[KICK_COMPARATORS[0]]}, [])
    flash = {k: bisect_a(bench, lines, k, Bisection(f"comparator {k}A in a flash", search[k], FLASH_SPAN, FLASH_STEPS))
             for k in KICK_COMPARATORS}
    return search, flash


def decision_times(bench):
    """Comparators 8 and 15 on both channels, two side by side at a time: each trip searched,
    refined to 0.4 mV, then one firing a signed overdrive from it."""
    points = {}
    for pair in TDEC_PAIRS:
        lines = list(pair)
        (_, k), (_, m) = pair
        trips = dict(zip(pair, search_pair(bench, k, m)))
        refine = {c: Bisection(f"comparator {k}{c.upper()}", trips[(c, k)], REFINE_SPAN, REFINE_STEPS, extensions=0)
                  for c, k in lines}
        bench.fire(lines, {c: s.level for c, s in refine.items()}, [])
        while not refine["a"].done:
            decisions = bench.fire(lines, {c: s.level for c, s in refine.items()}, lines)
            for (channel, _), result in zip(lines, decisions):
                refine[channel].record(result)
        # A refinement that ends at the edge of its range still has the better trip at its centre.
        centre = {c: s.level for c, s in refine.items()}
        for overdrive in OVERDRIVES:
            for sign in (1, -1):
                bench.fire(lines, {c: centre[c] + sign * overdrive for c in CHANNELS}, [])
                for channel, comparator in lines:
                    delay = bench.decision_time(channel, comparator, sign > 0)
                    points.setdefault((channel, comparator), []).append((sign * overdrive, delay))
    return points


def fit_decision(points):
    """t = t0 + tau ln(v1 / |dv|) below v1 and t0 above it, by least squares, v1 on a log grid
    that ends at the largest overdrive measured, so the law is never stretched beyond it."""
    dv = np.abs(np.array([p[0] for p in points]))
    t = np.array([p[1] for p in points])
    if len(t) < 4 or np.any(dv <= 0):
        raise ModelError("too few decision-time points, or one at zero overdrive")
    best = None
    for v1 in np.geomspace(dv.min() * 1.01, dv.max(), 400):
        basis = np.column_stack([np.ones_like(t), np.maximum(0.0, np.log(v1 / dv))])
        coef, *_ = np.linalg.lstsq(basis, t, rcond=None)
        error = float(np.sum((basis @ coef - t) ** 2))
        if coef[1] > 0 and (best is None or error < best[0]):
            best = (error, coef[0], coef[1], v1)
    if best is None:
        raise ModelError("decision time does not grow as the overdrive falls")
    error, t0, tau, v1 = best
    return {"t0": float(t0), "tau": float(tau), "v1": float(v1), "rms": float(np.sqrt(error / len(t)))}


SEARCH_PERIODS = 3 * STEPS + 1                    # a bisection with both extensions, and the unread firing
KICK_PERIODS = len(KICK_COMPARATORS) * (SEARCH_PERIODS + 3 * FLASH_STEPS) + 1
TDEC_PERIODS = len(TDEC_PAIRS) * (SEARCH_PERIODS + REFINE_STEPS + 1 + 2 * len(OVERDRIVES))


def array_session(folder, name, header, netlist, vdd, vcm, periods, work):
    """One block deck in its own ngspice, repeated with gear integration if its step size failed."""
    def run(gear):
        bench = ArrayBench(folder, name, header, netlist, vdd, vcm, periods, gear)
        try:
            return work(bench), bench.period
        finally:
            bench.close()
    return meta.with_gear_retry(run)


def array_parameters(folder, header, netlist, vdd, vcm):
    """Ladder taps and the flash's kick on the whole extracted array. Trips and decision times on
    the same array cut down to the units fired, which costs a sixth as much: the units left out sit
    in reset, and their coupling to the units kept becomes capacitance to ground (forswap.units).
    Every run draws its own mismatch, so each offset is taken against the taps of its own run and
    given back as a trip on the whole array's taps."""
    before = cpu_of_children()
    (taps, (kick_search, flash)), periods = array_session(
        folder, "array", header, netlist, vdd, vcm, KICK_PERIODS,
        lambda bench: (bench.taps(), kick_trips(bench)))
    offsets = {}
    for k in COMPARATORS:
        m = partner(k)
        cut = units.write_carved(netlist, folder, {k, m}, f"units_{k}.spice")
        (own, (trip_a, trip_b)), used = array_session(
            folder, f"search_{k}", header, cut, vdd, vcm, SEARCH_PERIODS,
            lambda bench: (bench.taps(), search_pair(bench, k, m)))
        offsets[("a", k)] = trip_a - (own[k] - own[16 - k])
        offsets[("b", m)] = trip_b - (own[m] - own[16 - m])
        periods += used
    cut = units.write_carved(netlist, folder, {8, 15}, "units_tdec.spice")
    points, used = array_session(folder, "tdec", header, cut, vdd, vcm, TDEC_PERIODS, decision_times)
    periods += used
    trips = {key: offset + taps[key[1]] - taps[16 - key[1]] for key, offset in offsets.items()}
    kick = {k: flash[k] - kick_search[k] for k in KICK_COMPARATORS}
    return taps, trips, kick, points, periods, cpu_of_children() - before


# TRACK-AND-HOLD BENCH
TH_PERIOD = 4e-9
TH_FIRST = 1e-9
TH_LEVELS = (-0.35, 0.0, 0.35)
TH_WARM = 2             # edges before the first level, not read
TH_READ = 1.5e-9        # after the edge, as th_pedestal reads the held sample


def th_deck(header, netlist, kit, vcm):
    """forswap_th alone at DC levels, each level sampled once on each channel, loaded by the
    comparators' signal gates as in th_pedestal."""
    edges = TH_WARM + 2 * len(TH_LEVELS)
    terms = [(0.0, TH_LEVELS[0])]
    for j, level in enumerate(TH_LEVELS[1:], start=1):
        change = TH_FIRST + (TH_WARM + 2 * j - 1) * TH_PERIOD + 0.5e-9
        terms += [(change, TH_LEVELS[j - 1]), (change + 50e-12, level)]

    def source(name, node, sign):
        points = " ".join(f"{t * 1e9:.4f}n {vcm + sign * level / 2:.6f}" for t, level in terms)
        return f"{name} {node} 0 PWL({points})"

    stop = TH_FIRST + (edges - 1) * TH_PERIOD + TH_READ + 0.2e-9
    lines = ["Forswap track-and-hold gain and pedestal for the model",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"',
             ".options method=gear reltol=1e-4", "",
             "* SUPPLY, CLOCK AND ODD",
             "Vdd vdd 0 {vdd}",
             f"Vclk clk_source 0 PULSE(0 {{vdd}} {TH_FIRST * 1e9:.3f}n 50p 50p {TH_PERIOD / 2 * 1e9 - 0.05:.3f}n "
             f"{TH_PERIOD * 1e9:.3f}n)",
             "Rclk clk_source clk_in 100",
             "Xclock ck clk_in vdd 0 sg13g2_buf_8",
             "Vreset reset_source 0 PWL(0 0 0.5n 0 0.55n {vdd})",
             "Rreset reset_source reset_b 100",
             "Xdivider q q_n ck q_n reset_b vdd 0 sg13g2_dfrbp_1",
             "Xodd odd q vdd 0 sg13g2_buf_2", "",
             "* INPUT LEVELS",
             source("Vsource_p", "source_p", 1), source("Vsource_n", "source_n", -1),
             "Rin_p source_p vinp 25", "Rin_n source_n vinn 25", "",
             "* DEVICE UNDER TEST",
             "Xth vinp vinn ck odd hap han hbp hbn vdd 0 forswap_th", "",
             "* COMPARATOR GATE LOAD",
             "* About 0.4 pF on each hold node, the signal gates of fifteen comparators."]
    for node in ("ap", "an", "bp", "bn"):
        lines.append(f"Xload_{node} 0 h{node} 0 0 sg13_lv_nmos w=26u l=1.3u ng=1 m=1 as=8.84p ad=8.84p "
                     "ps=52.68u pd=52.68u")
    lines += ["", f".tran 10p {stop * 1e9:.4f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(ck) v(hap) v(han) v(hbp) v(hbn) v(source_p) v(source_n)",
              "run", "wrdata th.txt v(ck) v(hap) v(han) v(hbp) v(hbn) v(source_p) v(source_n)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def th_parameters(folder, header, netlist, vdd, vcm):
    """Gain and pedestal of each channel: a straight line through held against input."""
    deck = os.path.join(folder, "th.sp")
    with open(deck, "w") as f:
        f.write(th_deck(header, netlist, meta.kit_file(folder, netlist), vcm))
    cpu = run_batch(deck, folder, os.path.join(folder, "th.log"))
    table = read_table(os.path.join(folder, "th.txt"), ["time", "ck", "hap", "han", "hbp", "hbn", "source_p", "source_n"])
    rises = measure.crossings(table["time"], table["ck"], vdd / 2)
    if len(rises) < TH_WARM + 2 * len(TH_LEVELS):
        raise ModelError(f"th bench: {len(rises)} clock edges, {TH_WARM + 2 * len(TH_LEVELS)} planned")
    points = {c: [] for c in CHANNELS}
    for e in range(TH_WARM, TH_WARM + 2 * len(TH_LEVELS)):
        # Channel A samples at odd edges of the divider, counted from 0 (as in th_pedestal).
        channel = "a" if e % 2 == 1 else "b"
        when = rises[e] + TH_READ
        held = measure.sample_at(table["time"], table[f"h{channel}p"] - table[f"h{channel}n"], when)
        source = measure.sample_at(table["time"], table["source_p"] - table["source_n"], rises[e])
        points[channel].append((float(source), float(held)))
    fit = {}
    for channel, found in points.items():
        x, y = np.array(found).T
        gain, pedestal = np.polyfit(x, y, 1)
        residual = float(np.max(np.abs(y - gain * x - pedestal)))
        fit[channel] = (float(gain), float(pedestal), residual)
    return fit, cpu


# CONVERSION LOOP BENCH
LOOP_FIRST = 3e-9       # first rising edge at the pin: a search from an idle array
LOOP_SECOND = 2.5e-9    # second rising edge after it: the array is busy, so a flash waits
LOOP_HIGH = (1.25e-9, 5e-9)
LOOP_END = 17e-9        # after the first edge, room for the idle tree after the flash at ss_hot
LOOP_LEVELS = {"a": 0.118, "b": -0.161}
CLOCK_CELLS = """\
* CLOCK GATE AND BUFFER, as in forswap_adc
xenb ENI EN VDD VSS sg13g2_buf_2
xenc CKE CLK EN VDD VSS sg13g2_and2_1
xend END ENI VDD VSS sg13g2_dlygate4sd1_1
xens ENS END CKE ENI VDD VSS sg13g2_dllrq_1
xgate CKG_N CLK ENS VDD VSS sg13g2_nand2_2
xckb CK CKG_N VDD VSS sg13g2_inv_8
"""


def numbered(prefix):
    return " ".join(f"{prefix}{k}" for k in COMPARATORS)


def loop_saved():
    nodes = ["clk", "ck", "arm", "xrdy.goa", "xrdy.gob", "xrdy.search_n", "xrdy.flash_n", "xrdy.idle", "ga", "gb"]
    nodes += [f"ck{c}{k}" for c in CHANNELS for k in COMPARATORS]
    nodes += [f"{side}{k}" for side in ("dp", "dn") for k in COMPARATORS]
    nodes += [f"{side}{c}{k}" for side in ("p", "n") for c in CHANNELS for k in COMPARATORS]
    return nodes


def loop_deck(header, netlist, kit, vdd, vcm):
    """The conversion loop without the track-and-hold and controller: clock gate, forswap_ready,
    both banks and forswap_array, held inputs from sources through 25 ohm onto 3 pF. One search
    from an idle array, then a flash that waits for it."""
    second = LOOP_FIRST + LOOP_SECOND
    clock = [(0, 0), (LOOP_FIRST, 0), (LOOP_FIRST + 50e-12, vdd), (LOOP_FIRST + LOOP_HIGH[0], vdd),
             (LOOP_FIRST + LOOP_HIGH[0] + 50e-12, 0), (second, 0), (second + 50e-12, vdd),
             (second + LOOP_HIGH[1], vdd), (second + LOOP_HIGH[1] + 50e-12, 0)]

    def pwl(points):
        return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points) + ")"

    lines = ["Forswap conversion loop segments for the model",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"', ".options klu", "",
             "* SUPPLIES AND REFERENCES",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             "Vrp VRP_S 0 {vrefp}", "Rrp VRP_S VREFP 25", "Vrn VRN_S 0 {vrefn}", "Rrn VRN_S VREFN 25",
             "* The ladder is enabled from the start, so it has settled by the first edge.",
             "Vladder LADDER_EN 0 {vdd}", "",
             "* CLOCK AND ENABLE",
             f"Vclk CLK_S 0 {pwl(clock)}", "Rclk CLK_S CLK 50",
             "Ven EN_S 0 PWL(0 0 1n 0 1.05n {vdd})", "Ren EN_S EN 50", "",
             CLOCK_CELLS, "* HELD INPUTS"]
    for channel, level in LOOP_LEVELS.items():
        for side, sign in (("P", 1), ("N", -1)):
            node = f"H{channel.upper()}{side}"
            lines += [f"V{node.lower()} {node.lower()}_src 0 {vcm + sign * level / 2:.6f}",
                      f"R{node.lower()} {node.lower()}_src {node} 25", f"C{node.lower()} {node} 0 3p"]
    fire = f"{numbered('CKA')} {numbered('CKB')}"
    dp, dn = numbered("DP"), numbered("DN")
    lines += ["", "* ARRAY, READY LOGIC AND BANKS",
              f"xarr {fire} HAP HAN HBP HBN VREFP VREFN LADDER_EN {dp} {dn} VDD VSS forswap_array",
              f"xrdy CK ARM ENI {dp} {dn} {fire} GA GB CLRA CLRB BFL VDD VSS forswap_ready",
              f"xbanka GA CLRA BFL {dp} {dn} {numbered('PA')} {numbered('NA')} MA RANA VDD VSS forswap_bank",
              f"xbankb GB CLRB BFL {dp} {dn} {numbered('PB')} {numbered('NB')} MB RANB VDD VSS forswap_bank",
              "", "* WIRE LOADS, as in forswap_adc"]
    lines += [f"cw_{node.lower()} {node} VSS 8f" for node in (fire + " " + dp + " " + dn).split()]
    lines += ["cw_ck CK VSS 20f", "cw_arm ARM VSS 20f", "",
              f".tran 50p {(LOOP_FIRST + LOOP_END) * 1e9:.4f}n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({n})" for n in loop_saved()),
              "run", "rusage time",
              "wrdata loop.txt " + " ".join(f"v({n})" for n in loop_saved()),
              ".endc", ".end", ""]
    return "\n".join(lines)


def first_after(times, after, before=None):
    later = times[times > after]
    if before is not None:
        later = later[later < before]
    return float(later[0]) if len(later) else None


def with_done(table, prefix, vdd):
    """forswap_ready has no DONE node: a search and a flash end on separate active-low lines.
    DONE is taken as the first of the two."""
    table = dict(table)
    table[f"{prefix}done"] = vdd - np.minimum(table[f"{prefix}search_n"], table[f"{prefix}flash_n"])
    return table


def with_go_latch(table, prefix):
    """GO read at the latches of both channels, ahead of the drivers that the fire lines share."""
    table = dict(table)
    table[f"{prefix}golatch"] = np.maximum(table[f"{prefix}goa"], table[f"{prefix}gob"])
    return table


class LoopReading:
    def __init__(self, table, vdd):
        self.table, self.t, self.half = table, table["time"], vdd / 2

    def rises(self, node):
        return measure.crossings(self.t, self.table[node], self.half)

    def falls(self, node):
        return measure.crossings(self.t, self.table[node], self.half, rising=False)

    def rise(self, node, after, before=None, what=None):
        found = first_after(self.rises(node), after, before)
        if found is None:
            raise ModelError(f"loop bench: {what or node} never rose after {after * 1e9:.3f} ns")
        return found

    def fall(self, node, after, before=None, what=None):
        found = first_after(self.falls(node), after, before)
        if found is None:
            raise ModelError(f"loop bench: {what or node} never fell after {after * 1e9:.3f} ns")
        return found


def loop_segments(table, vdd):
    """Segment delays of the search and the flash, each at half the supply."""
    r = LoopReading(with_go_latch(with_done(table, "xrdy.", vdd), "xrdy."), vdd)
    pin = r.rise("clk", LOOP_FIRST - 0.1e-9)
    ck = r.rise("ck", pin)
    go = r.rise("xrdy.golatch", ck)
    fired = {c: first_after(r.rises(f"ck{c}8"), go, go + 2e-9) for c in CHANNELS}
    if sum(v is not None for v in fired.values()) != 1:
        raise ModelError("loop bench: the search did not fire comparator 8 on exactly one channel")
    channel = next(c for c, v in fired.items() if v is not None)
    seg = {"clock_delay": ck - pin, "start_delay": go - ck, "fire_search": fired[channel] - go}

    # search path
    k, step, fire_time, gates, latches = 8, 4, fired[channel], [], []
    while True:
        reset = r.fall(f"ck{channel}{k}", fire_time, what=f"fire line {k}")
        up = first_after(r.rises(f"dp{k}"), fire_time, reset)
        down = first_after(r.rises(f"dn{k}"), fire_time, reset)
        if (up is None) == (down is None):
            raise ModelError(f"loop bench: comparator {k} of the search gave no single decision")
        high = up is not None
        decided = up if high else down
        flag = r.rise(f"{'p' if high else 'n'}{channel}{k}", decided - 0.2e-9, decided + 1e-9,
                      f"bank flag of comparator {k}")
        latches.append(flag - decided)
        if step == 0:
            break
        k = k + step if high else k - step
        step //= 2
        fire_time = r.rise(f"ck{channel}{k}", decided - 0.1e-9, decided + 2e-9, f"fire line {k}")
        gates.append(fire_time - decided)
    done = r.rise("xrdy.done", decided - 0.1e-9, decided + 2e-9, "DONE of the search")
    go_off = r.fall("xrdy.golatch", done)
    gate = "ga" if channel == "a" else "gb"
    seg.update({"gate_delay": float(np.mean(gates)), "done_search": done - decided, "go_fall": go_off - done,
                "bank_close": r.fall(gate, go_off - 0.1e-9) - go_off, "bank_delay": float(np.mean(latches)),
                "search_pin_to_done": done - pin})

    # flash that waited for the search
    flash_go = r.rise("xrdy.golatch", go_off)
    other = "b" if channel == "a" else "a"
    # Comparator 8 fires on the gate itself, as in a search, and the rest through their firing gates.
    fires = [r.rise(f"ck{other}{j}", flash_go - 0.05e-9, flash_go + 2e-9, f"flash fire line {j}") for j in COMPARATORS if j != 8]
    decisions = []
    for j in COMPARATORS:
        reset = r.fall(f"ck{other}{j}", flash_go, what=f"flash fire line {j}")
        times = [first_after(r.rises(f"{side}{j}"), flash_go, reset) for side in ("dp", "dn")]
        times = [v for v in times if v is not None]
        if len(times) != 1:
            raise ModelError(f"loop bench: comparator {j} of the flash gave no single decision")
        decisions.append(times[0])
    flash_done = r.rise("xrdy.done", max(decisions) - 0.1e-9, max(decisions) + 2e-9, "DONE of the flash")
    flash_off = r.fall("xrdy.golatch", flash_done)
    seg.update({"restart_delay": flash_go - go_off, "fire_flash": float(np.mean(fires)) - flash_go,
                "done_flash": flash_done - max(decisions),
                "idle_delay": r.rise("xrdy.idle", flash_off) - flash_off})
    return seg


def loop_parameters(folder, header, netlist, vdd, vcm):
    deck = os.path.join(folder, "loop.sp")
    with open(deck, "w") as f:
        f.write(loop_deck(header, netlist, meta.kit_file(folder, netlist), vdd, vcm))
    cpu = run_batch(deck, folder, os.path.join(folder, "loop.log"))
    table = read_table(os.path.join(folder, "loop.txt"), ["time"] + loop_saved())
    return loop_segments(table, vdd), cpu


# MODEL PARAMETERS
SEGMENTS = ("clock_delay", "start_delay", "fire_search", "fire_flash", "gate_delay", "done_search",
            "done_flash", "go_fall", "bank_close", "bank_delay", "idle_delay", "restart_delay")


def interpolate(known, k):
    """Linear in k between the comparators measured, held flat beyond them."""
    points = sorted(known.items())
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return float(np.interp(k, xs, ys))


def model_parameters(blocks):
    """The model's parameter set, one entry a line: NAME INDEX VALUE, times in ns."""
    taps, trips, kick, fits, th, segments = (blocks[key] for key in ("taps", "trips", "kick", "fits", "th", "segments"))
    entries = []
    for index, channel in enumerate(CHANNELS):
        entries += [("gain", index, th[channel][0]), ("pedestal", index, th[channel][1])]
    for k in COMPARATORS:
        entries.append(("tap", k, taps[k]))
        for channel in CHANNELS:
            entries.append((f"offset_{channel}", k, trips[(channel, k)] - (taps[k] - taps[16 - k])))
        entries.append(("kick", k, interpolate(kick, k)))
        # Comparators 8 and 15 are measured; the others lie between by their distance from the middle.
        for channel in CHANNELS:
            for name in ("t0", "tau", "v1"):
                value = interpolate({0: fits[(channel, 8)][name], 7: fits[(channel, 15)][name]}, abs(k - 8))
                entries.append((f"{name}_{channel}", k, value * 1e9 if name != "v1" else value))
    entries += [(name, 0, segments[name] * 1e9) for name in SEGMENTS]
    return entries


def write_parameters(path, entries, stimulus):
    with open(path, "w") as f:
        for name, index, value in list(stimulus) + list(entries):
            if not np.isfinite(value):
                raise ModelError(f"parameter {name} {index} is not a number")
            f.write(f"{name} {index} {value:.9g}\n")


def run_model(folder, root, parameters, results):
    binary = os.path.join(folder, "forswap_model.vvp")
    sources = [os.path.join(root, "rtl", name) for name in ("forswap_ctrl.sv", "forswap_model.sv")]
    with open(os.path.join(folder, "model_sim.log"), "w") as log:
        built = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "forswap_model", *sources],
                               stdout=log, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise ModelError("iverilog could not build the model; see model_sim.log")
        if os.path.exists(results):
            os.remove(results)
        ran = subprocess.run(["vvp", "-n", binary, f"+params={parameters}", f"+results={results}"],
                             stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "model_sim.log")) as log:
        fatal = [line.strip() for line in log if "FATAL" in line.upper() or "ERROR" in line.upper()]
    if ran.returncode != 0 or fatal or not os.path.exists(results):
        raise ModelError("the model stopped: " + (fatal[0] if fatal else f"exit {ran.returncode}"))
    return read_results(results)


def read_results(path):
    rows = []
    with open(path) as f:
        header = f.readline().split()
        if header[:4] != ["edge", "input_v", "held_v", "mode"]:
            raise ModelError(f"{path} has no result header")
        for line in f:
            words = line.split()
            if len(words) != len(header):
                raise ModelError(f"{path}: a line of {len(words)} fields under {len(header)} names")
            row = dict(zip(header, words))
            try:
                rows.append({"edge": int(row["edge"]), "input": float(row["input_v"]), "held": float(row["held_v"]),
                             "flash": row["mode"] == "flash", "ran": row["ran"] == "1", "killed": row["killed"] == "1",
                             "search_ns": float(row["search_ns"]), "code": int(row["code"]),
                             "valid": row["valid"] == "1", "flash_flag": row["flash"] == "1"})
            except ValueError:
                raise ModelError(f"{path}: a field is not a number: {line.strip()}")
            if row["mode"] not in ("flash", "search"):
                raise ModelError(f"{path}: mode {row['mode']!r}")
    if not rows:
        raise ModelError(f"{path} holds no conversion")
    return rows


def mean_search(rows):
    """Mean of CLK pin to DONE over the searches that reached DONE, in ns."""
    times = [r["search_ns"] for r in rows if not r["flash"] and r["ran"] and not r["killed"]]
    return (float(np.mean(times)) if times else None), len(times)


def block_parameters(folder, header, netlist, vdd, vcm, report):
    """Every block bench of the model at this corner and sample, one after the other."""
    taps, trips, kick, points, periods, cpu_array = array_parameters(folder, header, netlist, vdd, vcm)
    fits = {k: fit_decision(found) for k, found in points.items()}
    for k in COMPARATORS:
        report(f"tap {k}: {taps[k]:.5f} V; trip {k}A {trips[('a', k)] * 1e3:+.2f} mV, {k}B {trips[('b', k)] * 1e3:+.2f} mV")
    for k, shift in kick.items():
        report(f"flash trip {k}A {shift * 1e3:+.2f} mV from its search trip in the whole array")
    for (channel, k), fit in sorted(fits.items()):
        report(f"comparator {k}{channel.upper()}: t0 {fit['t0'] * 1e12:.1f} ps, tau {fit['tau'] * 1e12:.1f} ps, "
               f"v1 {fit['v1'] * 1e3:.1f} mV, fit rms {fit['rms'] * 1e12:.1f} ps")
    report(f"array bench: {periods} firing periods, {cpu_array:.1f} s of CPU")
    th, cpu_th = th_parameters(folder, header, netlist, vdd, vcm)
    for channel, (gain, pedestal, residual) in th.items():
        report(f"channel {channel.upper()} held: gain {gain:.5f}, pedestal {pedestal * 1e3:+.3f} mV, "
               f"largest residual {residual * 1e3:.3f} mV")
    report(f"track-and-hold bench: {cpu_th:.1f} s of CPU")
    segments, cpu_loop = loop_parameters(folder, header, netlist, vdd, vcm)
    for name, value in segments.items():
        report(f"segment {name}: {value * 1e9:.4f} ns")
    report(f"loop bench: {cpu_loop:.1f} s of CPU")
    return {"taps": taps, "trips": trips, "kick": kick, "fits": fits, "th": th, "segments": segments}


# SINE RECORDS
TCLK = 4e-9
RECORD = 1024
CYCLES = 449            # coprime with the record, 109.6 MHz at 250 MS/s
AMPLITUDE = 0.3776      # differential peak, 0.5 dB below full scale, room for gain error
FIRST_EDGE = 8e-9


def enob_stimulus(segments):
    frequency = CYCLES / (RECORD * TCLK)
    # The sine starts a third of a sample before the first sampling edge, so no sample is zero.
    start = FIRST_EDGE + segments["clock_delay"] - TCLK / 3
    return [("period", 0, TCLK * 1e9), ("first_edge", 0, FIRST_EDGE * 1e9), ("amplitude", 0, AMPLITUDE),
            ("frequency", 0, frequency * 1e-9), ("delay", 0, start * 1e9), ("conversions", 0, RECORD)]


def enob_figures(rows):
    record = [r for r in rows if 1 <= r["edge"] <= RECORD]
    if len(record) != RECORD:
        raise ModelError(f"the model returned {len(record)} of {RECORD} samples")
    lost = [r["edge"] for r in record if not r["valid"] or abs(r["code"] - measure.ideal_code(r["input"])) > 1]
    codes = np.array([r["code"] for r in record])
    figures = {"lost_samples": len(lost),
               "flash_fraction": spectrum.flash_fraction([int(r["flash_flag"]) for r in record if r["valid"]]),
               "killed": sum(r["killed"] for r in record)}
    if any(r["code"] < 0 for r in record):
        raise ModelError("the controller's code pins were unknown at a sample of the record")
    figures["enob"] = spectrum.enob(codes, CYCLES)
    # DNL is a property of the codes produced, so samples without VALID are left out of it.
    figures["dnl_max_lsb"] = abs(spectrum.worst(spectrum.dnl([r["code"] for r in record if r["valid"]])))
    figures["mean_search_ns"] = mean_search(record)[0]
    return figures


# CONVERTER RUN FOR THE AGREEMENT
# The clock starts 39 ns after EN, so most of the ladder's settling from power-down (about 50 ns to
# 0.1 mV at tt) costs no converter cycles.
AGREE_FIRST = 40e-9
AGREE_EDGES = 8
AGREE_AMPLITUDE = 0.195  # each side, as adc_power
AGREE_FREQUENCY = 7 / (16 * TCLK)
AGREE_SINE_START = AGREE_FIRST - 2 * TCLK
AGREE_SAVED = ["clk", "vinp_s", "vinn_s", "xadc.ck", "xadc.xrdy.go", "xadc.xrdy.search_n", "xadc.xrdy.flash_n",
               "xadc.bfl", "valid", "flash"] + [f"code{b}" for b in range(4)]


def converter_deck(header, netlist, kit, root, vdd):
    stop = AGREE_FIRST + (AGREE_EDGES + 1) * TCLK
    sine = f"{AGREE_AMPLITUDE} {AGREE_FREQUENCY:.6e} {AGREE_SINE_START * 1e9:.4f}n"
    inputs = [f"Vinp VINP_S 0 SIN({{vcm}} {sine})", f"Vinn VINN_S 0 SIN({{vcm}} -{sine})"]
    return meta.whole_converter_deck(
        "Forswap near-Nyquist sine for the model agreement, internal nodes of the conversion loop",
        header, netlist, kit, root, vdd, inputs, AGREE_FIRST, stop, AGREE_SAVED, "agree.txt")


def converter_searches(table, vdd):
    """Each pin edge's conversion in the transistor run: its GO, mode and CLK pin to DONE. A
    conversion killed before DONE has no search time."""
    r = LoopReading(with_done(table, "xadc.xrdy.", vdd), vdd)
    pins = r.rises("clk")
    if len(pins) < AGREE_EDGES:
        raise ModelError(f"converter run: {len(pins)} clock edges, {AGREE_EDGES} planned")
    go_on, go_off, dones = r.rises("xadc.xrdy.go"), r.falls("xadc.xrdy.go"), r.rises("xadc.xrdy.done")
    found, last_off = [], 0.0
    for index, pin in enumerate(pins[:AGREE_EDGES]):
        ck = r.rise("xadc.ck", pin, pin + TCLK / 2, "the local clock")
        go = first_after(go_on, max(ck, last_off))
        following = pins[index + 1] + 0.1 * TCLK if index + 1 < len(pins) else None
        if go is None or (following is not None and go > following + TCLK / 2):
            raise ModelError(f"converter run: edge {index + 1} got no GO before the edge after it")
        off = first_after(go_off, go)
        if off is None:
            break
        done = first_after(dones, go, off + 0.05e-9)
        flash = measure.sample_at(table["time"], table["xadc.bfl"], go + 0.1e-9) > vdd / 2
        vin = measure.sample_at(table["time"], table["vinp_s"] - table["vinn_s"], ck)
        found.append({"edge": index + 1, "flash": bool(flash), "killed": done is None,
                      "search_ns": (done - pin) * 1e9 if done is not None else None, "input": float(vin),
                      "go_ns": (go - pin) * 1e9, "off_ns": (off - pin) * 1e9})
        last_off = off
    return found


def agreement(model_rows, transistor_rows):
    """Signed error of the model's mean search time, in percent of the transistors', over the
    conversions that ran as a search to DONE in both."""
    model = {r["edge"]: r for r in model_rows}
    paired = [(model[t["edge"]]["search_ns"], t["search_ns"]) for t in transistor_rows
              if t["edge"] in model and not t["flash"] and not t["killed"]
              and not model[t["edge"]]["flash"] and model[t["edge"]]["ran"] and not model[t["edge"]]["killed"]]
    if not paired:
        raise ModelError("no conversion ran as a search to DONE in both the model and the transistors")
    modelled, measured = np.array(paired).T
    return 100 * (modelled.mean() - measured.mean()) / measured.mean(), modelled.mean(), measured.mean(), len(paired)


def agree_stimulus():
    return [("period", 0, TCLK * 1e9), ("first_edge", 0, (AGREE_FIRST + 25e-12) * 1e9),
            ("amplitude", 0, 2 * AGREE_AMPLITUDE), ("frequency", 0, AGREE_FREQUENCY * 1e-9),
            ("delay", 0, AGREE_SINE_START * 1e9), ("conversions", 0, AGREE_EDGES)]


def run_batch(deck, folder, log):
    try:
        return meta.run_batch(deck, folder, log)
    except meta.MetaError as err:
        raise ModelError(str(err))


def read_table(path, needed):
    try:
        return measure.read_table(path, needed)
    except measure.MeasureError as err:
        raise ModelError(str(err))


def agree(folder, header, netlist, vdd, blocks, before):
    root = os.getcwd()
    deck = os.path.join(folder, "agree.sp")
    with open(deck, "w") as f:
        f.write(converter_deck(header, netlist, meta.kit_file(folder, netlist), root, vdd))
    cpu = run_batch(deck, folder, os.path.join(folder, "agree.log"))
    table = read_table(os.path.join(folder, "agree.txt"), ["time"] + AGREE_SAVED)
    transistors = converter_searches(table, vdd)
    print(f"converter run: {AGREE_EDGES} edges, {cpu:.1f} s of CPU")

    parameters, results = os.path.join(folder, "agree_parameters.txt"), os.path.join(folder, "agree_results.txt")
    write_parameters(parameters, model_parameters(blocks), agree_stimulus())
    rows = run_model(folder, root, parameters, results)
    report_agreement(rows, transistors)
    error, modelled, measured, count = agreement(rows, transistors)
    print(f"mean search over {count} conversions: model {modelled:.3f} ns, transistors {measured:.3f} ns")
    print(f"transistor_flash_fraction = {np.mean([t['flash'] for t in transistors]):.4f}")
    print(f"bs_time_error_signed_pct = {error:.2f}")
    print(f"bs_time_error_pct = {abs(error):.2f}")
    print(f"cpu_s = {cpu_of_children() - before + sum(os.times()[:2]):.1f}")
    return 0


def report_agreement(rows, transistors):
    """Each edge as the transistors and the model converted it, and the flashes' mean beside."""
    model = {r["edge"]: r for r in rows}

    def outcome(mode, killed, done):
        return f"{mode}, " + ("killed" if killed else f"DONE {done:.3f} ns")

    for t in transistors:
        m = model.get(t["edge"])
        print(f"edge {t['edge']}: input {t['input'] * 1e3:+.1f} mV; transistors "
              + outcome("flash" if t["flash"] else "search", t["killed"], t["search_ns"])
              + f" (GO {t['go_ns']:.3f} ns, GO falls {t['off_ns']:.3f} ns); model "
              + (outcome("flash" if m["flash"] else "search", m["killed"], m["search_ns"]) if m else "none"))
    flashes = [(model[t["edge"]]["search_ns"], t["search_ns"]) for t in transistors
               if t["edge"] in model and t["flash"] and not t["killed"] and model[t["edge"]]["flash"]
               and not model[t["edge"]]["killed"]]
    if flashes:
        modelled, measured = np.array(flashes).T
        print(f"mean flash, CLK pin to DONE, over {len(flashes)} conversions: model {modelled.mean():.3f} ns, "
              f"transistors {measured.mean():.3f} ns ({100 * (modelled.mean() / measured.mean() - 1):+.2f}%)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model of the converter from block benches")
    parser.add_argument("--stage", choices=["array", "th", "loop", "all"], default="all")
    parser.add_argument("--agree", action="store_true", help="mean search time against the transistors")
    args = parser.parse_args(argv)
    before = cpu_of_children()
    try:
        folder = environment("SIGNOFF_DIR")
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd, vcm = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VCM"))
        if args.stage == "array":
            array_parameters(folder, header, netlist, vdd, vcm)
            return 0
        if args.stage == "th":
            print(th_parameters(folder, header, netlist, vdd, vcm))
            return 0
        if args.stage == "loop":
            print(loop_parameters(folder, header, netlist, vdd, vcm))
            return 0

        # BLOCK BENCHES
        blocks = block_parameters(folder, header, netlist, vdd, vcm, print)

        if args.agree:
            return agree(folder, header, netlist, vdd, blocks, before)

        # MODEL
        parameters, results = os.path.join(folder, "model_parameters.txt"), os.path.join(folder, "model_results.txt")
        write_parameters(parameters, model_parameters(blocks), enob_stimulus(blocks["segments"]))
        figures = enob_figures(run_model(folder, os.getcwd(), parameters, results))
        mean = figures["mean_search_ns"]
        print(f"model record: {RECORD} samples, {CYCLES} cycles, {figures['killed']} conversions killed, mean search "
              + (f"{mean:.3f} ns from the CLK pin to DONE" if mean is not None else "none, every conversion a flash"))
        if mean is not None:
            print(f"search_mean_ns = {mean:.4f}")
        print(f"enob = {figures['enob']:.4f}")
        print(f"flash_fraction = {figures['flash_fraction']:.4f}")
        print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.4f}")
        print(f"lost_samples = {figures['lost_samples']}")
        print(f"cpu_s = {cpu_of_children() - before + sum(os.times()[:2]):.1f}")
    except (ModelError, meta.MetaError, measure.MeasureError, spectrum.SpectrumError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
