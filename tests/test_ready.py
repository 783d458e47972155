import numpy as np
import pytest

from forswap import ready

VDD = 1.2
PERIOD = 4e-9
FIRST = 4e-9
STEP = 5e-12
EDGE = 50e-12


def pulse(t, on, off):
    """VDD between on and off, with 50 ps ramps centred on each."""
    rise = np.clip((t - on) / EDGE + 0.5, 0, 1)
    fall = np.clip((t - off) / EDGE + 0.5, 0, 1)
    return VDD * (rise - fall)


def level(t, changes, start=0.0):
    """Steps at the given (time, value) pairs, with 50 ps ramps."""
    v = np.full_like(t, start)
    value = start
    for when, new in changes:
        v += (new - value) * np.clip((t - when) / EDGE + 0.5, 0, 1)
        value = new
    return v


def run(held, edges=8, spoil=None):
    """Waves of searches that all start from an idle array, one an edge.

    spoil(name, index, times) may move the times of conversion index before
    they are drawn.
    """
    t = np.arange(0, FIRST + (edges + 1) * PERIOD, STEP)
    w = {name: np.zeros_like(t) for name in ready.needed_columns()}
    w["time"] = t
    w["xrdy.search_n"] += VDD
    w["xrdy.flash_n"] += VDD
    for k in ready.ROWS:
        w[f"xrdy.v{k}_n"] += VDD
    starts = [FIRST + n * PERIOD for n in range(edges + 1)]
    w["ck"] = sum(pulse(t, s, s + PERIOD / 2) for s in starts)
    w["en"] = level(t, [(2e-9, VDD)])
    w["arm"] = level(t, [(s + 0.3e-9, VDD * ((n + 1) % 2)) for n, s in enumerate(starts)])
    for bank in "ab":
        w[f"clr{bank}"] = level(t, [(0, VDD), (2e-9, 0)], VDD)
    w["vha"] = level(t, [(s - 0.4e-9, held[n]) for n, s in enumerate(starts) if n % 2])
    w["vhb"] = level(t, [(s - 0.4e-9, held[n]) for n, s in enumerate(starts) if n % 2 == 0])
    bank_bits = {}
    for n, s in enumerate(starts[:edges]):
        bank = "a" if n % 2 else "b"
        times = {"go_on": s + 0.4e-9, "gate_on": s + 0.5e-9, "fire": 0.6e-9, "decide": 0.25e-9,
                 "go_gate": 0.1e-9, "gate_fire": 0.1e-9, "reset": 0.15e-9, "resolve": 0.05e-9}
        if spoil:
            spoil("times", n, times)
        path = ready.search_path(held[n])
        fire = s + times["fire"]
        decisions = []
        for k in path:
            side = "p" if held[n] > ready.threshold(k) else "n"
            decisions.append((k, side, fire, fire + times["decide"]))
            fire += times["decide"] + 0.1e-9
        done = decisions[-1][3] + 0.1e-9
        go_off = done + 0.05e-9
        gate_off = go_off + times["go_gate"]
        fire_off = gate_off + times["gate_fire"]
        w["xrdy.go"] += pulse(t, times["go_on"], go_off)
        w[f"xrdy.go{bank}"] += pulse(t, times["go_on"], go_off)
        w["xrdy.search_n"] -= pulse(t, done, fire_off + times["reset"] + 0.05e-9)
        w[f"g{bank}"] += pulse(t, times["gate_on"], gate_off)
        out_off = fire_off + times["reset"]
        for k, side, on, decided in decisions:
            w[f"ck{bank}{k}"] += pulse(t, on, fire_off)
            w[f"d{side}{k}"] += pulse(t, decided, out_off)
            w[f"xrdy.v{k}_n"] -= pulse(t, decided + times["resolve"], out_off + times["resolve"])
            bank_bits.setdefault(bank, []).append((f"{side}{bank}{k}", decided, s + 2 * PERIOD + 0.15e-9))
        w["xrdy.idle"] += pulse(t, out_off + 0.3e-9, s + PERIOD + 0.4e-9) if n + 1 < edges else 0
        bank_bits.setdefault(bank, []).append((f"ran{bank}", times["gate_on"], s + 2 * PERIOD + 0.15e-9))
        w[f"clr{bank}"] += pulse(t, s + 0.15e-9, times["gate_on"])
    for bank, bits in bank_bits.items():
        for name, on, off in bits:
            w[name] += pulse(t, on, off)
    if spoil:
        spoil("waves", None, w)
    w["xrdy.idle"] = np.clip(w["xrdy.idle"] + pulse(t, 2.5e-9, FIRST + 0.4e-9), 0, VDD)
    return w


HELD = [0.12, -0.33, 0.02, 0.37, -0.02, -0.18, 0.27, -0.07, 0.0]


def failures(w, coverage=False):
    bench = ready.Bench(w, VDD)
    bench.run(coverage=coverage)
    return bench.failures, bench.figures


def test_search_path():
    assert ready.search_path(0.12) == [8, 12, 10, 11]
    assert ready.search_path(-0.4) == [8, 4, 2, 1]
    assert ready.search_path(0.4) == [8, 12, 14, 15]


