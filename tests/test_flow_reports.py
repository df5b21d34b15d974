# ============================================================================
# test_flow_reports.py  Known-answer tests of the flow report readers
# ============================================================================

from pathlib import Path

import pytest

from flow.run_flow import (FlowError, classify_untimed, design_area,
                           die_size_um, parse_sta, read, route_violations,
                           slack_figures, step_cpu_s, synth_cells,
                           timing_derate)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def sta_text():
    return (CASES / "sta_report.txt").read_text()


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

def test_worst_slack_per_corner():
    timing = parse_sta(sta_text())
    figures = slack_figures(timing["slack"])
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.56396)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.05598)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.68393)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.02684)


def test_worst_slack_in_both_orders():
    lines = sta_text().splitlines()
    reordered = "\n".join(reversed(lines[:-1])) + "\nend\n"
    forward = parse_sta(sta_text())
    backward = parse_sta(reordered)
    assert forward["slack"] == backward["slack"]
    assert forward["paths"] == backward["paths"]
    assert forward["internal"] == backward["internal"]


def test_negative_slack_is_kept():
    text = sta_text().replace("slack slow setup ref_clk 563.96",
                              "slack slow setup ref_clk -12.5")
    figures = slack_figures(parse_sta(text)["slack"])
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.0125)


def test_worst_path_end_points():
    paths = parse_sta(sta_text())["paths"]
    slack, start, end = paths[("fast", "hold")]
    assert slack == pytest.approx(26.843258)
    assert start == "u_counter.binary[0]$_DFF_PN0_/QN"
    assert end == "u_counter.binary[0]$_DFF_PN0_/D"
    assert paths[("slow", "setup")][1:] == ("reg_address[2]", "reg_read_data[2]")


def test_worst_register_path():
    internal = parse_sta(sta_text())["internal"]
    slack, start, end = internal[("slow", "setup")]
    assert slack == pytest.approx(616.588562)
    assert start == "u_search.cycles[0]$_DFF_PN0_/QN"
    assert end == "u_search.best_difference[1]$_DFFE_PN0P_/D"
    assert internal[("fast", "setup")][0] == pytest.approx(1180.106934)


def test_missing_register_paths_fail():
    text = "\n".join(line for line in sta_text().splitlines()
                     if not line.startswith("internal slow hold"))
    with pytest.raises(FlowError, match="hold path at slow"):
        parse_sta(text)


def test_registers_and_tied_pins():
    timing = parse_sta(sta_text())
    assert timing["registers"] == {"all": 590, "ref_clk": 561, "div_clk": 29}
    assert timing["tied"] == 593
    assert timing["instances"]["all"] == 7911
    assert timing["instances"]["tap"] == 330


def test_report_cut_short_fails():
    text = sta_text().replace("\nend\n", "\n")
    with pytest.raises(FlowError, match="cut short"):
        parse_sta(text)


def test_missing_corner_fails():
    text = "\n".join(line for line in sta_text().splitlines()
                     if not line.startswith("slack fast hold"))
    with pytest.raises(FlowError, match="hold slack at fast"):
        parse_sta(text)


def test_missing_clock_group_fails():
    text = "\n".join(line for line in sta_text().splitlines()
                     if " div_clk " not in line)
    with pytest.raises(FlowError, match="div_clk"):
        parse_sta(text)


def test_garbled_line_fails():
    text = sta_text().replace("slack slow hold ref_clk 55.98",
                              "slack slow hold ref_clk 55.98ps")
    with pytest.raises(FlowError, match="not understood"):
        parse_sta(text)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        parse_sta("")


# ----------------------------------------------------------------------------
# Timing derate
# ----------------------------------------------------------------------------

def final_sdc():
    return (CASES / "derate_final.sdc").read_text()


def test_derate_known_answer():
    assert timing_derate(final_sdc()) == (pytest.approx(1.05), pytest.approx(0.95))


def test_derate_swapped_sides():
    text = final_sdc().replace("-early 0.9500", "-early 1.0500").replace(
        "-late 1.0500", "-late 0.9500")
    assert timing_derate(text) == (pytest.approx(0.95), pytest.approx(1.05))


def test_missing_derate_is_one():
    lines = final_sdc().splitlines()
    no_late = "\n".join(line for line in lines if "-late" not in line)
    assert timing_derate(no_late) == (1.0, pytest.approx(0.95))
    none = "\n".join(line for line in lines if "derate" not in line)
    assert timing_derate(none) == (1.0, 1.0)


