import numpy as np
import pytest

from forswap import mode, race
from forswap.measure import MeasureError
from test_ready import level

VDD = 1.08
PERIOD = 10e-9
EDGES = race.EDGES


def outputs(codes, skip=()):
    """Pin clock edges every PERIOD and, four edges after each, a VALID pulse with its code, except for
    the edges in skip."""
    t = np.arange(0, (EDGES + 1) * PERIOD, 20e-12)
    edges = [(k + 1) * PERIOD for k in range(EDGES)]
    clock = []
    for e in edges:
        clock += [(e, VDD), (e + PERIOD / 2, 0)]
    w = {"time": t, "clk": level(t, clock), "vinp_s": np.full_like(t, -0.1625), "vinn_s": np.full_like(t, 0.1625),
         "flash": np.zeros_like(t)}
    pulses, bits = [], {b: [] for b in range(4)}
    for k, e in enumerate(edges[:-race.TAIL + 1]):
        if k in skip:
            continue
        shown = e + 4 * PERIOD + 0.5e-9
        pulses += [(shown, VDD), (shown + PERIOD / 2, 0)]
        for b in range(4):
            bits[b] += [(shown - 0.2e-9, VDD if codes.get(k, 1) >> b & 1 else 0)]
    w["valid"] = level(t, pulses)
    for b in range(4):
        w[f"code{b}"] = level(t, bits[b])
    return w


def test_clean_trials_give_no_loss_and_no_error():
    found, lost = race.codes(outputs({}), VDD)
    assert lost == 0 and len(found) == 2 * race.TRIALS + 1
    assert max(abs(c.error) for c in found) == 0


def test_a_missing_code_and_a_wrong_code_are_counted():
    found, lost = race.codes(outputs({race.WAKE + 5: 15}, skip=(race.WAKE + 2,)), VDD)
    assert lost == 1
    assert max(abs(c.error) for c in found) == 14


def test_wrong_number_of_edges_fails():
    w = outputs({})
    w["clk"] = level(w["time"], [(PERIOD, VDD), (1.5 * PERIOD, 0)])
    with pytest.raises(MeasureError):
        race.codes(w, VDD)


def test_trials_that_miss_the_latch_closing_fail():
    apart = [{"margin_ps": -40.0, "flash": False}, {"margin_ps": 5.0, "flash": True}, {"margin_ps": None, "flash": True}]
    with pytest.raises(MeasureError, match="trials miss the race"):
        mode.reached(apart, "trials")
    assert mode.reached(apart + [{"margin_ps": -2.0, "flash": False}]) == pytest.approx(7.0)
