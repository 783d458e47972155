import numpy as np
import pytest

from forswap import measure

VDD = 1.2
PERIOD = 4e-9
STEP = 50e-12
LATENCY = 4         # the controller's, held here apart from measure's own


def waves(vins, codes, flashes=None, latency=LATENCY, drop=(), enable_at=None):
    """A table as the converter would write it: code of sample j shown latency cycles later."""
    cycles = len(vins) + latency + 1
    t = np.arange(0, cycles * PERIOD, STEP)
    shifted = t - PERIOD / 2      # first rising edge half a period in
    phase = (shifted % PERIOD) / PERIOD
    clk = np.where((phase < 0.5) & (shifted >= 0), VDD, 0.0)
    cycle = np.floor(shifted / PERIOD).astype(int)
    held = np.floor(shifted / PERIOD + 0.5).astype(int)   # each input level spans its sampling edge
    vin = np.array([vins[min(max(c, 0), len(vins) - 1)] for c in held])
    valid = np.zeros_like(t)
    bits = np.zeros((4, len(t)))
    flash = np.zeros_like(t)
    for j, code in enumerate(codes):
        if j in drop:
            continue
        shown = (cycle == j + latency) & (phase >= 0.05) & (phase < 0.5)
        valid[shown] = VDD
        for b in range(4):
            bits[b, shown] = VDD * ((code >> b) & 1)
        if flashes and flashes[j]:
            flash[shown] = VDD
    table = {"time": t, "clk": clk, "vinp_s": 0.6 + vin / 2, "vinn_s": 0.6 - vin / 2, "valid": valid,
             "flash": flash, **{f"code{b}": bits[b] for b in range(4)}}
    if enable_at is not None:
        table["en"] = np.where(t >= enable_at, VDD, 0.0)
    return table


def write(tmp_path, table, name="w.txt"):
    names = list(table)
    path = tmp_path / name
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*(table[n] for n in names)):
            f.write(" ".join(f"{x:.6e}" for x in row) + "\n")
    return str(path)


def test_ideal_code_thresholds():
    assert measure.ideal_code(0.001) == 8
    assert measure.ideal_code(-0.001) == 7
    assert measure.ideal_code(0.349) == 14
    assert measure.ideal_code(0.351) == 15
    assert measure.ideal_code(-0.351) == 0
    assert measure.ideal_code(0.9) == 15


def test_ramp_known_answer():
    vins = [(-0.4 + 0.8 * (j + 0.5) / 32) for j in range(32)]
    codes = [measure.ideal_code(v) for v in vins]
    table = waves(vins, codes)
    edges, period, found = measure.conversions(table, VDD, LATENCY)
    assert abs(period - PERIOD) < 1e-12
    assert [c.code for c in found] == codes
    assert measure.max_error_lsb(found) == 0
    assert measure.missing_codes(found) == 0
    assert measure.lost_samples(edges, found, LATENCY, period, table["time"][-1]) == 0


def test_code_off_by_two_and_sign():
    vins = [0.12, -0.12, 0.0]
    codes = [measure.ideal_code(0.12) + 2, measure.ideal_code(-0.12), 8]
    _, _, found = measure.conversions(waves(vins, codes), VDD, LATENCY)
    assert [c.error for c in found] == [2, 0, 0]
    codes = [measure.ideal_code(0.12), measure.ideal_code(-0.12) - 2, 8]
    _, _, found = measure.conversions(waves(vins, codes), VDD, LATENCY)
    assert [c.error for c in found] == [0, -2, 0]
    assert measure.max_error_lsb(found) == 2


def test_wrong_latency_is_seen():
    vins = [-0.3, 0.3, -0.3, 0.3, -0.3, 0.3]
    codes = [measure.ideal_code(v) for v in vins]
    _, _, found = measure.conversions(waves(vins, codes), VDD, LATENCY - 1)
    assert measure.max_error_lsb(found) > 5
    _, _, found = measure.conversions(waves(vins, codes, latency=LATENCY + 1), VDD, LATENCY)
    assert measure.max_error_lsb(found) > 5


