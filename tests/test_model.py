import math
import os

import numpy as np
import pytest

from forswap import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Segment delays of the loop bench at tt, schematic, as a plausible set for the known answers.
SEGMENTS = {"clock_delay": 0.285e-9, "start_delay": 0.466e-9, "fire_search": 0.174e-9, "fire_flash": 0.252e-9,
            "gate_delay": 0.225e-9, "done_search": 0.214e-9, "done_flash": 0.415e-9, "go_fall": 0.180e-9,
            "bank_close": 0.074e-9, "bank_delay": 0.160e-9, "idle_delay": 0.958e-9, "restart_delay": 1.205e-9}
FIT = {"t0": 0.25e-9, "tau": 0.06e-9, "v1": 0.1}


def ideal_blocks(offset=lambda channel, k: 0.0, fit=FIT, segments=SEGMENTS, kick=0.0):
    taps = {k: 0.4 + 0.025 * k for k in model.COMPARATORS}
    trips = {(c, k): model.ideal_threshold(k) + offset(c, k) for c in model.CHANNELS for k in model.COMPARATORS}
    return {"taps": taps, "trips": trips, "kick": {k: kick for k in model.KICK_COMPARATORS}, "fits": {(c, k): dict(fit) for c in model.CHANNELS for k in (8, 15)},
            "th": {"a": (1.0, 0.0, 0.0), "b": (1.0, 0.0, 0.0)}, "segments": dict(segments)}


def run(tmp_path, blocks, stimulus=None):
    parameters, results = str(tmp_path / "p.txt"), str(tmp_path / "r.txt")
    model.write_parameters(parameters, model.model_parameters(blocks), stimulus or model.enob_stimulus(blocks["segments"]))
    return model.run_model(str(tmp_path), ROOT, parameters, results)


# DECISION TIME
def test_fit_recovers_known_law():
    dv = np.array([0.005, 0.015, 0.06, 0.3, -0.005, -0.015, -0.06, -0.3])
    t = 0.3e-9 + 0.05e-9 * np.maximum(0, np.log(0.06 / np.abs(dv)))
    fit = model.fit_decision(list(zip(dv, t)))
    assert fit["t0"] == pytest.approx(0.3e-9, rel=0.03)
    assert fit["tau"] == pytest.approx(0.05e-9, rel=0.05)
    assert fit["v1"] == pytest.approx(0.06, rel=0.1)


def test_fit_refuses_a_flat_or_short_record():
    with pytest.raises(model.ModelError):
        model.fit_decision([(0.01, 1e-10), (0.02, 1e-10)])
    with pytest.raises(model.ModelError):
        model.fit_decision([(0.003, 1e-10), (0.01, 2e-10), (0.04, 3e-10), (0.2, 4e-10)])


# BISECTION
def bisect(trip, centre=0.0, span=0.0256, steps=4, open_at=None):
    search = model.Bisection("test", centre, span, steps)
    while not search.done:
        level = search.level
        result = 0 if open_at is not None and abs(level - open_at) < 1e-4 else (1 if level > trip else -1)
        search.record(result)
    return search


def test_bisection_finds_trip_within_its_bin():
    for trip in (-0.0211, -0.0032, 0.0007, 0.0189):
        assert abs(bisect(trip).trip - trip) <= 0.0016 + 1e-12


def test_bisection_moves_out_for_a_far_trip():
    assert abs(bisect(0.061).trip - 0.061) <= 0.0016 + 1e-12
    assert abs(bisect(-0.07).trip + 0.07) <= 0.0016 + 1e-12
    # just beyond the first range
    assert abs(bisect(0.0262).trip - 0.0262) <= 0.0016 + 1e-12
    assert abs(bisect(-0.0259).trip + 0.0259) <= 0.0016 + 1e-12


def test_bisection_beyond_every_range_fails():
    with pytest.raises(model.ModelError, match="beyond"):
        bisect(0.2).trip


def test_too_many_open_reads_fail():
    search = model.Bisection("test", 0.0, 0.0256, 4)
    while not search.done:
        search.record(0)
    with pytest.raises(model.ModelError, match="open"):
        search.trip


def test_partner_never_shares_a_tap():
    partners = [model.partner(k) for k in model.COMPARATORS]
    assert sorted(partners) == list(model.COMPARATORS)
    for k, m in zip(model.COMPARATORS, partners):
        assert m not in (k, 16 - k)


