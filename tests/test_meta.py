import numpy as np
import pytest

from forswap import meta

MV = 1e-3


def comparator(trips, log=None):
    """A noiseless array: DP wins above the trip, and a level on the trip is left unresolved."""

    def fire(channel, k, level):
        if log is not None:
            log.append(("fire", channel, k, level))
        trip = trips[(channel, k)]
        return 0 if abs(level - trip) < 1e-9 else (1 if level > trip else -1)

    return fire


def every_trip(offset):
    return {(channel, k): meta.ideal_threshold(k) + offset(channel, k) for channel in meta.CHANNELS for k in meta.COMPARATORS}


# TRIP SEARCH
def test_ideal_thresholds():
    assert meta.ideal_threshold(1) == pytest.approx(-0.35)
    assert meta.ideal_threshold(8) == 0
    assert meta.ideal_threshold(15) == pytest.approx(0.35)


def test_decision_from_margin():
    assert meta.decision(1.19, 1.2) == 1
    assert meta.decision(-1.19, 1.2) == -1
    assert meta.decision(0.2, 1.2) == 0
    with pytest.raises(meta.MetaError):
        meta.decision(float("nan"), 1.2)


def test_search_near_ideal_takes_three_firings():
    search = meta.TripSearch("a", 8)
    fire = comparator({("a", 8): 0.3 * MV})
    while not search.done:
        search.record(fire("a", 8, search.level))
    assert [level / MV for level, _ in search.steps] == pytest.approx([0, 1, 0.5])
    assert [result for _, result in search.steps] == [-1, 1, 1]
    assert search.trip == pytest.approx(0.25 * MV)


@pytest.mark.parametrize("offset_mv", [-40.3, -13.1, -2.6, -0.2, 0.1, 0.9, 7.7, 22.4, 62.9])
def test_search_finds_the_trip_to_a_quarter_millivolt(offset_mv):
    trip = meta.ideal_threshold(3) + offset_mv * MV
    search = meta.TripSearch("b", 3)
    fire = comparator({("b", 3): trip})
    while not search.done:
        search.record(fire("b", 3, search.level))
    assert abs(search.trip - trip) <= 0.25 * MV
    assert search.high - search.low <= 0.5 * MV + 1e-12
    assert search.low <= trip <= search.high


def test_search_counts_coarse_steps_then_halvings():
    # 9.6 mV above: 0 1 3 7 15 mV coarse, then 11 9 10 9.5 mV
    search = meta.TripSearch("a", 12)
    fire = comparator({("a", 12): 0.2096})
    while not search.done:
        search.record(fire("a", 12, search.level))
    assert [round((level - 0.2) / MV, 3) for level, _ in search.steps] == [0, 1, 3, 7, 15, 11, 9, 10, 9.5]
    assert search.trip == pytest.approx(0.20975)


def test_unresolved_read_ends_the_search_on_that_level():
    search = meta.TripSearch("a", 5)
    fire = comparator({("a", 5): -0.149})
    while not search.done:
        search.record(fire("a", 5, search.level))
    assert search.unresolved == 1
    assert search.trip == pytest.approx(-0.149)


@pytest.mark.parametrize("offset_mv", [70.3, -99.8])
def test_search_reaches_two_lsb(offset_mv):
    trip = -0.3 + offset_mv * MV
    search = meta.TripSearch("a", 2)
    fire = comparator({("a", 2): trip})
    while not search.done:
        search.record(fire("a", 2, search.level))
    assert abs(search.trip - trip) <= 0.25 * MV
    assert all(abs(level + 0.3) <= meta.REACH + 1e-12 for level, _ in search.steps)


@pytest.mark.parametrize("offset_mv", [100.4, -130])
def test_search_out_of_reach_fails(offset_mv):
    search = meta.TripSearch("a", 2)
    fire = comparator({("a", 2): -0.3 + offset_mv * MV})
    with pytest.raises(meta.MetaError, match="did not trip"):
        while not search.done:
            search.record(fire("a", 2, search.level))


@pytest.mark.parametrize("garbled", [2, None, 0.5, "1"])
def test_search_refuses_a_garbled_decision(garbled):
    with pytest.raises(meta.MetaError):
        meta.TripSearch("a", 8).record(garbled)


