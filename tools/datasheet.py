#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the folders of a sign-off run.

Every figure comes from the benches' own printed lines ("name = value") in
build/signoff/forswap/spec/BENCH/RUN/{run.log,post.log,command.log}. The run is
named by the commit it was made from, which is given on the command line.
"""
import argparse
import csv
import json
import pathlib
import re
import statistics
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"^sample \d+: edge ([-0-9.]+) ns vin ([-0-9.]+) mV code (\d+) ideal (\d+) error (-?\d+) (\w+)")


def figures(folder):
    out = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    out[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return out


def runs(spec, bench):
    folder = spec / bench
    if not folder.is_dir():
        return {}
    return {run.name: figures(run) for run in sorted(folder.iterdir()) if run.is_dir()}


def slowest_unit(spec, corner):
    """The comparator and channel that cmp_tdec_all names as slowest, or None."""
    log = spec / "cmp_tdec_all" / corner / "command.log"
    if not log.exists():
        return None
    found = re.search(r"^slowest: comparator (\d+) channel ([AB])$", log.read_text(), re.M)
    return f"{found.group(1)}{found.group(2)}" if found else None


def value(table, bench, run, name, fmt="{:.3g}"):
    if run not in table.get(bench, {}):
        return "not run"
    found = table[bench][run].get(name)
    return "no value" if found is None else fmt.format(found)


def corner_row(table, label, bench, name, fmt="{:.3g}", where=None):
    cells = [value(table, bench, c, name, fmt) for c in CORNERS]
    return f"| {label} | " + " | ".join(cells) + f" | {where or bench} |"


CORNER_HEADER = ["| figure | tt | ss_hot | ss_cold | ff_cold | bench |", "|---|---|---|---|---|---|"]


def spec_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    rows = []
    if "include" in data:
        for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            rows += spec_rows(name)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text} over {row.get('samples', '')} samples".replace("  ", " ")
    if row.get("at"):
        text += " at " + ", ".join(f"{key} {value}" for key, value in row["at"].items())
    if row.get("stretch"):
        text += " (stretch)"
    return text


def margin_text(row, every):
    """Distance of the worst figure from the limit, positive when met; blank for a statistic."""
    if not every or row.get("statistic"):
        return ""
    margins = []
    if "max" in row:
        margins.append(row["max"] - max(every))
    if "min" in row:
        margins.append(min(every) - row["min"])
    return f"{min(margins):+.4g}" if margins else ""


def row_values(values_csv):
    """row -> corner -> list of (value, netlist) from the run's values.csv."""
    out = {}
    if not values_csv.exists():
        return out
    with values_csv.open() as f:
        for record in csv.DictReader(f):
            corner = record["where"].split("/")[0].split(" ")[0]
            out.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record.get("netlist", "")))
    return out


def row_status(report):
    if not report.exists():
        return {}, []
    data = json.loads(report.read_text())
    spec = data.get("checks", {}).get("spec", {})
    status = {item["name"]: (item["status"], item.get("text", "")) for item in spec.get("items", [])}
    faults = data.get("checks", {}).get("faults", {}).get("items", [])
    return status, faults


def rows_table(config, folder):
    values = row_values(folder / "spec" / "values.csv")
    status, faults = row_status(folder / "report.json")
    lines = ["| row | limit | tt | ss_hot | ss_cold | ff_cold | margin | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows(config):
        cells = []
        for corner in CORNERS:
            found = values.get(row["name"], {}).get(corner, [])
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0][0]:.4g}")
            else:
                cells.append(f"{len(found)} values, {min(v for v, _ in found):.4g} to {max(v for v, _ in found):.4g}")
        state, text = status.get(row["name"], ("stretch, gates nothing" if row.get("stretch") else "not run", ""))
        verdict = {"pass": "met", "fail": "missed", "pending": "missed, pending"}.get(state, state)
        if text:
            verdict += ": " + " ".join(text.split()).replace("|", "/")
        every = [v for found in values.get(row["name"], {}).values() for v, _ in found]
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {margin_text(row, every)} | {verdict} |")
    fault_lines = []
    if faults:
        fault_lines = ["| fault | result |", "|---|---|"]
        fault_lines += [f"| {item['name']} | {item['status']}: {item.get('text', '')} |" for item in faults]
    return lines, fault_lines