# ARRAY SESSIONS
class FakeArray:
    """Comparators with fixed trips, each moved by kick[k] while all fifteen of channel A fire,
    and a decision time that grows as the overdrive falls."""

    def __init__(self, trips, kick=None):
        self.trips, self.kick = trips, kick or {}
        self.period = 0
        self.fired = []
        self.levels = {}

    def fire(self, lines, levels, reads):
        self.period += 1
        self.fired.append(tuple(lines))
        self.levels = dict(levels)
        flash = len(lines) == 15
        out = []
        for channel, k in reads:
            trip = self.trips[(channel, k)] + (self.kick.get(k, 0.0) if flash else 0.0)
            out.append(1 if levels[channel] > trip else -1)
        return out

    def decision_time(self, channel, k, rising):
        overdrive = abs(self.levels[channel] - self.trips[(channel, k)])
        return 0.3e-9 + 0.05e-9 * max(0.0, np.log(0.06 / overdrive))


def test_kick_is_flash_less_search_in_one_array():
    trips = {("a", k): model.ideal_threshold(k) + 0.011 for k in model.COMPARATORS}
    bench = FakeArray(trips, kick={1: 0.0176, 8: 0.0016, 15: -0.0144})
    search, flash = model.kick_trips(bench)
    for k, shift in {1: 0.0176, 8: 0.0016, 15: -0.0144}.items():
        assert abs(search[k] - trips[("a", k)]) <= 0.0016 + 1e-12
        assert abs(flash[k] - search[k] - shift) <= 0.0032 + 1e-12
    assert any(len(lines) == 1 for lines in bench.fired)
    assert any(len(lines) == 15 for lines in bench.fired)


def test_search_pair_fires_both_channels_side_by_side():
    trips = {("a", 3): model.ideal_threshold(3) - 0.018, ("b", 10): model.ideal_threshold(10) + 0.007}
    bench = FakeArray(trips)
    found = model.search_pair(bench, 3, 10)
    assert abs(found[0] - trips[("a", 3)]) <= 0.0016 + 1e-12
    assert abs(found[1] - trips[("b", 10)]) <= 0.0016 + 1e-12
    assert set(bench.fired) == {(("a", 3), ("b", 10))}


def test_decision_times_centre_on_their_own_trips():
    # Trips 12 mV off ideal: overdrives taken from the ideal thresholds would be 7 mV out.
    trips = {(c, k): model.ideal_threshold(k) + 0.012 for c in model.CHANNELS for k in (8, 15)}
    points = model.decision_times(FakeArray(trips))
    assert set(points) == {("a", 8), ("b", 15), ("a", 15), ("b", 8)}
    for found in points.values():
        fit = model.fit_decision(found)
        assert fit["t0"] == pytest.approx(0.3e-9, rel=0.05)
        assert fit["tau"] == pytest.approx(0.05e-9, rel=0.15)


# PARAMETERS
def test_offset_is_trip_less_ladder():
    blocks = ideal_blocks(offset=lambda c, k: 0.004 if (c, k) == ("b", 3) else 0.0)
    blocks["taps"][3] += 0.002
    entries = {(name, index): value for name, index, value in model.model_parameters(blocks)}
    assert entries[("offset_b", 3)] == pytest.approx(0.002)
    assert entries[("offset_a", 3)] == pytest.approx(-0.002)
    assert entries[("offset_a", 13)] == pytest.approx(0.002)


def test_interpolation_between_measured_comparators():
    assert model.interpolate({1: -0.02, 8: 0.0, 15: 0.02}, 4) == pytest.approx(-0.02 * 4 / 7)
    assert model.interpolate({0: 1.0, 7: 2.0}, 7) == pytest.approx(2.0)


def test_missing_value_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.write_parameters(str(tmp_path / "p.txt"), [("gain", 0, float("nan"))], [])


# THE MODEL
def test_ideal_converter_gives_four_bits(tmp_path):
    figures = model.enob_figures(run(tmp_path, ideal_blocks()))
    assert figures["enob"] == pytest.approx(4 + math.log2(7.8 / 8), abs=0.1)
    assert figures["lost_samples"] == 0
    assert figures["dnl_max_lsb"] < 0.15


def test_offsets_lower_enob(tmp_path):
    rng = np.random.default_rng(3)
    draws = {(c, k): rng.normal(0, 0.015) for c in model.CHANNELS for k in model.COMPARATORS}
    ideal = model.enob_figures(run(tmp_path, ideal_blocks()))["enob"]
    spread = model.enob_figures(run(tmp_path, ideal_blocks(offset=lambda c, k: draws[(c, k)])))["enob"]
    assert spread < ideal - 0.2