def test_search_refuses_unknown_comparator_and_early_trip():
    with pytest.raises(meta.MetaError):
        meta.TripSearch("c", 8)
    with pytest.raises(meta.MetaError):
        meta.TripSearch("a", 16)
    with pytest.raises(meta.MetaError, match="no trip point"):
        meta.TripSearch("a", 8).trip


# WHOLE ARRAY
def test_array_search_keeps_channels_apart():
    trips = every_trip(lambda channel, k: (3.1 if channel == "a" else -12.3) * MV * (1 if k % 3 else -1))
    found, periods = meta.search_array(comparator(trips), lambda channel, level: None, meta.WAKE_LEVEL)
    assert set(found) == set(trips)
    for key, search in found.items():
        assert abs(search.trip - trips[key]) <= 0.25 * MV, key
    # one unread firing ahead of each search
    assert periods == sum(len(search.steps) + 1 for search in found.values())


def test_array_search_holds_the_other_channel_at_the_level_before():
    trips = every_trip(lambda channel, k: (0.3 if channel == "a" else -0.7) * MV)
    log = []
    found, _ = meta.search_array(comparator(trips, log), lambda channel, level: log.append(("hold", channel, level)),
                                 meta.WAKE_LEVEL)
    holds = [entry for entry in log if entry[0] == "hold"]
    fires = [entry for entry in log if entry[0] == "fire"]
    assert holds[0] == ("hold", "a", meta.WAKE_LEVEL)
    # comparator 1 of B is searched first, then 1 of A with B held above its trip (odd: B above)
    assert fires[0][1:3] == ("b", 1)
    # the unread firing and the first step are both at the ideal threshold
    assert fires[0][3] == fires[1][3] == pytest.approx(meta.ideal_threshold(1))
    assert len(fires) == sum(len(search.steps) + 1 for search in found.values())
    assert holds[1][1] == "b"
    assert holds[1][2] == pytest.approx(found[("b", 1)].trip + 0.5 * MV)
    # then 2 of B with A held below its trip of comparator 1
    assert holds[2][1] == "a"
    assert holds[2][2] == pytest.approx(found[("a", 1)].trip - 0.5 * MV)
    assert len(holds) == 30


def test_prediction_from_the_other_channel_and_from_a_line():
    assert meta.predicted({}, "b", 3) == pytest.approx(-0.25)
    assert meta.predicted({("b", 1): -0.3462}, "b", 2) == pytest.approx(-0.2962)
    # B: 1, 2 and 3 on a line through 1.2 mV at 0 with a gain of -3%
    line = {("b", k): meta.ideal_threshold(k) * 0.97 + 1.2 * MV for k in (1, 2, 3)}
    assert meta.predicted(line, "b", 15) == pytest.approx(0.35 * 0.97 + 1.2 * MV)
    # the same three 5 mV apart from a line: their mean offset instead
    scattered = {("b", 1): -0.350 + 5 * MV, ("b", 2): -0.300 - 5 * MV, ("b", 3): -0.250 + 6 * MV}
    assert meta.predicted(scattered, "b", 15) == pytest.approx(0.35 + 2 * MV)
    # A of 3 from B of 3, moved by the mean A minus B of comparators 1 and 2 (+0.4 and +0.8 mV)
    both = {("b", 1): -0.3500, ("a", 1): -0.3496, ("b", 2): -0.3010, ("a", 2): -0.3002, ("b", 3): -0.2470}
    assert meta.predicted(both, "a", 3) == pytest.approx(-0.2470 + 0.6 * MV)
    # never more than half the reach from the ideal threshold
    assert meta.predicted({("b", 1): -0.250}, "b", 2) == pytest.approx(-0.300 + meta.REACH / 2)
    assert meta.predicted({("b", 1): -0.450}, "a", 1) == pytest.approx(-0.350 - meta.REACH / 2)


def test_prediction_saves_coarse_steps_on_a_gain_error():
    trips = every_trip(lambda channel, k: -0.0364 * meta.ideal_threshold(k) + (0.4137 if channel == "a" else -0.2291) * MV)
    found, periods = meta.search_array(comparator(trips), lambda channel, level: None, meta.WAKE_LEVEL)
    for key, search in found.items():
        assert abs(search.trip - trips[key]) <= 0.25 * MV, key
    assert len(found[("b", 1)].steps) == 9
    assert all(len(found[(channel, k)].steps) == 3 for channel in meta.CHANNELS for k in range(4, 16))
    assert periods == 130


