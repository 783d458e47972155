"""The controller's OpenROAD flow: routes forswap_ctrl on ihp-sg13g2 and prints its figures."""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PLATFORM = "ihp-sg13g2"
DESIGN = "forswap_ctrl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# The typical Liberty is timed for its clock-to-output only, and no row reads it.
TIMED = dict(CORNERS, typical="sg13g2_stdcell_typ_1p20V_25C.lib")
ACTIVITY = ROOT / "build" / "ctrl" / "activity.txt"
CELL_MODELS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# REPORT PARSING

def worst_slack(text, kind):
    """Worst slack of one kind ("max" or "min") from report_worst_slack."""
    found = re.findall(rf"^worst slack {kind} {NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    return float(found[0])


def output_delay(text):
    """Worst clock-to-output at the ports, from the line the timing script prints."""
    found = re.findall(rf"^clock to output {NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'clock to output' line, found {len(found)}")
    return float(found[0])


def unconstrained_endpoints(text):
    """Count of unconstrained endpoints that check_setup lists."""
    match = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", text)
    return int(match.group(1)) if match else 0


def corner_power(text):
    """Total power in watts for each corner of report_power in the final report."""
    power = {}
    start = text.rfind("report_power")
    if start < 0:
        raise FlowError("no report_power section")
    for block in re.split(r"^Corner: ", text[start:], flags=re.MULTILINE)[1:]:
        corner = block.split(None, 1)[0]
        match = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%",
                          block, re.MULTILINE)
        if not match:
            raise FlowError(f"no total power for corner {corner}")
        power[corner] = float(match.group(4))
    if set(power) != set(CORNERS):
        raise FlowError(f"power reported for {sorted(power)}, expected {sorted(CORNERS)}")
    return power


def total_power(text):
    """Total power in watts of a report_power run with one corner loaded."""
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one total power line, found {len(found)}")
    return float(found[0][3])


def annotated_fraction(text):
    """Fraction of the pins whose activity came from the activity file."""
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(annotated) != 1 or len(missing) != 1:
        raise FlowError("no activity annotation report")
    total = int(annotated[0]) + int(missing[0])
    if total == 0:
        raise FlowError("the activity annotation lists no pin")
    return int(annotated[0]) / total


def route_violations(text):
    """Violations left after the last iteration of detailed routing."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise FlowError("detailed routing reported no violation count")
    return int(found[-1])


def design_area(metrics):
    """Standard-cell area in um2 and core utilisation from the final metrics."""
    try:
        area = float(metrics["finish__design__instance__area"])
        utilization = float(metrics["finish__design__instance__utilization"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"final metrics lack the design area: {error}") from error
    return area, utilization


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# RUNNING

def flow_environment(run):
    env = dict(os.environ)
    env.pop("FORSWAP_CORNER", None)
    env.update(WORK_HOME=str(run), FORSWAP_ROOT=str(ROOT), NUM_CORES="1")
    return env


def run_flow(run, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow scripts")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={run}", f"FORSWAP_ROOT={ROOT}", "NUM_CORES=1", "finish"]
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                env=flow_environment(run)).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {log}")


def openroad(script, log, corner, run):
    env = flow_environment(run)
    env["FORSWAP_CORNER"] = corner
    with open(log, "w") as out:
        status = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                                stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"openroad stopped with status {status}, see {log}")


def routed_design(results, corner):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    return [
        f"read_liberty {platform / 'lib' / TIMED[corner]}",
        f"read_db {results / '6_final.odb'}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {ROOT / 'flow' / 'forswap_ctrl.sdc'}",
        "set_propagated_clock [all_clocks]",
    ]


def time_corners(run, results, reports):
    """Times the routed database once for each corner, with that corner's Liberty and tlogic."""
    for corner in TIMED:
        script = reports / f"7_sta_{corner}.tcl"
        report = reports / f"7_sta_{corner}.rpt"
        script.write_text("\n".join(routed_design(results, corner) + [
            f"check_setup -verbose > {reports / f'7_sta_{corner}_checks.rpt'}",
            f"report_worst_slack -max -digits 4 > {report}",
            f"report_worst_slack -min -digits 4 >> {report}",
            # The output delay leaves exactly tlogic after the launching edge, so
            # the clock-to-output is tlogic less the slack.
            "set output_path [lindex [find_timing_paths -path_delay max -to [all_outputs] -sort_by_slack] 0]",
            f"set out [open {report} a]",
            'puts $out "clock to output [format %.4f [expr {$tlogic - [get_property $output_path slack]}]]"',
            "close $out",
            f"report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 >> {report}",
            f"report_checks -path_delay max -to [all_outputs] -group_path_count 7 -format end -digits 3 >> {report}",
            f"report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> {report}",
            "",
        ]))
        openroad(script, reports / f"7_sta_{corner}.log", corner, run)


def functional_cells(source):
    """The kit's cell models without their timing. Icarus can't read the specify blocks, and
    without them nothing drives the delayed copies of the inputs, so each is tied to its input."""
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", "", source, flags=re.MULTILINE | re.DOTALL)

    def tie(match):
        names = [name.strip() for name in match.group(1).split(",")]
        ties = "".join(f"\tassign {name} = {name[len('delayed_'):]};\n" for name in names)
        return match.group(0) + ties

    return re.sub(r"^\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;[^\n]*\n", tie, text, flags=re.MULTILINE)


