import numpy as np
import pytest

from forswap import mode
from forswap.measure import MeasureError
from test_ready import level

VDD = 1.08
STEP = 5e-12
EDGE = 1.5e-9 + 5e-9     # edge 1


def case(flash=True, decided=None, bfl_change=None, bank=None, both_ends=False, fire=True, early=False):
    """Waves of conversion 1: MODEOPEN falls at +0.05 ns, GOA at +0.5 ns, the fourteen fire at +0.95 ns, GOA
    falls at +1.9 ns. decided is the time after edge 1 at which BUSY falls (None: BUSY holds high for a flash,
    or is low for a search)."""
    t = np.arange(0, EDGE + 2.4e-9, STEP)
    w = {name: np.zeros_like(t) for name in mode.columns()}
    w["time"] = t
    w["ck"] = level(t, [(1.5e-9, VDD), (4e-9, 0), (EDGE, VDD)])
    if decided is not None:
        w["xrdy.busy"] = level(t, [(EDGE + decided * 1e-9, 0)], VDD)
    elif flash:
        w["xrdy.busy"] += VDD
    bfl = [(0, VDD if flash else 0)]
    if bfl_change is not None:
        bfl.append((EDGE + bfl_change * 1e-9, 0 if flash else VDD))
    w["bfl"] = level(t, bfl[1:], bfl[0][1])
    w["xrdy.goa"] = level(t, [(EDGE + 0.5e-9, VDD), (EDGE + 1.9e-9, 0)])
    w["xrdy.modeopen"] = level(t, [(EDGE + 0.05e-9, 0), (EDGE + 2.0e-9, VDD)], VDD)
    fired = range(1, 16) if flash else (8, 4)
    for k in fired:
        if fire or k == 8:
            on = 0.93e-9 if k == 8 else (0.95e-9 if flash or early else 1.15e-9)
            w[f"cka{k}"] = level(t, [(EDGE + on, VDD), (EDGE + 2.1e-9, 0)])
    w["dn8"] = level(t, [(EDGE + 1.05e-9, VDD), (EDGE + 2.2e-9, 0)])
    ended = flash if bfl_change is None else not flash
    stored = ended if bank is None else bank
    w["ma"] = level(t, [(EDGE + 1.2e-9, VDD if stored else 0)])
    w["xrdy.search_n"] += VDD
    w["xrdy.flash_n"] += VDD
    if both_ends or not flash:
        w["xrdy.search_n"] = level(t, [(EDGE + 1.2e-9, 0), (EDGE + 2.0e-9, VDD)], VDD)
    if both_ends or flash:
        w["xrdy.flash_n"] = level(t, [(EDGE + 1.6e-9, 0), (EDGE + 2.0e-9, VDD)], VDD)
    return w


def test_clean_flash_and_search():
    assert mode.judge(case(flash=True), VDD)["faults"] == []
    found = mode.judge(case(flash=False, decided=0.2), VDD)
    assert found["faults"] == [] and found["flash"] is False
    assert found["resolve_ns"] == pytest.approx(0.2, abs=0.01)


def test_late_bf_held_out_of_a_fired_flash_passes():
    found = mode.judge(case(flash=True, decided=1.2), VDD)
    assert found["faults"] == [] and found["flash"] is True


def test_search_firing_before_comparator_8_decides_fails():
    found = mode.judge(case(flash=False, decided=0.2, early=True), VDD)
    assert any("before comparator 8 decides" in f for f in found["faults"])


def test_mode_changing_after_the_first_firing_fails():
    found = mode.judge(case(flash=True, decided=0.55, bfl_change=1.05), VDD)
    assert any("BFL changes" in f for f in found["faults"])


def test_bank_mode_other_than_the_fired_one_fails():
    found = mode.judge(case(flash=True, bank=False), VDD)
    assert any("bank A" in f for f in found["faults"])


def test_both_done_lines_fail():
    found = mode.judge(case(flash=True, both_ends=True), VDD)
    assert any("both SEARCH_N" in f for f in found["faults"])


def test_no_enabled_firing_fails():
    found = mode.judge(case(flash=False, decided=0.2, fire=False), VDD)
    assert found["faults"] == ["no comparator after 8 fires"]


def test_margin_is_counted_from_the_hold():
    found = mode.judge(case(flash=False, decided=0.045), VDD)
    assert found["margin_ps"] == pytest.approx(-5, abs=1)


def cases(gap=3, bad=0):
    """Two ends, then a search whose BUSY falls 5 ps before BFLI closes and flashes gap ps after it."""
    found = [mode.judge(case(flash=False, decided=0.0), VDD), mode.judge(case(flash=True), VDD),
             mode.judge(case(flash=False, decided=0.045), VDD)]
    found += [mode.judge(case(flash=True, decided=0.045 + gap * 1e-3), VDD) for _ in range(mode.CASES - 3 - bad)]
    found += [mode.judge(case(flash=True, decided=0.55, bfl_change=1.05), VDD) for _ in range(bad)]
    return found


def test_check_counts_failed_cases():
    assert mode.check(cases(bad=2))[0] == 2
    assert mode.check(cases())[0] == 0
    assert mode.check(cases())[1] == pytest.approx(3, abs=1)


def test_cases_that_miss_the_race_are_an_error():
    with pytest.raises(MeasureError, match="miss the race"):
        mode.check(cases(gap=25))


def test_wrong_ends_are_an_error():
    found = cases()
    found[0], found[1] = found[1], found[0]
    with pytest.raises(MeasureError, match="ends of the bisection"):
        mode.check(found)


def test_missing_cases_are_an_error():
    with pytest.raises(MeasureError, match="cases"):
        mode.check(cases()[:-1])


def write(path, w):
    names = mode.columns()
    header = " ".join("time" if n == "time" else f"v({n})" for n in names)
    np.savetxt(path, np.column_stack([w[n] for n in names]), header=header, comments="")


def test_main_counts_changes(tmp_path, capsys):
    for n in range(mode.CASES):
        if n == 0:
            w = case(flash=False, decided=0.0)
        elif n == 2:
            w = case(flash=False, decided=0.045)
        elif n == 5:
            w = case(flash=True, decided=0.55, bfl_change=1.05)
        else:
            w = case(flash=True, decided=0.05 if n > 1 else None)
        write(tmp_path / f"case{n}.txt", w)
    assert mode.main([str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "mode_changes = 1" in out
    assert "bracket_ps = 5.00" in out
    assert "case 5: BUSY fell 0.550 ns after edge 1 (+500.0 ps from BFLI closing), ended as a search: BFL changes" in out


def test_main_without_cases_fails(tmp_path):
    assert mode.main([str(tmp_path), "--vdd", str(VDD)]) == 2