def test_search_start_out_of_reach_fails():
    with pytest.raises(meta.MetaError, match="out of reach"):
        meta.TripSearch("a", 8, start=0.11)


def test_side_alternates_by_channel_and_threshold():
    assert meta.side("b", 1) == 1 and meta.side("a", 1) == -1
    assert meta.side("b", 2) == -1 and meta.side("a", 2) == 1
    with pytest.raises(meta.MetaError):
        meta.side("x", 1)


def test_array_search_limit_fails():
    trips = every_trip(lambda channel, k: 40 * MV)
    with pytest.raises(meta.MetaError, match="still running"):
        meta.search_array(comparator(trips), lambda channel, level: None, meta.WAKE_LEVEL, limit=50)


# CONVERTER RECORD
VDD = 1.2
T = meta.TCLK
STEP = 10e-12
RISE_DELAY = 0.3e-9


class Conversion:
    def __init__(self, code, decisions=(), flash=False, ran=True, held_error=0.0, shown=True):
        self.code, self.decisions, self.flash, self.ran = code, decisions, flash, ran
        self.held_error, self.shown = held_error, shown


def record(edges, conversions, latency=meta.LATENCY, cycles=None):
    """A converter record as the level run writes it. edges: the planned levels; conversions: one
    for each edge, with decisions (comparator, high, seconds after the internal clock edge, or None
    for never) written into the bank of the channel that samples it, B first."""
    cycles = cycles or len(edges) + latency + 2
    end = meta.FIRST_EDGE + cycles * T
    t = np.arange(0, end, STEP)
    pins = meta.FIRST_EDGE + np.arange(cycles) * T + 25e-12
    rises = pins + RISE_DELAY

    def square(starts, width):
        wave = np.zeros_like(t)
        for start in starts:
            wave[(t >= start) & (t < start + width)] = VDD
        return wave

    table = {"time": t, "clk": square(pins, T / 2), "xadc.ck": square(rises, T / 2), "en": np.full_like(t, VDD)}
    table["xadc.odd"] = square(rises[0::2] + 0.7e-9, T)
    levels = [edge.level for edge in edges] + [meta.LAST_LEVEL] * (cycles - len(edges))
    vin = np.full_like(t, levels[0])
    for j in range(1, cycles):
        vin[t >= pins[j - 1] + meta.LEVEL_CHANGE] = levels[j]
    table["vinp_s"], table["vinn_s"] = 0.6 + vin / 2, 0.6 - vin / 2
    for channel in meta.CHANNELS:
        for k in meta.COMPARATORS:
            for name in (f"xadc.p{channel}{k}", f"xadc.n{channel}{k}", f"xadc.ck{channel}{k}"):
                table[name] = np.zeros_like(t)
        table[f"xadc.ran{channel}"] = np.zeros_like(t)
        table[f"xadc.m{channel}"] = np.zeros_like(t)
        table[f"xadc.h{channel}p"] = np.full_like(t, 0.6)
        table[f"xadc.h{channel}n"] = np.full_like(t, 0.6)
    valid, flash = np.zeros_like(t), np.zeros_like(t)
    bits = np.zeros((4, len(t)))
    for j, conversion in enumerate(conversions[:cycles]):
        channel = "b" if j % 2 == 0 else "a"
        rise = rises[j]
        cleared = (t >= rise + 0.05e-9) & (t < rises[j + 2] + 0.05e-9 if j + 2 < cycles else t < end)
        if conversion.ran:
            table[f"xadc.ran{channel}"][cleared & (t >= rise + 0.2e-9)] = VDD
            table[f"xadc.m{channel}"][cleared & (t >= rise + 0.2e-9)] = VDD * conversion.flash
        for k, high, after in conversion.decisions:
            table[f"xadc.ck{channel}{k}"][(t >= rise + 0.4e-9) & (t < rise + 0.7e-9)] = VDD
            if after is not None:
                node = f"xadc.{'p' if high else 'n'}{channel}{k}"
                table[node][cleared & (t >= rise + after)] = VDD
        held = levels[j] + conversion.held_error
        hold = (t >= rise) & (t < rises[j + 2] if j + 2 < cycles else t < end)
        table[f"xadc.h{channel}p"][hold] = 0.6 + held / 2
        table[f"xadc.h{channel}n"][hold] = 0.6 - held / 2
        if conversion.shown and j + latency < cycles:
            shown = (t >= pins[j + latency] + 0.2 * T) & (t < pins[j + latency] + 0.45 * T)
            valid[shown] = VDD
            flash[shown] = VDD * conversion.flash
            for b in range(4):
                bits[b, shown] = VDD * ((conversion.code >> b) & 1)
    table.update({"valid": valid, "flash": flash, **{f"code{b}": bits[b] for b in range(4)}})
    return table


