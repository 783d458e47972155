import json

import pytest

from forswap import flow

POWER = """finish report_checks -path_delay min
--------------------------------------------------------------------------
Corner: fast
Startpoint: s1_pos[3]$_DFF_PN0_

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.52e-03   1.63e-05   3.22e-07   1.54e-03  47.3%
Combinational          1.44e-04   1.24e-04   4.49e-07   2.69e-04   8.3%
Clock                  9.88e-04   4.60e-04   2.45e-07   1.45e-03  44.5%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  2.66e-03   6.01e-04   1.02e-06   3.26e-03 100.0%
                          81.5%      18.4%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.10e-03   2.20e-05   1.00e-09   2.12e-03  47.3%
----------------------------------------------------------------
Total                  3.70e-03   8.80e-04   2.00e-09   4.58e-03 100.0%
                          80.8%      19.2%       0.0%
"""

SLACK = """worst slack max -0.7412
worst slack min 0.0532
clock to output 1.2842
Startpoint: valid_fall$_DFF_NN0_
"""

ACTIVITY = """Annotated 2754 pin activities.
vcd          2754
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.236526e-03 5.238744e-05 4.010236e-07 2.289314e-03  52.6%
Combinational        3.113677e-04 2.372532e-04 3.739693e-07 5.489948e-04  12.6%
Clock                1.007193e-03 5.070668e-04 2.556376e-07 1.514515e-03  34.8%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.555086e-03 7.967076e-04 1.030629e-06 4.352824e-03 100.0%
                            81.7%        18.3%         0.0%
"""

PORTS_ONLY = ACTIVITY.replace("Annotated 2754", "Annotated 73").replace("vcd          2754", "vcd            73") \
    .replace("unannotated     0", "unannotated  2681")

CELLS = """module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	not (int_fwire_r, delayed_RESET_B);
	specify
		(posedge CLK => (Q+:D)) = 0;
		$setuphold (posedge CLK, posedge D, 0, 0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 27.
[INFO DRT-0195] Start 5th optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

CHECKS_CLEAN = "Warning: There are 2 input ports missing set_input_delay.\n"
CHECKS_OPEN = "Warning: There are 3 unconstrained endpoints.\n  code[0]\n"


# KNOWN ANSWERS

def test_slack():
    assert flow.worst_slack(SLACK, "max") == pytest.approx(-0.7412)
    assert flow.worst_slack(SLACK, "min") == pytest.approx(0.0532)


def test_power_by_corner():
    power = flow.corner_power(POWER)
    assert power["slow"] == pytest.approx(3.26e-3)
    assert power["fast"] == pytest.approx(4.58e-3)


def test_clock_to_output():
    assert flow.output_delay(SLACK) == pytest.approx(1.2842)


def test_activity_power():
    assert flow.total_power(ACTIVITY) == pytest.approx(4.352824e-3)
    assert flow.annotated_fraction(ACTIVITY) == 1
    assert flow.annotated_fraction(PORTS_ONLY) == pytest.approx(73 / 2754)


def test_cell_models_lose_their_timing_only():
    cells = flow.functional_cells(CELLS)
    assert "specify" not in cells and "$setuphold" not in cells
    for pin in ("D", "RESET_B", "CLK"):
        assert f"assign delayed_{pin} = {pin};" in cells
    assert "not (int_fwire_r, delayed_RESET_B);" in cells and "endmodule" in cells


def test_route_violations_take_the_last_iteration():
    assert flow.route_violations(ROUTE) == 0


def test_unconstrained_endpoints():
    assert flow.unconstrained_endpoints(CHECKS_CLEAN) == 0
    assert flow.unconstrained_endpoints(CHECKS_OPEN) == 3


def test_area():
    metrics = {"finish__design__instance__area": 15636.2, "finish__design__instance__utilization": 0.58}
    assert flow.design_area(metrics) == pytest.approx((15636.2, 0.58))


# REPORTS THAT MUST FAIL

def test_missing_slack_line_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max -0.7412\n", "min")


def test_unparsed_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max INF\n", "max")


def test_missing_corner_power_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_power(POWER.split("Corner: fast")[0])


def test_route_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_clock_to_output_fails():
    with pytest.raises(flow.FlowError):
        flow.output_delay("worst slack max -0.7412\n")


def test_activity_report_without_annotation_fails():
    with pytest.raises(flow.FlowError):
        flow.annotated_fraction(ACTIVITY.split("Group")[1])
    with pytest.raises(flow.FlowError):
        flow.total_power(ACTIVITY.split("Total    ")[0])


def test_area_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.design_area({"finish__design__instance__count": 900})


def write_run(run, slow_slack=SLACK, activity=ACTIVITY):
    base = "ihp-sg13g2/forswap_ctrl/base"
    logs, reports = run / "logs" / base, run / "reports" / base
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__design__instance__area": 15636.2, "finish__design__instance__utilization": 0.58}))
    (reports / "6_finish.rpt").write_text(POWER)
    for corner in flow.TIMED:
        (reports / f"7_sta_{corner}_checks.rpt").write_text(CHECKS_CLEAN)
        (reports / f"7_sta_{corner}.rpt").write_text(slow_slack if corner == "slow" else SLACK)
    for corner in flow.CORNERS:
        (reports / f"8_power_{corner}.rpt").write_text(activity)
    return reports


def test_whole_run(tmp_path):
    write_run(tmp_path)
    values = flow.figures(tmp_path)
    assert values["route_violations"] == 0
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.7412)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0532)
    assert values["power_mw"] == pytest.approx(4.58)
    assert values["tlogic_typical_ns"] == pytest.approx(1.2842)
    assert values["power_activity_fast_mw"] == pytest.approx(4.352824)
    assert values["area_um2"] == pytest.approx(15636.2)


def test_default_activity_run_prints_no_figure(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, activity=PORTS_ONLY)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    assert flow.main(["--run", str(tmp_path), "--report-only"]) != 0
    assert " = " not in capsys.readouterr().out


def test_missing_report_prints_no_figure(tmp_path, capsys, monkeypatch):
    reports = write_run(tmp_path)
    (reports / "7_sta_fast.rpt").unlink()
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    assert flow.main(["--run", str(tmp_path), "--report-only"]) != 0
    assert " = " not in capsys.readouterr().out


def test_unconstrained_run_prints_no_figure(tmp_path, capsys, monkeypatch):
    reports = write_run(tmp_path)
    (reports / "7_sta_slow_checks.rpt").write_text(CHECKS_OPEN)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    assert flow.main(["--run", str(tmp_path), "--report-only"]) != 0
    assert " = " not in capsys.readouterr().out