def test_search_time_follows_the_segments(tmp_path):
    # With every decision at t0 (v1 below any overdrive), a search from an idle array takes the
    # clock, start and fire delays, four decisions, three gates and the done delay.
    blocks = ideal_blocks(fit={"t0": 0.25e-9, "tau": 0.06e-9, "v1": 1e-6})
    rows = run(tmp_path, blocks)
    s = SEGMENTS
    expected = (s["clock_delay"] + s["start_delay"] + s["fire_search"] + 4 * 0.25e-9 + 3 * s["gate_delay"]
                + s["done_search"]) * 1e9
    searches = [r["search_ns"] for r in rows if not r["flash"] and not r["killed"]]
    assert len(searches) > 900
    assert np.allclose(searches, expected, atol=2e-3)


def test_slow_comparator_makes_flashes_and_kills(tmp_path):
    slow = model.enob_figures(run(tmp_path, ideal_blocks(fit={"t0": 0.9e-9, "tau": 0.15e-9, "v1": 0.1})))
    fast = model.enob_figures(run(tmp_path, ideal_blocks()))
    assert fast["flash_fraction"] < 0.05
    assert slow["flash_fraction"] > 0.3


def test_missing_parameter_stops_the_model(tmp_path):
    parameters, results = str(tmp_path / "p.txt"), str(tmp_path / "r.txt")
    entries = [e for e in model.model_parameters(ideal_blocks()) if e[0] != "gate_delay"]
    model.write_parameters(parameters, entries, model.enob_stimulus(SEGMENTS))
    with pytest.raises(model.ModelError):
        model.run_model(str(tmp_path), ROOT, parameters, results)


# AGREEMENT
def test_agreement_pairs_searches_only():
    rows = [{"edge": 1, "flash": False, "ran": True, "killed": False, "search_ns": 3.3},
            {"edge": 2, "flash": True, "ran": True, "killed": False, "search_ns": 5.0},
            {"edge": 3, "flash": False, "ran": True, "killed": False, "search_ns": 3.6}]
    transistors = [{"edge": 1, "flash": False, "killed": False, "search_ns": 3.0},
                   {"edge": 2, "flash": False, "killed": False, "search_ns": 9.0},
                   {"edge": 3, "flash": False, "killed": False, "search_ns": 3.0}]
    error, modelled, measured, count = model.agreement(rows, transistors)
    assert count == 2
    assert error == pytest.approx(15.0)
    error, *_ = model.agreement(rows, [dict(t, search_ns=2 * t["search_ns"]) for t in transistors])
    assert error == pytest.approx(-42.5)


def test_agreement_without_a_common_search_fails():
    rows = [{"edge": 1, "flash": True, "ran": True, "killed": False, "search_ns": 3.3}]
    with pytest.raises(model.ModelError):
        model.agreement(rows, [{"edge": 1, "flash": False, "killed": False, "search_ns": 3.0}])


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("edge input_v held_v mode ran killed search_ns code valid flash\n1 0.1 0.1 search 1 0 x 8 1 0\n")
    with pytest.raises(model.ModelError):
        model.read_results(str(path))
    path.write_text("")
    with pytest.raises(model.ModelError):
        model.read_results(str(path))


# WAVEFORM READING
VDD = 1.2
STEP = 5e-12


def table_of(edges, names, stop):
    """A waveform table whose nodes switch at the given times: {name: [(time, level), ...]}, with
    50 ps linear edges centred on each time."""
    t = np.arange(0, stop, STEP)
    table = {"time": t}
    for name in names:
        v = np.zeros_like(t)
        for when, level in sorted(edges.get(name, [])):
            ramp = np.clip((t - when) / 50e-12 + 0.5, 0, 1)
            v = v + (level * VDD - v) * ramp * (t >= when - 25e-12)
        table[name] = v
    return table


def loop_events(first_channel="b", path=((8, "n"), (4, "p"), (6, "n"), (5, "n"))):
    """A search that walks the given path on one channel, then a flash on the other."""
    ns = 1e-9
    e = {"clk": [(3.025 * ns, 1), (4.275 * ns, 0), (5.525 * ns, 1), (10.525 * ns, 0)],
         "ck": [(3.31 * ns, 1), (4.52 * ns, 0), (5.8 * ns, 1), (10.77 * ns, 0)],
         f"xrdy.go{first_channel}": [(3.78 * ns, 1), (6.75 * ns, 0)],
         f"xrdy.go{'a' if first_channel == 'b' else 'b'}": [(7.95 * ns, 1), (9.26 * ns, 0)],
         "xrdy.search_n": [(-ns, 1), (6.55 * ns, 0), (7.12 * ns, 1)],
         "xrdy.flash_n": [(-ns, 1), (9.07 * ns, 0), (9.9 * ns, 1)],
         "xrdy.idle": [(3.63 * ns, 0), (10.2 * ns, 1)]}
    other = "a" if first_channel == "b" else "b"
    gate, other_gate = f"g{first_channel}", f"g{other}"
    e[gate] = [(3.9 * ns, 1), (6.82 * ns, 0)]
    e[other_gate] = [(8.08 * ns, 1), (9.33 * ns, 0)]
    fire = 3.95 * ns
    for k, side in path:
        e[f"ck{first_channel}{k}"] = [(fire, 1), (6.95 * ns, 0)]
        decided = fire + 0.4 * ns
        e[f"d{side}{k}"] = [(decided, 1), (7.17 * ns, 0)]
        e[f"{side}{first_channel}{k}"] = [(decided + 0.16 * ns, 1)]
        fire = decided + 0.225 * ns
    for j in range(1, 16):
        line = 8.14 * ns if j == 8 else 8.2 * ns
        e[f"ck{other}{j}"] = [(line, 1), (9.45 * ns, 0)]
        e.setdefault(f"dp{j}", []).extend([(8.55 * ns + 0.01 * ns * (j == 10), 1), (9.68 * ns, 0)])
    return e