LEVEL_TRIPS = {("b", 7): -50.2 * MV, ("a", 7): -50.6 * MV, ("b", 8): -0.3 * MV, ("a", 8): 0.4 * MV}
LEVEL_ORDER = [("b", 7), ("a", 7), ("b", 8), ("a", 8)]


def level_edges():
    levels = {key: trip + meta.side(*key) * meta.LEVEL_OFFSET - 0.2 * MV for key, trip in LEVEL_TRIPS.items()}
    return meta.plan_edges(levels, LEVEL_ORDER, tail=meta.LATENCY + 2)


def path(*steps):
    return tuple((k, high, 0.6e-9 + 0.4e-9 * n) for n, (k, high) in enumerate(steps))


def level_conversions():
    wake = Conversion(0, path((8, False), (4, False), (2, False), (1, False)), held_error=0.2 * MV)
    return [
        wake, wake,
        # 7B: every step in time, code 7
        Conversion(7, path((8, False), (4, True), (6, True), (7, True)), held_error=0.2 * MV),
        # 7A: comparator 7 resolves after the next edge and before the deadline, code 6; held 1.5 mV off
        Conversion(6, path((8, False), (4, True), (6, True))
                   + ((7, False, T + 1.0e-9),), held_error=1.7 * MV),
        # 8B: comparator 8 never resolves, forced to code 8 (1 LSB above the ideal 7)
        Conversion(8, ((8, True, None),), held_error=0.2 * MV),
        # 8A: a flash that gives code 10 for an ideal 8
        Conversion(10, tuple((k, k <= 9, 0.9e-9) for k in meta.COMPARATORS), flash=True, held_error=0.2 * MV),
    ] + [Conversion(15, path((8, True), (12, True), (14, True), (15, True)))] * 5


def test_judge_known_answer():
    edges = level_edges()
    table = record(edges, level_conversions())
    lines = []
    figures = meta.judge(table, VDD, edges, LEVEL_TRIPS, report=lines.append)
    assert figures.bad == 1
    assert figures.late == 2
    assert figures.forced == 1
    assert figures.flash_fraction == pytest.approx(0.25)
    assert figures.flash_bad == 1
    assert figures.off_levels == 1
    assert figures.side_misses == 1
    assert len(lines) == 4
    assert "7A" in lines[1] and "deadline" in lines[1] and "forced" not in lines[1]
    assert "8B" in lines[2] and "forced" in lines[2]


def test_judge_counts_a_lost_valid_once():
    edges = level_edges()
    conversions = level_conversions()
    conversions[3] = Conversion(9, conversions[3].decisions, held_error=0.2 * MV)   # 3 LSB off
    conversions[5] = Conversion(8, conversions[5].decisions, flash=True, held_error=0.2 * MV, shown=False)
    figures = meta.judge(record(edges, conversions), VDD, edges, LEVEL_TRIPS, report=lambda line: None)
    assert figures.bad == 2
    assert figures.flash_bad == 0
    assert figures.off_levels == 0


def test_judge_refuses_a_channel_other_than_planned():
    edges = level_edges()
    table = record(edges, level_conversions())
    swapped = [meta.Edge("a" if e.channel == "b" else ("b" if e.channel else None), e.comparator, e.level) for e in edges]
    with pytest.raises(meta.MetaError):
        meta.judge(table, VDD, swapped, {(("a" if c == "b" else "b"), k): v for (c, k), v in LEVEL_TRIPS.items()},
                   report=lambda line: None)


def test_judge_refuses_a_record_too_short_for_the_last_code():
    edges = level_edges()
    table = record(edges, level_conversions(), cycles=meta.WAKE_EDGES + 4 + 2)
    with pytest.raises(meta.MetaError, match="can't show"):
        meta.judge(table, VDD, edges, LEVEL_TRIPS, report=lambda line: None)