def sweep_lines(path):
    if not path.exists():
        return ["Power and flash fraction against clock rate: doc/sweep.csv is missing, so `make sweep` "
                "has not been run."]
    with path.open() as f:
        comment = f.readline().lstrip("# ").strip()
        records = list(csv.DictReader(f))
    corners = sorted({r["corner"] for r in records})
    lines = ["### Against clock rate", "",
             f"adc_power's sine at each clock rate ({comment}; corners run: {', '.join(corners)}). "
             "A lost sample or a code more than 1 LSB off is a failure and is shown as measured.", "",
             "| corner | rate (MS/s) | power (mW) | flash fraction | lost samples | largest error (LSB) |",
             "|---|---|---|---|---|---|"]
    for r in records:
        lines.append(f"| {r['corner']} | {float(r['rate_msps']):.0f} | {r['power_mw']} | {r['flash_fraction']} "
                     f"| {r['lost_samples']} | {r['max_error_lsb']} |")
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        lines += ["", f"Not run at {', '.join(missing)}."]
    if (path.parent / "sweep.png").exists():
        lines += ["", "![power and flash fraction against clock rate](sweep.png)"]
    return lines


def model_lines(spec):
    runs_model = runs(spec, "model")
    runs_agree = runs(spec, "model_agree")
    lines = ["## Real-number model", "",
             "ENOB and DNL come from the model (doc/model.md) with its parameters from block benches of "
             "the same corner and mismatch sample, a 1024-sample near-Nyquist sine at 250 MS/s. The "
             "agreement compares the model's mean search time with the transistor converter's.", "",
             "| run | ENOB (bit) | DNL, largest (LSB) | flash fraction |", "|---|---|---|---|"]
    if not runs_model:
        lines.append("| not run | | | |")
    for run, found in runs_model.items():
        cells = [value({"m": runs_model}, "m", run, name, "{:.3f}") for name in ("enob", "dnl_max_lsb", "flash_fraction")]
        lines.append(f"| {run} | " + " | ".join(cells) + " |")
    lines += ["", CORNER_HEADER[0], CORNER_HEADER[1],
              corner_row({"model_agree": runs_agree}, "search time, model against transistors (%)",
                         "model_agree", "bs_time_error_pct", "{:.2f}"), ""]
    return lines


def controller_lines(spec):
    found = runs(spec, "ctrl_flow")
    figures_flow = next(iter(found.values()), {})
    lines = ["## Controller", "",
             "forswap_ctrl through the kit's stock OpenROAD flow (doc/flow.md), timed at the kit's slow "
             "and fast Liberty.", "", "| figure | value |", "|---|---|"]
    for label, name in [("detailed-route violations", "route_violations"),
                        ("setup slack, slow (ns)", "setup_slack_slow_ns"),
                        ("hold slack, slow (ns)", "hold_slack_slow_ns"),
                        ("setup slack, fast (ns)", "setup_slack_fast_ns"),
                        ("hold slack, fast (ns)", "hold_slack_fast_ns"),
                        ("power, OpenROAD default activity (mW)", "power_mw"),
                        ("cell area (um2)", "area_um2")]:
        number = figures_flow.get(name)
        lines.append(f"| {label} | {'no value' if number is None else f'{number:.5g}'} |")
    return lines + [""]


HOLD_CAPACITOR = re.compile(r"name=CH[AB][PN] model=cap_cmim w=([0-9.eE+-]+) l=([0-9.eE+-]+) m=(\d+)")


def hold_capacitors(schematic):
    """Sides in um of the four hold capacitors, as drawn in the track-and-hold's schematic."""
    sizes = [(float(w) * 1e6, float(l) * 1e6, int(m))
             for w, l, m in HOLD_CAPACITOR.findall(pathlib.Path(schematic).read_text())]
    if len(sizes) != 4 or len(set(sizes)) != 1 or sizes[0][2] != 1:
        raise SystemExit(f"{schematic}: expected four equal single hold capacitors, found {sizes}")
    return sizes[0][:2]


def area_lines(array_area, spec, schematic):
    flow = next(iter(runs(spec, "ctrl_flow").values()), {})
    controller = flow.get("area_um2")
    lines = ["## Area", "",
             f"The drawn array (ladder, fifteen comparators and two dummy units) measures {array_area:.0f} um2, "
             "from the forswap_array configuration's run. The rest of the macro is not drawn."]
    if controller is not None:
        width, length = hold_capacitors(schematic)
        hold = 4 * width * length
        estimate = array_area + hold + controller
        lines += ["", f"A lower bound for the macro: the array, the four {width:g} x {length:g} um hold capacitors "
                  f"({hold:.0f} um2) and the controller's cells ({controller:.0f} um2) come to "
                  f"{estimate / 1e6:.3f} mm2, before the track-and-hold's switches, the ready logic, the "
                  "banks, the controller's placement density and the top-level wiring."]
    return lines + [""]


