"""Figures of a whole-converter run, from its waveform table."""
import argparse
import sys
from dataclasses import dataclass

import numpy as np

LSB = 0.05          # volts, differential
CODES = 16
LATENCY = 4         # cycles from the sampling edge to the edge that registers its code


class MeasureError(Exception):
    pass


@dataclass
class Conversion:
    edge: float      # sampling edge, seconds
    vin: float       # differential input at the edge
    code: int
    flash: bool
    shown: float     # rising edge of its VALID pulse

    @property
    def ideal(self):
        return ideal_code(self.vin)

    @property
    def error(self):
        return self.code - self.ideal


def ideal_code(vin):
    """Number of thresholds (k - 8) x LSB, k = 1..15, below the input."""
    return int(np.clip(np.floor(vin / LSB) + 8, 0, CODES - 1))


def column_name(vector):
    """ngspice's v(node) is read as node, and i(source) as i_source."""
    vector = vector.lower()
    if vector.startswith("v(") and vector.endswith(")"):
        return vector[2:-1]
    if vector.startswith("i(") and vector.endswith(")"):
        return "i_" + vector[2:-1]
    return vector


def read_table(path, needed):
    """Reads an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}")
    if not header or not rows:
        raise MeasureError(f"{path} holds no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows and header differ in width")
    names = [column_name(h) for h in header]
    table = {}
    for name in needed:
        if name not in names:
            raise MeasureError(f"{path} has no column {name}")
        table[name] = data[:, names.index(name)]
    if np.any(np.diff(table[needed[0]]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample_at(t, v, when):
    return np.interp(when, t, v)


def conversions(table, vdd, latency):
    """Pairs each VALID pulse with the sampling edge `latency` cycles before it."""
    t = table["time"]
    half = vdd / 2
    edges = crossings(t, table["clk"], half)
    if len(edges) < latency + 2:
        raise MeasureError("too few clock edges")
    period = float(np.median(np.diff(edges)))
    valid_rise = crossings(t, table["valid"], half)
    valid_fall = crossings(t, table["valid"], half, rising=False)
    vin = table["vinp_s"] - table["vinn_s"]
    found = []
    for rise in valid_rise:
        fall = valid_fall[valid_fall > rise]
        width = (fall[0] if len(fall) else t[-1]) - rise
        if width < period / 8:
            continue
        registered = np.nonzero(edges <= rise)[0]
        if len(registered) == 0 or registered[-1] < latency:
            raise MeasureError(f"VALID at {rise:.4g} s has no sampling edge {latency} cycles before it")
        edge = edges[registered[-1] - latency]
        middle = rise + width / 2
        bits = [sample_at(t, table[f"code{b}"], middle) > half for b in range(4)]
        code = sum(int(bit) << b for b, bit in enumerate(bits))
        flash = sample_at(t, table["flash"], middle) > half
        found.append(Conversion(edge, float(sample_at(t, vin, edge)), code, bool(flash), float(rise)))
    return edges, period, found


def lost_samples(edges, found, latency, period, end, start=None):
    """Sampling edges with no VALID code, or with a code more than 1 LSB from the ideal code of
    their sample, from the first edge that gave a code (or from start) to the last whose code
    can show by end."""
    shown_by_end = edges[edges + (latency + 0.75) * period < end]
    if start is not None:
        shown_by_end = shown_by_end[shown_by_end >= start - 1e-13]
    if len(shown_by_end) == 0:
        raise MeasureError("no sampling edge whose code can show in the record")
    if start is not None:
        expected = shown_by_end
    elif not found:
        return len(shown_by_end)
    else:
        expected = shown_by_end[np.searchsorted(shown_by_end, found[0].edge - 1e-13):]
    # The deadline rule bounds a converted sample to 1 LSB, so a worse code was not converted.
    coded = {round(c.edge * 1e13) for c in found}
    wrong = {round(c.edge * 1e13) for c in found if abs(c.error) > 1}
    return sum(1 for e in expected if round(e * 1e13) not in coded or round(e * 1e13) in wrong)


def missing_codes(found):
    return CODES - len({c.code for c in found})


def max_error_lsb(found):
    if not found:
        raise MeasureError("no conversion")
    return max(abs(c.error) for c in found)


def flash_fraction(found):
    if not found:
        raise MeasureError("no conversion")
    return sum(c.flash for c in found) / len(found)


def dnl(codes, lo=1, hi=CODES - 2):
    """DNL in LSB of the inner codes from a uniform-ramp code histogram."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)[lo:hi + 1].astype(float)
    if counts.sum() == 0:
        raise MeasureError("no inner codes")
    return counts / counts.mean() - 1


def enob(samples, codes_in_lsb_full_scale=CODES):
    """ENOB of a coherently sampled sine from its codes: SINAD by a least-squares sine fit."""
    y = np.asarray(samples, dtype=float)
    n = len(y)
    if n < 8:
        raise MeasureError("too few samples")
    spectrum = np.abs(np.fft.rfft(y - y.mean()))
    spectrum[0] = 0
    k = int(np.argmax(spectrum))
    phase = 2 * np.pi * k * np.arange(n) / n
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(n)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    fit = basis @ coef
    noise = np.sqrt(np.mean((y - fit) ** 2))
    amplitude = np.hypot(coef[0], coef[1])
    if noise == 0:
        return float("inf")
    sinad = 20 * np.log10(amplitude / np.sqrt(2) / noise)
    return (sinad - 1.76) / 6.02