def test_samples_take_the_channel_from_odd():
    edges = level_edges()
    seen = meta.samples(record(edges, level_conversions()), VDD, 6)
    assert [sample.channel for sample in seen] == ["b", "a", "b", "a", "b", "a"]
    assert seen[2].vin == pytest.approx(edges[2].level)
    assert seen[1].rise - seen[1].pin == pytest.approx(RISE_DELAY, abs=STEP)


# DEADLINE RULE
def bank_reading(resolved):
    return {k: resolved.get(k, (False, False)) for k in meta.COMPARATORS}


def test_open_comparators_walks_the_path():
    assert meta.open_comparators(bank_reading({}), False) == [8]
    assert meta.open_comparators(bank_reading({8: (True, False)}), False) == [12]
    assert meta.open_comparators(bank_reading({8: (False, True)}), False) == [4]
    assert meta.open_comparators(bank_reading({8: (False, True), 4: (True, False), 6: (False, True)}), False) == [5]
    done = {8: (True, False), 12: (False, True), 10: (True, False), 11: (False, True)}
    assert meta.open_comparators(bank_reading(done), False) == []
    # a decision off the path does not close it
    assert meta.open_comparators(bank_reading({8: (True, False), 4: (True, False)}), False) == [12]


def test_open_comparators_in_a_flash_lists_every_unresolved_one():
    resolved = {k: (k < 9, k >= 9) for k in meta.COMPARATORS if k not in (3, 11)}
    assert meta.open_comparators(bank_reading(resolved), True) == [3, 11]
    assert meta.open_comparators(bank_reading({k: (True, False) for k in meta.COMPARATORS}), True) == []


def test_open_comparators_refuses_a_short_bank():
    with pytest.raises(meta.MetaError):
        meta.open_comparators({8: (True, False)}, False)


def test_deadline_counts_from_the_bank_waveforms():
    edges = level_edges()
    table = record(edges, level_conversions())
    seen = meta.samples(table, VDD, 6)[2:]
    late, forced = meta.deadline_cycles(table, seen, VDD)
    assert late == [False, True, True, False]
    assert forced == [False, False, True, False]


def test_deadline_ignores_a_conversion_that_never_ran():
    edges = level_edges()
    conversions = level_conversions()
    conversions[4] = Conversion(8, ((8, True, None),), ran=False)
    table = record(edges, conversions)
    late, forced = meta.deadline_cycles(table, meta.samples(table, VDD, 6)[2:], VDD)
    assert late == [False, True, False, False]


def test_held_at_fire():
    edges = level_edges()
    table = record(edges, level_conversions())
    seen = meta.samples(table, VDD, 6)
    assert meta.held_at_fire(table, seen[3], 7, VDD) == pytest.approx(edges[3].level + 1.7 * MV, abs=1e-6)
    assert meta.held_at_fire(table, seen[3], 13, VDD) is None


# LEVEL PLACEMENT
def test_plan_edges_order_and_levels():
    levels = {key: 0.01 * n for n, key in enumerate(meta.conversion_order())}
    edges = meta.plan_edges(levels, meta.conversion_order(), tail=4)
    assert len(edges) == meta.WAKE_EDGES + 30 + 4
    assert [e.channel for e in edges[:4]] == [None, None, "b", "a"]
    assert (edges[2].comparator, edges[3].comparator, edges[4].comparator) == (1, 1, 2)
    assert edges[3].level == pytest.approx(levels[("a", 1)])
    assert edges[0].level == meta.WAKE_LEVEL and edges[-1].level == meta.LAST_LEVEL


def test_plan_edges_refuses_a_level_on_the_wrong_channel():
    with pytest.raises(meta.MetaError):
        meta.plan_edges({("a", 1): 0.0, ("b", 1): 0.0}, [("a", 1), ("b", 1)])
    with pytest.raises(meta.MetaError):
        meta.plan_edges({("b", 1): 0.0, ("a", 1): 0.0}, [("b", 1), ("a", 1)], wake=1)


def test_pwl_changes_each_level_after_the_edge_before():
    edges = [meta.Edge(None, None, -0.375), meta.Edge("b", 1, -0.3499), meta.Edge("a", 1, -0.3507)]
    text = meta.pwl("Vinp", "VINP_S", 1, edges, 0.6, first=60e-9, period=4e-9)
    assert text.startswith("Vinp VINP_S 0 PWL(0.0000n 0.4125000 61.2000n 0.4125000 61.2500n 0.4250500")
    assert "65.2000n 0.4250500 65.2500n 0.4246500)" in text.replace("\n+ ", " ")