def offset_sigma(table, corner, name):
    samples = [f[name] for run, f in table.get("cmp_offset", {}).items()
               if run.startswith(f"{corner}_sample") and name in f and abs(f[name]) < 90]
    if len(samples) < 2:
        return "not run", 0
    return f"{statistics.stdev(samples):.2f}", len(samples)


def transfer_plot(spec, path):
    post = spec / "adc_ramp" / "tt" / "post.log"
    if not post.exists():
        return False
    points = [SAMPLE.match(line) for line in post.read_text().splitlines()]
    points = [m for m in points if m]
    if not points:
        return False
    vin = [float(m.group(2)) for m in points]
    code = [int(m.group(3)) for m in points]
    ideal = [int(m.group(4)) for m in points]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.step(vin, ideal, where="mid", color="0.6", label="ideal")
    ax.plot(vin, code, "o", ms=3, label="converter")
    ax.set_xlabel("differential input at the sampling edge (mV)")
    ax.set_ylabel("code")
    ax.set_title("Ramp at tt, extracted array")
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return True


def flash_plot(table, path):
    values = [table.get("adc_ramp", {}).get(c, {}).get("flash_fraction") for c in CORNERS]
    if all(v is None for v in values):
        return False
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=100)
    ax.bar(CORNERS, [0 if v is None else v for v in values], color="tab:blue")
    ax.set_ylim(0, 1)
    ax.set_ylabel("flash fraction")
    ax.set_title("Share of flash conversions on the ramp, extracted array")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/forswap/spec")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--run", default="", help="how the run was made, for the opening sentence")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--note", default="", help="a sentence on what the run did not give")
    parser.add_argument("--config", default="signoff/forswap.toml")
    parser.add_argument("--sweep", default="doc/sweep.csv")
    parser.add_argument("--hold-schematic", default="xschem/forswap_th.sch")
    parser.add_argument("--array-report", default="build/signoff/forswap_array/report.json",
                        help="the drawn array's sign-off report, for its area")
    args = parser.parse_args()
    spec = pathlib.Path(args.spec)
    folder = spec.parent
    out = pathlib.Path(args.out)
    benches = ["adc_ramp", "adc_meta", "adc_power", "adc_wake", "adc_pd", "adc_scaling", "adc_320",
               "cmp_offset", "cmp_tdec", "cmp_tdec_all", "cmp_kick", "th_pedestal"]
    table = {b: runs(spec, b) for b in benches}
    run_name = f"`signoff run signoff/forswap.toml` at commit {args.commit}" + (f" ({args.run})" if args.run else "")

    lines = ["# Forswap datasheet", "",
             f"Every figure below is from the drawn array's extracted netlist (capacitance only) "
             f"with the schematics of the other blocks, whose wires carry estimated loads, made by "
             f"{run_name}, "
             "unless a row says otherwise. The whole-converter benches run every analog block as "
             "transistors with the controller co-simulated through d_cosim. \"not run\" marks a bench "
             "that does not run at that corner, and \"no value\" one that ran and gave no figure "
             "(its run log says why).", ""]

    row_lines, fault_lines = rows_table(args.config, folder)
    lines += ["## Rows", "",
              "Each row of the sign-off with its limit, its figure at each corner and its status in "
              "that run. A row with mismatch samples gives the range of its samples; its status "
              "gives the statistic. Missed rows are listed with their causes in signoff/pending.", ""]
    lines += row_lines + [""]
    if fault_lines:
        lines += ["## Planted faults", "",
                  "Each fault is a patch applied to a copy of the design; it must make its row fail.", ""]
        lines += fault_lines + [""]

    lines += ["## Whole converter", ""] + CORNER_HEADER
    rows = [("missing codes on the ramp", "adc_ramp", "missing_codes", "{:.0f}"),
            ("largest code error on the ramp (LSB)", "adc_ramp", "max_error_lsb", "{:.0f}"),
            ("lost samples on the ramp", "adc_ramp", "lost_samples", "{:.0f}"),
            ("flash fraction on the ramp", "adc_ramp", "flash_fraction", "{:.2f}"),
            ("bad cycles within 1 mV of the thresholds", "adc_meta", "bad_cycles", "{:.0f}"),
            ("of those, flash cycles", "adc_meta", "flash_bad_cycles", "{:.0f}"),
            ("flash fraction near the thresholds", "adc_meta", "flash_fraction", "{:.2f}"),
            ("cycles from EN to the first good code", "adc_wake", "first_code_cycles", "{:.0f}")]
    lines += [corner_row(table, label, bench, name, fmt) for label, bench, name, fmt in rows]
    lines.append("")

    lines += ["## Power", "",
              "Power counts the ladder current at VDD, as if the reference ran from VDD. The "
              "controller's power is not included; the OpenROAD flow's figure is in the Controller "
              "section.", "",
              "| figure | value | bench, corner |", "|---|---|---|"]
    for label, bench, run, name in [
            ("power at 250 MS/s, near-Nyquist sine (mW)", "adc_power", "tt", "power_mw"),
            ("of which from VDD (mW)", "adc_power", "tt", "power_i_vdd_mw"),
            ("of which the ladder (mW)", "adc_power", "tt", "power_i_vrp_mw"),
            ("flash fraction, 250 MS/s sine", "adc_power", "tt", "flash_fraction"),
            ("largest code error, 250 MS/s sine (LSB)", "adc_power", "tt", "max_error_lsb"),
            ("power at 250 MS/s in the scaling bench (mW)", "adc_scaling", "tt", "power_fast_mw"),
            ("power at 100 MS/s (mW)", "adc_scaling", "tt", "power_slow_mw"),
            ("power at 100 MS/s against 250 MS/s (%)", "adc_scaling", "tt", "power_ratio_pct"),
            ("power-down supply current (uA)", "adc_pd", "tt", "idd_ua"),
            ("lost samples at 320 MS/s", "adc_320", "ss_hot", "lost_samples"),
            ("flash fraction at 320 MS/s", "adc_320", "ss_hot", "flash_fraction"),
            ("largest code error at 320 MS/s (LSB)", "adc_320", "ss_hot", "max_error_lsb")]:
        fmt = "{:.3f}" if name.endswith("_mw") else "{:.3g}"
        lines.append(f"| {label} | {value(table, bench, run, name, fmt)} | {bench}, {run} |")
    lines += [""] + sweep_lines(pathlib.Path(args.sweep)) + [""]
    if args.note:
        lines += [args.note, ""]

    lines += ["## Comparator", ""] + CORNER_HEADER
    for label, name in [("offset sigma, comparator 15, channel A (mV)", "offset_mv"),
                        ("offset sigma, comparator 1, channel A (mV)", "offset1_mv"),
                        ("offset sigma, comparator 8, channel A (mV)", "offset8_mv"),
                        ("offset sigma, comparator 15, channel B (mV)", "offsetb_mv"),
                        ("offset sigma, comparator 1, channel B (mV)", "offsetb1_mv"),
                        ("offset sigma, comparator 8, channel B (mV)", "offsetb8_mv")]:
        cells = []
        for corner in CORNERS:
            sigma, count = offset_sigma(table, corner, name)
            cells.append(sigma if count == 0 else f"{sigma} ({count})")
        lines.append(f"| {label} | " + " | ".join(cells) + " | cmp_offset, samples in brackets |")
    lines.append(corner_row(table, "decision time at 5 mV, comparator 15, channel A, the bench's gate (ns)",
                            "cmp_tdec", "tdec_ns"))
    slowest = slowest_unit(spec, "ss_hot")
    lines.append(corner_row(table, "decision time at 5 mV, slowest comparator and channel, its own gate (ns)",
                            "cmp_tdec_all", "tdec_ns", fmt="{:.4f}",
                            where=f"cmp_tdec_all, slowest {slowest} at ss_hot" if slowest else "cmp_tdec_all"))
    lines.append(corner_row(table, "flash against search threshold (mV)", "cmp_kick", "kick_shift_mv"))
    lines += ["", "Each offset sigma is that of one draw of the samples in brackets. A sigma of 30 samples is "
              "known to about +-13% (one standard error), so one above about 5.3 mV does not establish a "
              "margin against the 6 mV limit.", ""]

    lines += ["## Track-and-hold", ""] + CORNER_HEADER
    for label, name in [("signal-dependent differential pedestal (mV)", "ped_diff_mv"),
                        ("common-mode pedestal (mV)", "ped_cm_mv"),
                        ("switch resistance (ohm)", "ron_ohm")]:
        lines.append(corner_row(table, label, "th_pedestal", name))
    array = json.loads(pathlib.Path(args.array_report).read_text())
    area = array["figures"]["forswap_array.area_um2"]
    lines += [""] + model_lines(spec) + controller_lines(spec) + area_lines(area, spec, args.hold_schematic)

    if transfer_plot(spec, out / "ramp_tt.png"):
        lines += ["## Plots", "", "![ramp at tt](ramp_tt.png)", ""]
    if flash_plot(table, out / "flash_fraction.png"):
        lines += ["![flash fraction](flash_fraction.png)", ""]
    lines += ["This file and its plots are generated by tools/datasheet.py from that run.", ""]
    (out / "datasheet.md").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