def replay_activity(results, folder):
    """Runs the bench's sine on the routed netlist in Icarus and returns the VCD it dumped."""
    status = subprocess.run(["make", "-s", "-C", str(ROOT), "ctrl-activity"], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if status.returncode != 0 or not ACTIVITY.is_file():
        raise FlowError(f"no activity table: {status.stdout.strip()[-300:]}")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    if not (models / "sg13g2_stdcell.v").is_file():
        raise FlowError(f"no cell models under {models}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.v"
    cells.write_text(functional_cells((models / "sg13g2_stdcell.v").read_text()))
    binary, dump, log = folder / "replay.vvp", folder / "activity.vcd", folder / "replay.log"
    with open(log, "w") as out:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "ctrl_activity",
                                str(ROOT / "tb" / "ctrl_activity.sv"), str(results / "6_final.v"), str(cells),
                                str(models / "sg13g2_udp.v")], stdout=out, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise FlowError(f"Icarus could not build the replay, see {log}")
        ran = subprocess.run(["vvp", "-n", str(binary), f"+table={ACTIVITY}", f"+dump={dump}"],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        out.write(ran.stdout)
    found = re.findall(r"^mismatches = (\d+)$", ran.stdout, re.MULTILINE)
    lines = re.findall(r"^lines (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or len(found) != 1 or not lines or int(lines[0]) == 0:
        raise FlowError(f"the replay on the routed netlist did not finish, see {log}")
    if int(found[0]):
        raise FlowError(f"the routed netlist differs from the RTL at {found[0]} lines of the replay, see {log}")
    return dump


def activity_power(run, results, reports):
    """Power of the routed controller at each corner from the activity of the bench's sine."""
    dump = replay_activity(results, run / "activity")
    for corner in CORNERS:
        script = reports / f"8_power_{corner}.tcl"
        report = reports / f"8_power_{corner}.rpt"
        script.write_text("\n".join(routed_design(results, corner) + [
            f"read_vcd -scope ctrl_activity/dut {dump}",
            f"report_activity_annotation > {report}",
            f"report_power -digits 6 >> {report}",
            "",
        ]))
        openroad(script, reports / f"8_power_{corner}.log", corner, run)


def figures(run):
    """Every figure of one finished run, read from its reports; raises FlowError on any gap."""
    base = Path(PLATFORM) / DESIGN / "base"
    logs, reports = run / "logs" / base, run / "reports" / base
    values = {"route_violations": route_violations(read_report(logs / "5_2_route.log"))}

    for corner in CORNERS:
        checks = read_report(reports / f"7_sta_{corner}_checks.rpt")
        if unconstrained_endpoints(checks):
            raise FlowError(f"unconstrained endpoints at {corner}")
        text = read_report(reports / f"7_sta_{corner}.rpt")
        values[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        values[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")

    for corner in TIMED:
        text = read_report(reports / f"7_sta_{corner}.rpt")
        values[f"tlogic_{corner}_ns"] = output_delay(text)

    power = corner_power(read_report(reports / "6_finish.rpt"))
    for corner in CORNERS:
        values[f"power_{corner}_mw"] = power[corner] * 1e3
    values["power_mw"] = max(power.values()) * 1e3

    # A pin the replay did not reach would take the default activity, so
    # every pin must come from the file.
    for corner in CORNERS:
        text = read_report(reports / f"8_power_{corner}.rpt")
        if annotated_fraction(text) < 1:
            raise FlowError(f"pins without activity from the replay at {corner}")
        values[f"power_activity_{corner}_mw"] = total_power(text) * 1e3

    try:
        metrics = json.loads(read_report(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable final metrics: {error}") from error
    values["area_um2"], values["utilization"] = design_area(metrics)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # Under signoff each run gets its own folder, so that two runs of the
    # bench at once never share a flow folder.
    default_run = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else "build/flow/run"
    parser.add_argument("--run", default=str(default_run), help="run folder, emptied first")
    parser.add_argument("--report-only", action="store_true",
                        help="read the figures of a finished run without running the flow")
    parser.add_argument("--retime", action="store_true",
                        help="time a routed run again and redo its power, without running the flow")
    args = parser.parse_args(argv)
    run = (ROOT / args.run).resolve()
    base = Path(PLATFORM) / DESIGN / "base"

    try:
        if args.retime:
            time_corners(run, run / "results" / base, run / "reports" / base)
            activity_power(run, run / "results" / base, run / "reports" / base)
        elif not args.report_only:
            if run.exists():
                shutil.rmtree(run)
            run.mkdir(parents=True)
            start = time.monotonic()
            run_flow(run, run / "flow.log")
            time_corners(run, run / "results" / base, run / "reports" / base)
            activity_power(run, run / "results" / base, run / "reports" / base)
            wall = time.monotonic() - start
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"flow took {wall:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU")
        values = figures(run)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