def test_loop_segments_known_answer():
    table = table_of(loop_events(), model.loop_saved(), 13e-9)
    seg = model.loop_segments(table, VDD)
    expect = {"clock_delay": 0.285, "start_delay": 0.47, "fire_search": 0.17, "gate_delay": 0.225,
              "done_search": 6.55 - (3.95 + 3 * 0.625 + 0.4), "go_fall": 0.2, "bank_close": 0.07,
              "bank_delay": 0.16, "restart_delay": 1.2, "fire_flash": 0.25, "done_flash": 9.07 - 8.56,
              "idle_delay": 10.2 - 9.26}
    for name, value in expect.items():
        assert seg[name] * 1e9 == pytest.approx(value, abs=0.004), name


def test_loop_segments_need_one_decision_a_comparator():
    events = loop_events()
    events["dp8"] = [(4.35e-9, 1), (7.17e-9, 0)]   # both outputs of comparator 8 rise
    with pytest.raises(model.ModelError, match="comparator 8"):
        model.loop_segments(table_of(events, model.loop_saved(), 13e-9), VDD)


def test_loop_segments_need_the_flash():
    events = loop_events()
    events["xrdy.goa"] = []
    with pytest.raises(model.ModelError):
        model.loop_segments(table_of(events, model.loop_saved(), 13e-9), VDD)


def converter_events(modes):
    """One conversion a 4 ns edge: a search is done 3.5 ns after its pin, a flash 5.5 ns after, a
    killed one has no DONE. Each GO rises 0.6 ns after the pin or 1.2 ns after the last GO fell."""
    ns = 1e-9
    e = {"clk": [], "xadc.ck": [], "xadc.xrdy.go": [], "xadc.xrdy.search_n": [(-ns, 1)],
         "xadc.xrdy.flash_n": [(-ns, 1)], "xadc.bfl": []}
    off = 0.0
    for index, mode in enumerate(modes):
        pin = (60 + 4 * index) * ns + 25e-12
        e["clk"] += [(pin, 1), (pin + 2 * ns, 0)]
        e["xadc.ck"] += [(pin + 0.3 * ns, 1), (pin + 2.3 * ns, 0)]
        go = max(pin + 0.6 * ns, off + 1.2 * ns)
        e["xadc.bfl"] += [(go - 0.2 * ns, 1 if mode == "flash" else 0)]
        end = pin + (3.5 if mode == "search" else 5.5) * ns
        if mode != "killed":
            e[f"xadc.xrdy.{mode}_n"] += [(end, 0), (end + 0.5 * ns, 1)]
        off = end + 0.2 * ns
        e["xadc.xrdy.go"] += [(go, 1), (off, 0)]
    return e


def test_converter_searches_known_answer(monkeypatch):
    monkeypatch.setattr(model, "AGREE_EDGES", 4)
    modes = ["search", "flash", "killed", "search"]
    table = table_of(converter_events(modes), model.AGREE_SAVED, 80e-9)
    found = model.converter_searches(table, VDD)
    assert [r["flash"] for r in found] == [False, True, False, False]
    assert [r["killed"] for r in found] == [False, False, True, False]
    assert found[0]["search_ns"] == pytest.approx(3.5, abs=0.005)
    assert found[1]["search_ns"] == pytest.approx(5.5, abs=0.005)
    assert found[3]["search_ns"] == pytest.approx(3.5, abs=0.005)


def test_converter_searches_need_every_edge(monkeypatch):
    monkeypatch.setattr(model, "AGREE_EDGES", 6)
    table = table_of(converter_events(["search"] * 4), model.AGREE_SAVED, 80e-9)
    with pytest.raises(model.ModelError, match="clock edges"):
        model.converter_searches(table, VDD)