def test_clean_searches_pass():
    found, figures = failures(run(HELD))
    assert found == []
    assert figures["conversions"] == 7
    assert figures["flash_conversions"] == 0
    assert figures["gate_margin_ns"] == pytest.approx(0.21, abs=0.01)
    assert figures["ck_to_fire_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["go_to_fire_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures["resolve_gate_ns"] == pytest.approx(0.05, abs=0.01)
    assert figures["search_valid_to_done_ns"] == pytest.approx(0.05, abs=0.01)
    assert figures["done_to_go_ns"] == pytest.approx(0.05, abs=0.01)
    assert figures["go_to_gate_ns"] == pytest.approx(0.1, abs=0.01)
    assert figures["gate_to_fire_low_ns"] == pytest.approx(0.1, abs=0.01)
    assert figures["outputs_low_to_idle_ns"] == pytest.approx(0.25, abs=0.01)
    assert figures["ck_to_arm_ns"] == pytest.approx(0.3, abs=0.01)


def test_gate_closing_after_outputs_fall_fails():
    def late_gate(kind, n, times):
        if kind == "times" and n == 3:
            times["go_gate"] = 0.3e-9
            times["gate_fire"] = -0.25e-9
    found, figures = failures(run(HELD, spoil=late_gate))
    assert any("before gate" in f for f in found)
    assert figures["gate_margin_ns"] < 0


def test_fire_line_falling_before_its_gate_fails():
    def early_fire(kind, n, times):
        if kind == "times" and n == 4:
            times["go_gate"] = 0.2e-9
            times["gate_fire"] = -0.1e-9
    found, figures = failures(run(HELD, spoil=early_fire))
    assert any("a fire line falls before gate" in f for f in found)
    assert figures["gate_margin_ns"] > 0


def test_armed_channel_that_does_not_alternate_fails():
    def stuck(kind, n, w):
        if kind == "waves":
            t = w["time"]
            w["arm"] = np.where(t > FIRST + 3 * PERIOD + 0.2e-9, VDD, w["arm"])
    found, _ = failures(run(HELD, spoil=stuck))
    assert any("ARM is not" in f for f in found)


def test_second_go_for_one_start_fails():
    def extra_go(kind, n, w):
        if kind == "waves":
            w["xrdy.go"] += pulse(w["time"], FIRST + 2 * PERIOD + 3.0e-9, FIRST + 2 * PERIOD + 3.2e-9)
    found, _ = failures(run(HELD, spoil=extra_go))
    assert any("GO" in f for f in found)


def test_decision_in_the_wrong_bank_fails():
    def swap(kind, n, w):
        if kind == "waves":
            w["pa12"], w["pb12"] = w["pb12"].copy(), w["pa12"].copy()
    found, _ = failures(run(HELD, spoil=swap))
    assert any("bank" in f for f in found)


def test_flash_from_an_idle_array_fails():
    def flash(kind, n, w):
        if kind == "waves":
            w["bfl"] = pulse(w["time"], FIRST + 2 * PERIOD + 0.1e-9, FIRST + 3 * PERIOD + 0.1e-9)
    found, _ = failures(run(HELD, spoil=flash))
    assert any("idle at its edge and run as a flash" in f for f in found)


def test_mode_changing_after_the_first_firing_fails():
    def turn(kind, n, w):
        if kind == "waves":
            start = FIRST + 3 * PERIOD
            w["bfl"] = pulse(w["time"], start + 1.2e-9, start + 3.5e-9)
    found, _ = failures(run(HELD, spoil=turn))
    assert any("BFL changes" in f for f in found)


def test_fire_line_falling_before_its_decision_fails():
    def undecided(kind, n, w):
        if kind == "waves":
            w["dp15"] = np.zeros_like(w["time"])
            w["dn15"] = np.zeros_like(w["time"])
    found, _ = failures(run(HELD, spoil=undecided))
    assert any("CKA15 falls before its comparator decides" in f for f in found)


def test_run_without_the_sweep_fails_coverage():
    found, _ = failures(run(HELD), coverage=True)
    assert any("falling edge" in f for f in found)
    assert any("mode sample" in f for f in found)
    assert any("GO after the falling edge" in f for f in found)


def write(tmp_path, w):
    names = ["time"] + [n for n in w if n != "time"]
    header = " ".join(n if n == "time" else f"v({n})" for n in names)
    data = np.column_stack([w[n] for n in names])
    path = tmp_path / "waves.txt"
    np.savetxt(path, data, header=header, comments="")
    return path


def test_main_prints_failures(tmp_path, capsys):
    assert ready.main([str(write(tmp_path, run(HELD))), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    count = [line for line in out.splitlines() if line.startswith("failures = ")]
    assert count and int(count[0].split("=")[1]) > 0


def test_missing_column_is_an_error(tmp_path):
    w = run(HELD)
    del w["gb"]
    assert ready.main([str(write(tmp_path, w)), "--vdd", str(VDD)]) == 1