def test_derate_of_one_kind_leaves_the_other_at_one():
    text = "set_timing_derate -cell_delay -late 1.05\nset_timing_derate -early 0.95\n"
    assert timing_derate(text) == (1.0, pytest.approx(0.95))


def test_derate_without_side_sets_both():
    assert timing_derate("set_timing_derate 1.05\n") == (pytest.approx(1.05),
                                                         pytest.approx(1.05))


def test_weakest_derate_of_several_kinds():
    lines = (CASES / "derate_kinds.sdc").read_text().splitlines()
    for text in ("\n".join(lines), "\n".join(reversed(lines))):
        assert timing_derate(text) == (pytest.approx(1.01), pytest.approx(0.97))
    shared = "\n".join(line for line in lines if "get_cells" not in line)
    assert timing_derate(shared) == (pytest.approx(1.02), pytest.approx(0.97))
    wrapped = lines[-1].replace(" [get_cells", " \\\n [get_cells")
    text = "\n".join([*lines[:-1], wrapped])
    assert timing_derate(text) == (pytest.approx(1.01), pytest.approx(0.97))


@pytest.mark.parametrize("line", [
    "set_timing_derate -late 1.05x",
    "set_timing_derate -late",
    "set_timing_derate -late 1.05 1.10",
    "set_timing_derate -cell_check -late 1.10",
    "set_timing_derate -late -0.95",
    "set_timing_derate -late nan",
    "set_timing_derate -late 1.05 [get_cells {u1}",
])
def test_garbled_derate_fails(line):
    with pytest.raises(FlowError, match="derate line not understood"):
        timing_derate(final_sdc().replace("set_timing_derate -late 1.0500", line))


def test_missing_final_sdc_fails():
    with pytest.raises(FlowError, match="missing"):
        timing_derate(read(CASES / "absent_final.sdc"))


# ----------------------------------------------------------------------------
# Untimed endpoints
# ----------------------------------------------------------------------------

def test_crossing_endpoints_are_explained():
    crossing, unexplained = classify_untimed(parse_sta(sta_text())["untimed"])
    assert crossing == {"gray_sampler": 2, "div_reset": 2}
    assert unexplained == []


def test_other_untimed_endpoints_are_not():
    untimed = [("pin", "u_count_sync.stage2[0]$_DFF_NN0_/D"),
               ("pin", "u_search.count_latched[3]$_DFF_PN0_/D"),
               ("port", "reg_read_data[0]"),
               ("check_setup", "u_counter.binary[0]$_DFF_PN0_/D")]
    crossing, unexplained = classify_untimed(untimed)
    assert sum(crossing.values()) == 0
    assert len(unexplained) == 4


# ----------------------------------------------------------------------------
# Flow logs
# ----------------------------------------------------------------------------

def test_route_violations_after_last_iteration():
    assert route_violations((CASES / "route_clean.log").read_text(), "") == 0
    assert route_violations((CASES / "route_dirty.log").read_text(), "") == 12


def test_route_violations_in_drc_report():
    report = (CASES / "route_drc.rpt").read_text()
    assert route_violations((CASES / "route_clean.log").read_text(), report) == 2
    assert route_violations((CASES / "route_dirty.log").read_text(), report) == 12


def test_unfinished_routing_fails():
    text = (CASES / "route_clean.log").read_text().replace(
        "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="does not reach"):
        route_violations(text, "")


def test_routing_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_step_cpu_time():
    assert step_cpu_s((CASES / "route_clean.log").read_text()) == pytest.approx(305.0)
    assert step_cpu_s((CASES / "route_dirty.log").read_text()) == pytest.approx(62.0)
    with pytest.raises(FlowError):
        step_cpu_s("Elapsed time: 0:31.00[h:]min:sec.\n")


def test_area_die_and_cells():
    area = design_area("Design area 812 um^2 39% utilization.\n")
    assert area == (812.0, 39.0)
    box = "[INFO IFP-0100] Die BBox:  (  0.000  0.000 ) ( 48.813 40.500 ) um\n"
    assert die_size_um(box) == pytest.approx((48.813, 40.5))
    stat = "     6947  803.314 cells\n     1805   78.951   INVx1_ASAP7_75t_R\n"
    assert synth_cells(stat) == 6947
    for reader in (design_area, die_size_um, synth_cells):
        with pytest.raises(FlowError):
            reader("nothing here\n")