def test_default_latency_is_the_controllers(tmp_path, capsys):
    vins = [-0.3, 0.3, -0.3, 0.3, -0.3, 0.3]
    codes = [measure.ideal_code(v) for v in vins]
    assert measure.main(["sine", write(tmp_path, waves(vins, codes)), "--vdd", "1.2"]) == 0
    assert "max_error_lsb = 0" in capsys.readouterr().out
    assert measure.main(["sine", write(tmp_path, waves(vins, codes, latency=LATENCY + 1)), "--vdd", "1.2"]) == 0
    assert "max_error_lsb = 0" not in capsys.readouterr().out


def test_missing_and_lost():
    vins = [0.01 * j for j in range(8)]
    codes = [measure.ideal_code(v) for v in vins]
    table = waves(vins, codes, drop={3, 5})
    edges, period, found = measure.conversions(table, VDD, LATENCY)
    assert measure.lost_samples(edges, found, LATENCY, period, table["time"][-1]) == 2
    table = waves(vins, codes, drop={7})
    edges, period, found = measure.conversions(table, VDD, LATENCY)
    assert measure.lost_samples(edges, found, LATENCY, period, table["time"][-1]) == 1
    assert measure.missing_codes(found) == 16 - len({codes[j] for j in range(8) if j not in (3, 5)})


def lost_in(table):
    edges, period, found = measure.conversions(table, VDD, LATENCY)
    return measure.lost_samples(edges, found, LATENCY, period, table["time"][-1])


SINE = [0.3 * np.sin(2 * np.pi * 5 * j / 16) + 0.013 for j in range(16)]


def test_lost_none_when_every_code_is_right():
    codes = [measure.ideal_code(v) for v in SINE]
    assert lost_in(waves(SINE, codes)) == 0


def test_lost_counts_a_missing_valid():
    codes = [measure.ideal_code(v) for v in SINE]
    assert lost_in(waves(SINE, codes, drop={6})) == 1


def test_lost_counts_a_code_3_lsb_off():
    codes = [measure.ideal_code(v) for v in SINE]
    codes[9] = codes[9] + 3 if codes[9] <= 12 else codes[9] - 3
    table = waves(SINE, codes)
    assert lost_in(table) == 1
    _, _, found = measure.conversions(table, VDD, LATENCY)
    assert measure.max_error_lsb(found) == 3


def test_lost_accepts_a_code_1_lsb_off():
    codes = [measure.ideal_code(v) for v in SINE]
    codes[4] = codes[4] - 1 if codes[4] >= 1 else codes[4] + 1
    codes[11] = codes[11] + 1 if codes[11] <= 14 else codes[11] - 1
    assert lost_in(waves(SINE, codes)) == 0


