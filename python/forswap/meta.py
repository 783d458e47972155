import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from forswap import measure

LSB = measure.LSB
COMPARATORS = range(1, 16)
CHANNELS = ("a", "b")

# BLOCK SEARCH
FIRST_STEP = 0.001  # first coarse step away from the start, doubled at each further one
BRACKET = 0.0005    # final bracket, so the trip is known to 0.25 mV
REACH = 0.1         # farthest trip looked for from the ideal threshold, two LSB
LEVEL_OFFSET = 0.0005
WAKE_LEVEL = -0.375     # code 0 centre, next to the first level
LAST_LEVEL = 0.375      # code 15 centre, while the last codes come out
PERIOD = 3e-9           # long enough for the drawn comparator to decide at 1 mV at ss_hot
FIRE_AT = 0.1e-9
FIRE_WIDTH = 2.1e-9
READ_AT = FIRE_AT + FIRE_WIDTH - 0.05e-9
SWITCH_AT = FIRE_AT + FIRE_WIDTH + 0.25e-9


class MetaError(Exception):
    pass


def ideal_threshold(k):
    return (k - 8) * LSB


def decision(margin, vdd):
    """+1 where DP won (input above the trip), -1 where DN won, 0 while the comparator is unresolved."""
    if not np.isfinite(margin):
        raise MetaError(f"decision margin {margin} is not a number")
    if margin > vdd / 2:
        return 1
    if margin < -vdd / 2:
        return -1
    return 0


class TripSearch:
    """One comparator on one channel. Coarse steps away from the start, each twice the one before,
    until the decision turns, then halving down to the final bracket."""

    def __init__(self, channel, comparator, start=None, first_step=FIRST_STEP, bracket=BRACKET, reach=REACH):
        if channel not in CHANNELS or comparator not in COMPARATORS:
            raise MetaError(f"no comparator {comparator} on channel {channel!r}")
        self.channel, self.comparator = channel, comparator
        self.ideal = ideal_threshold(comparator)
        self.step, self.bracket, self.reach = first_step, bracket, reach
        self.level = self.ideal if start is None else start
        if abs(self.level - self.ideal) > reach:
            raise MetaError(f"comparator {self.name}: start {self.level * 1e3:+.2f} mV is out of reach")
        self.low = None      # highest level read low
        self.high = None     # lowest level read high
        self.steps = []
        self.unresolved = 0

    @property
    def name(self):
        return f"{self.comparator}{self.channel.upper()}"

    @property
    def done(self):
        return self.low is not None and self.high is not None and self.high - self.low <= self.bracket * (1 + 1e-9)

    def record(self, result):
        if self.done:
            raise MetaError(f"comparator {self.name} fired after its search ended")
        if result not in (-1, 0, 1):
            raise MetaError(f"decision {result!r} is none of -1, 0, 1")
        level = self.level
        self.steps.append((level, result))
        # An unresolved read means the input sat within a small fraction of a millivolt of the trip.
        if result == 0:
            self.unresolved += 1
            self.low = self.high = level
            return
        if result > 0:
            self.high = level
        else:
            self.low = level
        if self.low is not None and self.high is not None:
            self.level = (self.low + self.high) / 2
            return
        bound = self.ideal - result * self.reach
        if result * (level - bound) <= 1e-12:
            raise MetaError(f"comparator {self.name} did not trip within {self.reach * 1e3:.0f} mV of its ideal threshold")
        self.level = level - result * self.step
        if result * (self.level - bound) < 0:
            self.level = bound
        self.step *= 2

    @property
    def trip(self):
        if not self.done:
            raise MetaError(f"comparator {self.name} has no trip point yet")
        return (self.low + self.high) / 2


def side(channel, comparator):
    """+1 where the level goes above the trip, -1 below: B above and A below on odd thresholds."""
    if channel not in CHANNELS or comparator not in COMPARATORS:
        raise MetaError(f"no comparator {comparator} on channel {channel!r}")
    return 1 if (channel == "b") == (comparator % 2 == 1) else -1