def test_read_waves_refuses_a_missing_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    with pytest.raises(meta.MetaError, match="no column"):
        meta.read_waves(str(path))


def test_kit_cells_leave_out_what_the_netlist_defines(tmp_path):
    library = tmp_path / "kit.spice"
    library.write_text("* kit\n.subckt sg13g2_inv_1 Y A VDD VSS\nM1 Y A VSS VSS n\n.ends\n"
                       ".SUBCKT sg13g2_buf_2 X A VDD VSS\nM2 X A VSS VSS n\n.ENDS sg13g2_buf_2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt forswap_bank A B\n.ends\n.subckt SG13G2_INV_1 Y A VDD VSS\n.ends\n")
    kept = meta.kit_cells(str(netlist), str(library))
    assert "sg13g2_buf_2" in kept and "M2" in kept
    assert "sg13g2_inv_1" not in kept
    library.write_text("* nothing here\n")
    with pytest.raises(meta.MetaError):
        meta.kit_cells(str(netlist), str(library))


# NGSPICE SESSION
FAKE = """\
import sys
values = {}
print("Circuit: " + sys.argv[1], flush=True)
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "let":
        values[words[1]] = words[3]
    elif words[0] == "echo":
        out = [values.get(word[2:], "?") if word.startswith("$&") else word for word in words[1:]]
        print(" ".join(out), flush=True)
    elif words[0] == "resume" and "bad" in values:
        print("Error: timestep too small", flush=True)
    elif words[0] == "quit":
        break
"""


def fake_session(tmp_path):
    program = tmp_path / "fake.py"
    program.write_text(FAKE)
    return meta.Session("deck.sp", str(tmp_path), str(tmp_path / "log"), program=("python3", str(program)))


def test_session_reads_values_up_to_its_marker(tmp_path):
    session = fake_session(tmp_path)
    assert session.values("@read", "1.19932", "-0.5") == [pytest.approx(1.19932), pytest.approx(-0.5)]
    session.close()
    assert "@read 1.19932 -0.5" in (tmp_path / "log").read_text()


def test_session_refuses_a_garbled_value(tmp_path):
    session = fake_session(tmp_path)
    with pytest.raises(meta.MetaError, match="did not echo"):
        session.values("@read", "nonsense_word")
    session.close()


def test_session_fails_on_an_ngspice_error(tmp_path):
    session = fake_session(tmp_path)
    session.command("let bad = 1")
    with pytest.raises(meta.MetaError, match="timestep too small"):
        session.command("resume")
    session.close()


# HELD OFFSETS AND TRIP ERRORS
def test_held_offsets_known_answer():
    edges = level_edges()
    conversions = level_conversions()
    conversions[5] = Conversion(9, path((8, True), (12, False), (10, False)), held_error=-4.0 * MV)
    offsets = meta.held_offsets(record(edges, conversions), VDD, edges)
    assert offsets[("b", 7)] == pytest.approx(0.2 * MV, abs=1e-6)
    assert offsets[("a", 7)] == pytest.approx(1.7 * MV, abs=1e-6)
    assert offsets[("b", 8)] == pytest.approx(0.2 * MV, abs=1e-6)
    assert offsets[("a", 8)] == pytest.approx(-4.0 * MV, abs=1e-6)


def test_held_offsets_leave_a_comparator_that_never_fired_open():
    edges = level_edges()
    conversions = level_conversions()
    conversions[3] = Conversion(5, path((8, False), (4, True), (6, False)), held_error=1.0 * MV)
    offsets = meta.held_offsets(record(edges, conversions), VDD, edges)
    assert offsets[("a", 7)] is None
    assert offsets[("b", 7)] == pytest.approx(0.2 * MV, abs=1e-6)


def test_trip_errors_known_answer():
    trips = {("b", 7): -50.2 * MV, ("a", 15): 353.0 * MV, ("b", 1): -349.0 * MV}
    errors = meta.trip_errors(trips, {("b", 7): 3.0 * MV, ("a", 15): -4.0 * MV, ("b", 1): None})
    assert errors[("b", 7)] == pytest.approx(-3.2 * MV)
    assert errors[("a", 15)] == pytest.approx(7.0 * MV)
    assert errors[("b", 1)] is None