def test_lost_counts_each_sample_once(tmp_path, capsys):
    codes = [measure.ideal_code(v) for v in SINE]
    codes[2] = codes[2] + 3 if codes[2] <= 12 else codes[2] - 3
    path = write(tmp_path, waves(SINE, codes, drop={7}))
    assert measure.main(["sine", path, "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "lost_samples = 2" in out


def test_lost_fails_without_a_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.lost_samples(np.array([]), [], LATENCY, PERIOD, 1e-6)
    table = waves(SINE, [measure.ideal_code(v) for v in SINE])
    short = {name: column[: int(2.5 * PERIOD / STEP)] for name, column in table.items()}
    assert measure.main(["sine", write(tmp_path, short), "--vdd", "1.2"]) != 0
    garbled = tmp_path / "garbled.txt"
    lines = open(write(tmp_path, table)).read().splitlines()
    lines[40] = lines[40].replace(" ", " nan? ", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert measure.main(["sine", str(garbled), "--vdd", "1.2"]) != 0


def test_flash_fraction_both_orders():
    vins = [0.0] * 4
    codes = [8] * 4
    _, _, found = measure.conversions(waves(vins, codes, flashes=[1, 0, 0, 0]), VDD, LATENCY)
    assert measure.flash_fraction(found) == pytest.approx(0.25)
    _, _, found = measure.conversions(waves(vins, codes, flashes=[0, 0, 1, 1]), VDD, LATENCY)
    assert measure.flash_fraction(found) == pytest.approx(0.5)


def test_worst_error_in_both_orders():
    vins = [0.0, 0.0]
    _, _, found = measure.conversions(waves(vins, [9, 11]), VDD, LATENCY)
    assert measure.max_error_lsb(found) == 3
    _, _, found = measure.conversions(waves(vins, [11, 9]), VDD, LATENCY)
    assert measure.max_error_lsb(found) == 3


def test_dnl_known_answer():
    codes = np.repeat(np.arange(16), 10)
    assert np.allclose(measure.dnl(codes), 0)
    wide = np.concatenate([codes, np.full(10, 5)])
    d = measure.dnl(wide)
    assert d[5 - 1] > 0.8 and d[6 - 1] < 0


def test_enob_known_answer():
    n = 256
    cycles = 31
    x = 0.4 * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    codes = np.clip(np.floor(x / 0.05) + 8, 0, 15)
    assert measure.enob(codes) == pytest.approx(4.0, abs=0.15)
    coarse = np.clip(np.floor(x / 0.1) * 2 + 8, 0, 15)
    assert measure.enob(coarse) == pytest.approx(3.0, abs=0.2)


def test_power_sign_and_scale():
    t = np.linspace(0, 1e-6, 101)
    table = {"time": t, "i_vdd": np.full(101, -1e-3), "i_vrp": np.full(101, -50e-6)}
    each = measure.power(table, 1.2, ["i_vdd", "i_vrp"])
    assert each["i_vdd"] == pytest.approx(1.2e-3)
    assert each["i_vrp"] == pytest.approx(60e-6)


def test_wake_counts_cycles(tmp_path):
    vins = [0.1] * 12
    codes = [0, 0, 0, 0, 0, 0, measure.ideal_code(0.1)] + [measure.ideal_code(0.1)] * 5
    table = waves(vins, codes, enable_at=0.2e-9)
    edges, _, found = measure.conversions(table, VDD, LATENCY)
    assert measure.first_good_cycle(table, edges, found, VDD) == 11


def test_cli_prints_figures(tmp_path, capsys):
    vins = [(-0.4 + 0.8 * (j + 0.5) / 16) for j in range(16)]
    codes = [measure.ideal_code(v) for v in vins]
    path = write(tmp_path, waves(vins, codes))
    assert measure.main(["ramp", path, "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "missing_codes = 0" in out and "max_error_lsb = 0" in out and "lost_samples = 0" in out


def test_missing_column_fails(tmp_path, capsys):
    table = waves([0.0] * 4, [8] * 4)
    del table["valid"]
    assert measure.main(["ramp", write(tmp_path, table), "--vdd", "1.2"]) != 0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(clk) v(vinp_s) v(vinn_s) v(valid) v(flash) v(code0) v(code1) v(code2) v(code3)\n"
                    "1 2 3 x 5 6 7 8 9 10\n")
    assert measure.main(["ramp", str(path), "--vdd", "1.2"]) != 0
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert measure.main(["ramp", str(empty), "--vdd", "1.2"]) != 0
    assert measure.main(["ramp", str(tmp_path / "none.txt"), "--vdd", "1.2"]) != 0


def test_ngspice_names_are_read(tmp_path):
    table = waves([0.0] * 4, [8] * 4)
    renamed = {("time" if k == "time" else f"v({k})"): v for k, v in table.items()}
    path = write(tmp_path, renamed)
    assert measure.main(["sine", path, "--vdd", "1.2"]) == 0


def supply_table(period, cycles, start_up_ma, running_ma):
    """A clock and a supply current that is start_up_ma before the second edge, running_ma after."""
    t = np.arange(0, cycles * period, period / 40)
    shifted = t - period / 2
    clk = np.where(((shifted % period) < period / 2) & (shifted >= 0), VDD, 0.0)
    i_vdd = np.where(t < 1.5 * period, -start_up_ma * 1e-3, -running_ma * 1e-3)
    return {"time": t, "clk": clk, "i_vdd": i_vdd, "i_vrp": np.full(len(t), -50e-6)}


def test_scaling_ratio(tmp_path, capsys):
    fast = write(tmp_path, supply_table(4e-9, 12, 10.0, 1.0), "fast.txt")
    slow = write(tmp_path, supply_table(10e-9, 12, 10.0, 0.4), "slow.txt")
    # the start-up current before the second edge must not count
    assert measure.main(["scaling", fast, slow, "--vdd", "1.2"]) == 0
    assert "power_ratio_pct = 42.86" in capsys.readouterr().out
    assert measure.main(["scaling", slow, fast, "--vdd", "1.2"]) == 0
    assert "power_ratio_pct = 233.33" in capsys.readouterr().out
    assert measure.main(["scaling", fast, "--vdd", "1.2"]) != 0


def test_power_window():
    t = np.linspace(0, 2e-6, 201)
    current = np.where(t < 1e-6, -10e-3, -1e-3)
    table = {"time": t, "i_vdd": current}
    assert measure.power(table, 1.0, ["i_vdd"], 1e-6, 2e-6)["i_vdd"] == pytest.approx(1e-3, rel=0.02)
    assert measure.power(table, 1.0, ["i_vdd"], 0, 1e-6)["i_vdd"] == pytest.approx(10e-3, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.power(table, 1.0, ["i_vdd"], 3e-6, 4e-6)


def test_powerdown_skips_start_up(tmp_path, capsys):
    t = np.linspace(0, 40e-9, 401)
    current = np.where(t < 5e-9, -1e-3, -1e-6)
    path = write(tmp_path, {"time": t, "i_vdd": current, "i_vrp": np.zeros_like(t)})
    assert measure.main(["pd", path, "--vdd", "1.2"]) == 0
    assert "idd_ua = 1.0000" in capsys.readouterr().out


# RECORD AFTER THE WAKE-UP
def early_errors():
    codes = [measure.ideal_code(v) for v in SINE]
    for j in range(3):
        codes[j] = codes[j] + 4 if codes[j] <= 11 else codes[j] - 4
    return codes


def test_record_from_skips_the_wake_up(tmp_path, capsys):
    path = write(tmp_path, waves(SINE, early_errors(), enable_at=0.2e-9))
    assert measure.main(["sine", path, "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "max_error_lsb = 4" in out and "lost_samples = 3" in out
    assert measure.main(["sine", path, "--vdd", "1.2", "--record-from", "4"]) == 0
    out = capsys.readouterr().out
    assert "max_error_lsb = 0" in out and "lost_samples = 0" in out and "conversions = 13" in out


def test_record_from_still_counts_errors_inside(tmp_path, capsys):
    codes = early_errors()
    codes[9] = codes[9] + 3 if codes[9] <= 12 else codes[9] - 3
    path = write(tmp_path, waves(SINE, codes, drop={4}, enable_at=0.2e-9))
    assert measure.main(["sine", path, "--vdd", "1.2", "--record-from", "4"]) == 0
    out = capsys.readouterr().out
    assert "max_error_lsb = 3" in out and "lost_samples = 2" in out


def test_record_from_counts_a_missing_first_code():
    codes = [measure.ideal_code(v) for v in SINE]
    table = waves(SINE, codes, drop={3}, enable_at=0.2e-9)
    edges, period, found = measure.conversions(table, VDD, LATENCY)
    start = measure.record_start(table, edges, VDD, 4)
    assert start == pytest.approx(PERIOD / 2 + 3 * PERIOD, abs=STEP)
    kept = [c for c in found if c.edge >= start]
    assert measure.lost_samples(edges, kept, LATENCY, period, table["time"][-1], start) == 1


def test_record_from_needs_en_and_a_real_edge(tmp_path):
    codes = [measure.ideal_code(v) for v in SINE]
    assert measure.main(["sine", write(tmp_path, waves(SINE, codes)), "--vdd", "1.2", "--record-from", "4"]) != 0
    path = write(tmp_path, waves(SINE, codes, enable_at=0.2e-9), "e.txt")
    assert measure.main(["sine", path, "--vdd", "1.2", "--record-from", "0"]) != 0
    assert measure.main(["sine", path, "--vdd", "1.2", "--record-from", "40"]) != 0
    assert measure.main(["ramp", path, "--vdd", "1.2", "--record-from", "4"]) != 0