def conversion_order():
    """The order of the levels in the converter, channel B first as at the first edge after EN."""
    return [(channel, k) for k in COMPARATORS for channel in ("b", "a")]


def predicted(found, channel, comparator, reach=REACH):
    """Where a search starts: the same comparator's trip on the other channel moved by the mean
    difference between the channels so far, or else a straight line through the channel's own
    trips where it fits them within 2 mV (a systematic gain error), or else their mean offset."""
    ideal = ideal_threshold(comparator)
    other = "a" if channel == "b" else "b"
    if (other, comparator) in found:
        pairs = [found[(channel, k)] - found[(other, k)] for k in COMPARATORS
                 if (channel, k) in found and (other, k) in found]
        guess = found[(other, comparator)] + (float(np.mean(pairs)) if pairs else 0.0)
    else:
        own = [(ideal_threshold(k), trip) for (where, k), trip in found.items() if where == channel]
        guess = ideal
        if own:
            x, y = np.array(own).T
            guess = ideal + float(np.mean(y - x))
        if len(own) >= 3:
            slope, offset = np.polyfit(x, y - x, 1)
            if np.sqrt(np.mean((y - x - offset - slope * x) ** 2)) < 0.002:
                guess = ideal + offset + slope * ideal
    return float(np.clip(guess, ideal - reach / 2, ideal + reach / 2))


def search_array(fire, hold, start_level, offset=LEVEL_OFFSET, order=None, limit=600, **settings):
    """Finds each trip in the order of the conversions, one firing a period. While a comparator is
    searched, the other channel holds the level that it will hold in the converter, which is that
    of the conversion before. fire(channel, comparator, level) returns the decision and
    hold(channel, level) sets the held input of a channel."""
    order = conversion_order() if order is None else order
    if len(set(order)) != len(order):
        raise MetaError("a comparator is searched twice on one channel")
    held = dict.fromkeys(CHANNELS, start_level)
    found, periods = {}, 0
    for channel, k in order:
        other = "a" if channel == "b" else "b"
        hold(other, held[other])
        trips = {key: done.trip for key, done in found.items()}
        search = TripSearch(channel, k, predicted(trips, channel, k, settings.get("reach", REACH)), **settings)
        # The first firing after a long rest was slow at ss_hot (outputs 0.3 to 0.8 V apart at the
        # read), so it is thrown away and every step follows a firing of the same comparator.
        fire(channel, k, search.level)
        periods += 1
        while not search.done:
            periods += 1
            if periods > limit:
                raise MetaError(f"trip search still running after {limit} firing periods")
            search.record(fire(channel, k, search.level))
        found[(channel, k)] = search
        held[channel] = search.trip + side(channel, k) * offset
    return found, periods


# NGSPICE IN PIPE MODE
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|no such vector|Too (few|many) parameters for subcircuit|"
                    r"PPerror|Message: .*(failed to|cannot open|mismatched)")