def power(table, vdd, sources, start=None, stop=None):
    """Mean power of each supply current column between start and stop, counted at vdd."""
    t = table["time"]
    keep = (t >= (t[0] if start is None else start)) & (t <= (t[-1] if stop is None else stop))
    t = t[keep]
    if len(t) < 2 or t[-1] <= t[0]:
        raise MeasureError("empty time span")
    span = t[-1] - t[0]
    return {name: -vdd * np.trapezoid(table[name][keep], t) / span for name in sources}


def converting_power(table, vdd, sources):
    """Mean power over whole clock cycles from the second sampling edge on."""
    edges = crossings(table["time"], table["clk"], vdd / 2)
    if len(edges) < 3:
        raise MeasureError("too few clock edges for whole cycles")
    return power(table, vdd, sources, edges[1], edges[-1])


def enable_time(table, vdd):
    enable = crossings(table["time"], table["en"], vdd / 2)
    if len(enable) == 0:
        raise MeasureError("EN never rises")
    return enable[0]


def record_start(table, edges, vdd, cycles):
    """The sampling edge `cycles` rising edges after EN rises (the first edge after EN is 1)."""
    if cycles < 1:
        raise MeasureError("a record starts at the first edge after EN or later")
    after = edges[edges > enable_time(table, vdd)]
    if len(after) < cycles:
        raise MeasureError(f"fewer than {cycles} clock edges after EN")
    return after[cycles - 1]


def first_good_cycle(table, edges, found, vdd):
    """Clock edges from EN rising to the VALID pulse of the first code within 1 LSB."""
    t0 = enable_time(table, vdd)
    for conversion in found:
        if abs(conversion.error) <= 1:
            return int(np.sum((edges > t0) & (edges <= conversion.shown)))
    raise MeasureError("no code within 1 LSB")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ramp", "sine", "power", "wake", "pd", "scaling"])
    parser.add_argument("table")
    parser.add_argument("slow_table", nargs="?", help="scaling: the run at the lower clock rate")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--latency", type=int, default=LATENCY)
    parser.add_argument("--supplies", default="i_vdd,i_vrp")
    parser.add_argument("--prefix", default="")
    parser.add_argument("--record-from", type=int, metavar="CYCLES",
                        help="sine: judge only the samples from this rising edge after EN on")
    args = parser.parse_args(argv)
    base = ["time", "clk", "vinp_s", "vinn_s", "valid", "flash"] + [f"code{b}" for b in range(4)]
    supplies = args.supplies.split(",")
    try:
        if args.kind == "pd":
            table = read_table(args.table, ["time"] + supplies)
            # the last 80% of the record, after the start-up
            t = table["time"]
            each = power(table, args.vdd, supplies, t[0] + 0.2 * (t[-1] - t[0]), t[-1])
            print(f"idd_ua = {sum(each.values()) / args.vdd * 1e6:.4f}")
            return 0
        if args.kind == "scaling":
            if not args.slow_table:
                raise MeasureError("scaling needs the table of the slower run too")
            fast = converting_power(read_table(args.table, ["time", "clk"] + supplies), args.vdd, supplies)
            slow = converting_power(read_table(args.slow_table, ["time", "clk"] + supplies), args.vdd, supplies)
            print(f"power_fast_mw = {sum(fast.values()) * 1e3:.4f}")
            print(f"power_slow_mw = {sum(slow.values()) * 1e3:.4f}")
            print(f"power_ratio_pct = {100 * sum(slow.values()) / sum(fast.values()):.2f}")
            return 0
        if args.record_from is not None and args.kind != "sine":
            raise MeasureError("--record-from is for a sine")
        extra = supplies if args.kind == "power" else []
        if args.kind == "wake" or args.record_from is not None:
            extra = extra + ["en"]
        table = read_table(args.table, base + extra)
        edges, period, found = conversions(table, args.vdd, args.latency)
        start = None
        if args.record_from is not None:
            start = record_start(table, edges, args.vdd, args.record_from)
            found = [c for c in found if c.edge >= start - 1e-13]
        p = args.prefix
        if args.kind == "wake":
            print(f"first_code_cycles = {first_good_cycle(table, edges, found, args.vdd)}")
            return 0
        print(f"{p}conversions = {len(found)}")
        print(f"{p}lost_samples = {lost_samples(edges, found, args.latency, period, table['time'][-1], start)}")
        print(f"{p}max_error_lsb = {max_error_lsb(found)}")
        print(f"{p}flash_fraction = {flash_fraction(found):.4f}")
        if args.kind == "ramp":
            print(f"missing_codes = {missing_codes(found)}")
        if args.kind == "power":
            each = converting_power(table, args.vdd, supplies)
            for name, value in each.items():
                print(f"{p}power_{name}_mw = {value * 1e3:.4f}")
            print(f"{p}power_mw = {sum(each.values()) * 1e3:.4f}")
        for n, c in enumerate(found):
            print(f"sample {n}: edge {c.edge * 1e9:.3f} ns vin {c.vin * 1e3:.1f} mV code {c.code} "
                  f"ideal {c.ideal} error {c.error} {'flash' if c.flash else 'search'}")
    except MeasureError as err:
        print(f"measure: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