class Session:
    """ngspice reading commands from a pipe. Every answer is read up to a marker that it echoes."""

    def __init__(self, deck, folder, log, program=("stdbuf", "-oL", "ngspice", "-p")):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen([*program, deck], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set num_threads=1")

    def command(self, *lines):
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            for line in lines:
                self.process.stdin.write(line + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MetaError("ngspice has quit; see its log")
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MetaError("ngspice stopped before it answered; see its log")
            self.log.write(line)
            if line.strip() == marker:
                break
            answer.append(line.rstrip("\n"))
        wrong = [line for line in answer if ERRORS.search(line)]
        if wrong:
            self.log.flush()
            raise MetaError(f"ngspice: {wrong[0].strip()}")
        return answer

    def values(self, tag, *expressions):
        """Evaluates each expression with let and echoes them on one line."""
        names = [f"m{n}" for n in range(len(expressions))]
        lines = [f"let {name} = {expression}" for name, expression in zip(names, expressions)]
        answer = self.command(*lines, f"echo {tag} " + " ".join(f"$&{name}" for name in names))
        for line in answer:
            words = line.split()
            if words and words[0] == tag:
                try:
                    found = [float(word) for word in words[1:]]
                except ValueError:
                    break
                if len(found) == len(expressions):
                    return found
                break
        raise MetaError(f"ngspice did not echo {tag} with {len(expressions)} numbers")

    def advance(self, until):
        self.command("delete all", f"stop when time > {until:.12e}", "resume")
        reached = self.values("@time", "time[length(time)-1]")[0]

        # The stop time goes over as text, so the check allows for its rounding.
        if reached < until * (1 - 1e-9):
            raise MetaError(f"transient ended at {reached:.4e} s, before {until:.4e} s")

    def close(self):
        try:
            self.command("quit")
        except MetaError:
            pass
        try:
            self.process.stdin.close()
        except OSError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


def last(node):
    return f"v({node})[length(v({node}))-1]"


# BLOCK DECK
FIRING = """\
* FIRING GATE
* An inverter pair stands in for the firing gate: inner stage and output stage as in sg13g2_and2_2.
.subckt firing IN CK VDD VSS
Xp1 mid IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
Xn1 mid IN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xp2 CK mid VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1 as=0.7616p ad=0.4256p ps=5.84u pd=3u
Xn2 CK mid VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
Cwire CK VSS 8f
.ends firing
"""


def block_deck(header, netlist):
    lines = ["Forswap trip points of every comparator on both channels",
             f'.include "{header}"', f'.include "{netlist}"', ".options klu", "",
             "* SUPPLIES AND REFERENCES",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             "Vrefp refp_src 0 {vrefp}", "Rrefp refp_src VREFP 25",
             "Vrefn refn_src 0 {vrefn}", "Rrefn refn_src VREFN 25",
             "Ven en_src 0 {vdd}", "Ren en_src EN 100", "",
             "* HELD INPUTS"]
    for node in ("HAP", "HAN", "HBP", "HBN"):
        lines += [f"V{node.lower()} {node.lower()}_src 0 {{vcm}}", f"R{node.lower()} {node.lower()}_src {node} 25",
                  f"C{node.lower()} {node} 0 3p"]
    lines += ["", FIRING]
    fire = f"PULSE(0 {{vdd}} {FIRE_AT:.4g} 50p 50p {FIRE_WIDTH - 50e-12:.4g} {PERIOD:.4g})"
    lines.append(f"Vfire fire 0 {fire}")
    for channel in CHANNELS:
        for k in COMPARATORS:
            lines += [f"Vsel{channel}{k} sel{channel}{k} 0 0",
                      f"Bfire{channel}{k} f{channel}{k} 0 V = v(fire)*v(sel{channel}{k})",
                      f"Xf{channel}{k} f{channel}{k} CK{channel.upper()}{k} VDD VSS firing"]
    cka = " ".join(f"CKA{k}" for k in COMPARATORS)
    ckb = " ".join(f"CKB{k}" for k in COMPARATORS)
    dp = " ".join(f"DP{k}" for k in COMPARATORS)
    dn = " ".join(f"DN{k}" for k in COMPARATORS)
    lines += ["", "* ARRAY", f"Xarray {cka}", f"+ {ckb}", "+ HAP HAN HBP HBN VREFP VREFN EN", f"+ {dp}", f"+ {dn}",
              "+ VDD VSS forswap_array", "", "* OUTPUT LOADS",
              "* Two sg13g2 gate inputs and 10 fF of wire on every decision output."]
    lines += [f"C{side}{k} {side.upper()}{k} 0 16f" for k in COMPARATORS for side in ("dp", "dn")]
    lines += [".end", ""]
    return "\n".join(lines)


class ArrayBench:
    """The block deck driven one firing a period. Held levels are moved while the last comparator
    fired is still latched, and the fire selection while every fire line is low."""

    def __init__(self, session, vdd, vcm, stop, journal=None):
        self.session, self.vdd, self.vcm, self.journal = session, vdd, vcm, journal
        self.period = 0
        self.selected = None
        session.command("save " + " ".join(f"v(dp{k}) v(dn{k})" for k in COMPARATORS),
                        "stop when time > 0.05n", f"tran 50p {stop:.6e} 0 100p")

    def hold(self, channel, level):
        plus, minus = {"a": ("vhap", "vhan"), "b": ("vhbp", "vhbn")}[channel]
        self.session.command(f"alter {plus} dc = {self.vcm + level / 2:.9f}", f"alter {minus} dc = {self.vcm - level / 2:.9f}")

    def fire(self, channel, comparator, level):
        self.hold(channel, level)
        # Period 0 fires nothing, and gives the first levels time to settle.
        self.period += 1
        self.session.advance((self.period - 1) * PERIOD + SWITCH_AT)
        wanted = f"{channel}{comparator}"
        if wanted != self.selected:
            changes = [f"alter vsel{self.selected} dc = 0"] if self.selected else []
            self.session.command(*changes, f"alter vsel{wanted} dc = 1")
            self.selected = wanted
        self.session.advance(self.period * PERIOD + READ_AT)
        margin = self.session.values("@read", f"{last(f'dp{comparator}')} - {last(f'dn{comparator}')}")[0]
        if self.journal:
            self.journal.write(f"{self.period} {channel} {comparator} {level * 1e3:.4f} {margin:.4f}\n")
        return decision(margin, self.vdd)


# CONVERTER
TCLK = 4e-9
EN_AT = 1e-9
# The ladder starts from power-down and takes about 50 ns to settle within 0.1 mV at tt, so the
# clock is held until then rather than spending converter cycles on it.
FIRST_EDGE = 60e-9
# A level changes well after the edge before it: the internal CK lags the pin by 0.3 to 0.5 ns
# and the hold switch opens after that, so a change 0.3 ns after the pin reached the held sample.
LEVEL_CHANGE = 1.2e-9   # after the edge before the one that samples the level
WAKE_EDGES = 2
LATENCY = measure.LATENCY
SAVED = (["clk", "vinp_s", "vinn_s", "en", "valid", "flash"] + [f"code{b}" for b in range(4)]
         + ["xadc.ck", "xadc.odd", "xadc.hap", "xadc.han", "xadc.hbp", "xadc.hbn"]
         + [f"xadc.ck{channel}{k}" for channel in CHANNELS for k in COMPARATORS]
         + [f"xadc.{side}{channel}{k}" for channel in CHANNELS for side in ("p", "n") for k in COMPARATORS]
         + [f"xadc.{flag}{channel}" for channel in CHANNELS for flag in ("ran", "m")])


@dataclass
class Edge:
    channel: str     # the channel planned to sample it, or None for a wake or closing edge
    comparator: int
    level: float     # differential input, volts


def plan_edges(levels, order, wake=WAKE_EDGES, tail=0):
    """Wake edges, then one edge a planned level in the order given, then edges that let the last codes out."""
    edges = [Edge(None, None, WAKE_LEVEL) for _ in range(wake)]
    edges += [Edge(channel, k, levels[(channel, k)]) for channel, k in order]
    edges += [Edge(None, None, LAST_LEVEL) for _ in range(tail)]
    planned = [edge.channel for edge in edges[wake:len(edges) - tail]]
    expected = ["b" if (wake + n) % 2 == 0 else "a" for n in range(len(planned))]
    if planned != expected:
        raise MetaError("the planned levels do not alternate B, A from the first edge after EN")
    return edges


def pwl(name, node, sign, edges, vcm, first=FIRST_EDGE, period=TCLK):
    """Level j holds from LEVEL_CHANGE after edge j - 1 to LEVEL_CHANGE after edge j."""
    terms = [(0.0, edges[0].level)]
    for j in range(1, len(edges)):
        change = first + (j - 1) * period + LEVEL_CHANGE
        terms += [(change, edges[j - 1].level), (change + 50e-12, edges[j].level)]
    words = [f"{t * 1e9:.4f}n {vcm + sign * level / 2:.7f}" for t, level in terms]
    lines, line = [], f"{name} {node} 0 PWL("
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    return "\n".join(lines + [line.rstrip() + ")"])


def kit_cells(netlist, library):
    """The kit's cells that the netlist does not define, for the levels above the listed blocks."""
    with open(netlist) as f:
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", f.read())}
    with open(library) as f:
        text = f.read()
    blocks = re.findall(r"(?ims)^\.subckt\s.*?^\.ends\b[^\n]*", text)
    if not blocks:
        raise MetaError(f"{library} holds no cell")
    return "\n".join(block for block in blocks if block.split()[1].lower() not in defined) + "\n"


def whole_converter_deck(title, header, netlist, kit, root, vdd, inputs, first, stop, saved, table):
    """A deck of forswap_adc in the benches' fixture, its clock held until first."""
    pulse = f"[ 0 {vdd} {first * 1e9:.4f}n 50p 50p {TCLK / 2 * 1e9 - 0.05:.4f}n {TCLK * 1e9:.4f}n ]"
    # xtrtol keeps the truncation tolerance of the block benches with the controller in the circuit,
    # as in the adc_ decks.
    lines = [title,
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"',
             f'.include "{root}/spice/forswap_adc.spice"', f'.include "{root}/benches/adc_fixture.spi"',
             f'.model forswap_ctrl_lib d_cosim simulation="{root}/build/ctrl/forswap_ctrl_cosim.so" delay={{tlogic}}',
             ".options klu", f".param tclk={TCLK * 1e9:.4f}n ten={EN_AT * 1e9:.4f}n", "",
             "* INPUT", *inputs, "",
             f".tran 50p {stop * 1e9:.4f}n",
             ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
             "* The clock starts once the ladder has settled.",
             f"alter @vclk[pulse] = {pulse}",
             "save " + " ".join(f"v({node})" for node in saved),
             "run", "rusage time",
             f"wrdata {table} " + " ".join(f"v({node})" for node in saved),
             ".endc", ".end", ""]
    return "\n".join(lines)


def converter_deck(header, netlist, kit, root, vdd, vcm, edges, stop):
    inputs = [pwl("Vinp", "VINP_S", 1, edges, vcm), pwl("Vinn", "VINN_S", -1, edges, vcm)]
    return whole_converter_deck("Forswap conversions near the trip points", header, netlist, kit, root, vdd,
                                inputs, FIRST_EDGE, stop, SAVED, "waves.txt")


def run_batch(deck, folder, log):
    before = cpu_of_children()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as f:
        wrong = [line.strip() for line in f if ERRORS.search(line)]
    if done.returncode != 0 or wrong:
        raise MetaError(f"ngspice on {os.path.basename(deck)}: " + (wrong[0] if wrong else f"exit {done.returncode}"))
    return cpu_of_children() - before


def kit_file(folder, netlist):
    """kit_cells.spice in the folder: the kit's cells that the netlist does not define."""
    kit = os.path.join(folder, "kit_cells.spice")
    library = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(kit, "w") as f:
        f.write(kit_cells(netlist, library))
    return kit


def convert(folder, name, header, netlist, root, vdd, vcm, edges, stop):
    deck, kit = os.path.join(folder, f"{name}.sp"), kit_file(folder, netlist)
    with open(deck, "w") as f:
        f.write(converter_deck(header, netlist, kit, root, vdd, vcm, edges, stop))
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    cpu = run_batch(deck, sub, os.path.join(folder, f"{name}.log"))
    return read_waves(os.path.join(sub, "waves.txt")), cpu


def read_waves(path):
    try:
        return measure.read_table(path, ["time"] + SAVED)
    except measure.MeasureError as err:
        raise MetaError(str(err))


# WAVEFORMS
@dataclass
class Sample:
    """One sampling edge as the converter saw it."""
    pin: float       # CLK pin rising edge
    rise: float      # internal CK rising edge, the controller's t(k)
    channel: str
    vin: float


def samples(table, vdd, count):
    """The first count sampling edges, each with the channel that ODD named before it."""
    t, half = table["time"], vdd / 2
    pins = measure.crossings(t, table["clk"], half)
    rises = measure.crossings(t, table["xadc.ck"], half)
    if len(pins) < count:
        raise MetaError(f"{len(pins)} clock edges in the record, {count} planned")
    vin = table["vinp_s"] - table["vinn_s"]
    found = []
    for pin in pins[:count]:
        after = rises[(rises > pin) & (rises < pin + TCLK / 2)]
        if len(after) == 0:
            raise MetaError(f"no internal clock edge within half a period of the pin edge at {pin * 1e9:.3f} ns")
        odd = measure.sample_at(t, table["xadc.odd"], after[0] - 50e-12) > half
        found.append(Sample(float(pin), float(after[0]), "a" if odd else "b", float(measure.sample_at(t, vin, pin))))
    return found


def bank(table, channel, when, vdd):
    """The bank's latches as the controller reads them at one instant: {k: (P, N)}, RAN and M."""
    t, half = table["time"], vdd / 2

    def bit(node):
        return bool(measure.sample_at(t, table[f"xadc.{node}"], when) > half)

    return ({k: (bit(f"p{channel}{k}"), bit(f"n{channel}{k}")) for k in COMPARATORS},
            bit(f"ran{channel}"), bit(f"m{channel}"))


def open_comparators(decisions, flash):
    """The comparators that the deadline rule has to decode: in a search the first unresolved one on
    the path, in a flash every unresolved one."""
    if set(decisions) != set(COMPARATORS):
        raise MetaError("a bank reading lacks comparators")
    if flash:
        return [k for k in COMPARATORS if not any(decisions[k])]
    k, step = 8, 4
    while True:
        high, low = decisions[k]
        if not (high or low):
            return [k]
        if step == 0:
            return []
        k = k + step if high else k - step
        step //= 2


def deadline_cycles(table, chosen, vdd):
    """For each chosen sample, whether the deadline rule decoded it and whether it was forced. The
    controller reads the bank at the next rising edge and again at the falling edge after it."""
    t, half = table["time"], vdd / 2
    rises = measure.crossings(t, table["xadc.ck"], half)
    falls = measure.crossings(t, table["xadc.ck"], half, rising=False)
    late, forced = [], []
    for sample in chosen:
        later = rises[rises > sample.rise + TCLK / 4]
        if len(later) == 0:
            raise MetaError(f"no clock edge after the sample at {sample.rise * 1e9:.3f} ns")
        after = falls[falls > later[0]]
        if len(after) == 0:
            raise MetaError(f"no deadline after the edge at {later[0] * 1e9:.3f} ns")
        decisions, ran, flash = bank(table, sample.channel, later[0], vdd)
        waiting = open_comparators(decisions, flash) if ran else []
        late.append(bool(waiting))
        if waiting:
            decisions, _, _ = bank(table, sample.channel, after[0], vdd)
            forced.append(any(not any(decisions[k]) for k in waiting))
        else:
            forced.append(False)
    return late, forced


def held_at_fire(table, sample, comparator, vdd):
    """The held differential of the sample's channel when its comparator's fire line rose, or None."""
    t = table["time"]
    fires = measure.crossings(t, table[f"xadc.ck{sample.channel}{comparator}"], vdd / 2)
    fires = fires[(fires > sample.pin) & (fires < sample.pin + 2 * TCLK)]
    if len(fires) == 0:
        return None
    plus, minus = {"a": ("hap", "han"), "b": ("hbp", "hbn")}[sample.channel]
    return float(measure.sample_at(t, table[f"xadc.{plus}"] - table[f"xadc.{minus}"], fires[0]))


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def gear_deck(text):
    return text.replace(".options klu", ".options klu method=gear reltol=1e-4")


def with_gear_retry(run):
    # Gear integration with a tighter reltol costs about three times the CPU, so it is used only
    # to repeat a run that stopped on "timestep too small" (the extracted array's VREFP did).
    try:
        return run(False)
    except MetaError as err:
        if "Timestep too small" not in str(err):
            raise
        print("block bench repeated with gear integration: the trapezoidal run stopped on its step size")
        return run(True)


def seed_trips(folder, header, netlist, vdd, vcm, limit=600):
    return with_gear_retry(lambda gear: seed_trips_run(folder, header, netlist, vdd, vcm, limit, gear))


def seed_trips_run(folder, header, netlist, vdd, vcm, limit, gear):
    deck = os.path.join(folder, "trips.sp")
    text = block_deck(header, netlist)
    with open(deck, "w") as f:
        f.write(gear_deck(text) if gear else text)
    before = cpu_of_children()
    session = Session(deck, folder, os.path.join(folder, "trips.log"))
    try:
        with open(os.path.join(folder, "trips.txt"), "w") as journal:
            journal.write("period channel comparator level_mv margin_v\n")
            bench = ArrayBench(session, vdd, vcm, (limit + 2) * PERIOD, journal)
            found, periods = search_array(bench.fire, bench.hold, WAKE_LEVEL, limit=limit)
    finally:
        session.close()
    return found, periods, cpu_of_children() - before


def edge_time(index):
    return FIRST_EDGE + index * TCLK


def checked_samples(table, vdd, edges, count):
    seen = samples(table, vdd, count)
    for index, (sample, edge) in enumerate(zip(seen, edges)):
        if edge.channel and sample.channel != edge.channel:
            raise MetaError(f"edge {index + 1} after EN was sampled on channel {sample.channel.upper()}, "
                            f"planned on {edge.channel.upper()}")
    return seen


def held_offsets(table, vdd, edges):
    """Held minus input of each planned level as its own comparator fired: the pedestal and the kicks
    of the comparators that fired before it in the same conversion. None where it never fired."""
    planned = [index for index, edge in enumerate(edges) if edge.channel]
    seen = checked_samples(table, vdd, edges, planned[-1] + 1)
    offsets = {}
    for index in planned:
        edge, sample = edges[index], seen[index]
        held = held_at_fire(table, sample, edge.comparator, vdd)
        offsets[(edge.channel, edge.comparator)] = None if held is None else held - sample.vin
    return offsets


def trip_errors(trips, offsets):
    """Each trip point of the assembled converter against its ideal threshold: the input whose held
    value at the firing equals the comparator's own trip. None where the comparator never fired."""
    return {key: None if offsets.get(key) is None else trip - offsets[key] - ideal_threshold(key[1])
            for key, trip in trips.items()}


@dataclass
class Figures:
    bad: int
    late: int
    forced: int
    flash_fraction: float
    flash_bad: int
    off_levels: int
    side_misses: int


def judge(table, vdd, edges, trips, latency=LATENCY, tolerance=0.00075, report=print):
    """The figures of the level run. A level counts as placed when its channel held it within
    tolerance of the seeded trip as the comparator fired, which leaves 0.25 mV for the trip itself."""
    planned = [index for index, edge in enumerate(edges) if edge.channel]
    if not planned:
        raise MetaError("no planned level")
    seen = checked_samples(table, vdd, edges, planned[-1] + 1)
    end = table["time"][-1]
    pins, period, found = measure.conversions(table, vdd, latency)
    coded = {round(c.edge * 1e13): c for c in found}
    chosen = [seen[index] for index in planned]
    late, forced = deadline_cycles(table, chosen, vdd)
    falls = measure.crossings(table["time"], table["xadc.ck"], vdd / 2, rising=False)
    bad = flash_bad = flashes = converted = off = misses = 0
    for index, sample, is_late, is_forced in zip(planned, chosen, late, forced):
        edge = edges[index]
        if sample.pin + (latency + 0.75) * period >= end:
            raise MetaError(f"the code of edge {index + 1} can't show before the record ends")
        conversion = coded.get(round(sample.pin * 1e13))
        wrong = conversion is None or abs(conversion.error) > 1
        bad += wrong
        if conversion is not None:
            converted += 1
            flashes += conversion.flash
            flash_bad += conversion.flash and wrong
        held = held_at_fire(table, sample, edge.comparator, vdd)
        trip = trips[(edge.channel, edge.comparator)]
        placed = held is not None and abs(held - trip) <= tolerance
        off += not placed
        after = falls[falls > sample.rise + TCLK]
        decisions, _, _ = bank(table, sample.channel, after[0] if len(after) else end, vdd)
        high, low = decisions[edge.comparator]
        decided = 1 if high and not low else (-1 if low and not high else 0)
        misses += decided != side(edge.channel, edge.comparator)
        report(f"edge {index + 1} {edge.comparator}{edge.channel.upper()}: input {sample.vin * 1e3:+.3f} mV, "
               + (f"held {held * 1e3:+.3f} mV at its firing, " if held is not None else "comparator never fired, ")
               + f"trip {trip * 1e3:+.3f} mV, decision {decided:+d}, "
               + (f"code {conversion.code} (ideal {conversion.ideal}, {'flash' if conversion.flash else 'search'})"
                  if conversion else "no code")
               + (", deadline" if is_late else "") + (", forced" if is_forced else ""))
    if converted == 0:
        raise MetaError("no planned level gave a code")
    return Figures(bad, sum(late), sum(forced), flashes / converted, flash_bad, off, misses)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MetaError(f"{name} is not set; the bench runs under signoff, or with the same variables")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="near-threshold bench of the assembled converter")
    parser.add_argument("--stage", choices=["trips", "all"], default="all")
    args = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd, vcm = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VCM"))
        root = os.getcwd()

        # TRIP POINTS
        found, periods, cpu = seed_trips(folder, header, netlist, vdd, vcm)
        for channel, k in conversion_order():
            search = found[(channel, k)]
            print(f"trip {k}{channel.upper()}: {search.trip * 1e3:+.3f} mV, {1e3 * (search.trip - search.ideal):+.3f} mV "
                  f"from ideal, {len(search.steps)} firings, {search.unresolved} unresolved")
        print(f"trip search: {periods} firings, {cpu:.1f} s of CPU")
        if args.stage == "trips":
            print(f"trip_cpu_s = {cpu:.1f}")
            return 0
        trips = {key: search.trip for key, search in found.items()}

        # LEVELS
        # Each level sits at its seeded trip. The kicks of the comparators that fire before a level's
        # own comparator move its held sample, so the held offset at each firing gives that
        # threshold's place in the assembled converter.
        levels = {key: trip + side(*key) * LEVEL_OFFSET for key, trip in trips.items()}
        edges = plan_edges(levels, conversion_order(), tail=LATENCY + 2)
        last = max(index for index, edge in enumerate(edges) if edge.channel)
        stop = edge_time(last + LATENCY + 1.5)
        table, cpu_levels = convert(folder, "levels", header, netlist, root, vdd, vcm, edges, stop)
        figures = judge(table, vdd, edges, trips)
        errors = trip_errors(trips, held_offsets(table, vdd, edges))
        for (channel, k), error in sorted(errors.items(), key=lambda item: (item[0][1], item[0][0])):
            print(f"threshold {k}{channel.upper()} in the converter: "
                  + ("comparator never fired" if error is None else f"{error * 1e3:+.3f} mV from ideal"))
        cycles = (stop - FIRST_EDGE) / TCLK
        # A level held off its trip did not test its threshold, so bad_cycles is withheld and its
        # row fails as unmeasured. The trip errors come from every firing and stand apart from it.
        if figures.off_levels:
            print(f"bad_cycles withheld: {figures.off_levels} levels were held more than 0.75 mV from their "
                  "trip as the comparator fired, so the level run did not test every threshold")
        else:
            print(f"bad_cycles = {figures.bad}")
        print(f"deadline_cycles = {figures.late}")
        print(f"forced_cycles = {figures.forced}")
        print(f"flash_fraction = {figures.flash_fraction:.4f}")
        print(f"flash_bad_cycles = {figures.flash_bad}")
        print(f"off_levels = {figures.off_levels}")
        print(f"side_misses = {figures.side_misses}")
        print(f"cycles = {cycles:g}")
        unknown = [key for key, error in errors.items() if error is None]
        if unknown:
            print(f"trip_error_max_mv withheld: {len(unknown)} comparators never fired at their own level")
        else:
            print(f"trip_error_max_mv = {max(abs(error) for error in errors.values()) * 1e3:.3f}")
        print(f"cpu_s = {cpu + cpu_levels:.1f}")
    except (MetaError, measure.MeasureError) as err:
        print(f"meta: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
