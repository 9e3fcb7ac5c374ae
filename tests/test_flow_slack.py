import pathlib

import pytest

from samref.slack import SDC, SlackError, check, main, parse_log, stated_period

CASES = pathlib.Path(__file__).parent / "cases"
GOOD = (CASES / "flow_slack_good.log").read_text()
PERIOD = 250.0


def judge(text):
    return check(parse_log(text, "log"), PERIOD, "log")


def replace(text, old, new):
    assert old in text
    return text.replace(old, new)


# STATED PERIOD

def test_period_is_read_from_the_constraints():
    assert stated_period(SDC.read_text(), SDC) == PERIOD


def test_constraints_with_two_periods_fail():
    with pytest.raises(SlackError, match="2 lines"):
        stated_period((CASES / "flow_sdc_two_periods.sdc").read_text(), "sdc")


def test_constraints_without_a_period_fail():
    with pytest.raises(SlackError, match="0 lines"):
        stated_period((CASES / "flow_sdc_no_period.sdc").read_text(), "sdc")


# GOOD LOG

def test_good_log_gives_its_figures():
    assert judge(GOOD) == [
        "setup_slack_slow_ns = 196.7091",
        "hold_slack_slow_ns = 0.1081",
        "setup_slack_fast_ns = 198.3462",
        "hold_slack_fast_ns = 0.1130",
        "setup_slack_slow_hot_ns = 196.9769",
        "hold_slack_slow_hot_ns = 0.2200",
        "setup_slack_slow_cold_ns = 196.7091",
        "hold_slack_slow_cold_ns = 0.1081",
        "clock_period_ns = 250.0000",
        "area_um2 = 2556",
    ]


def test_negative_slack_is_passed_on_with_its_sign():
    lines = judge(replace(GOOD, "hold_slack_fast_ns = 0.1130", "hold_slack_fast_ns = -0.1130"))
    assert "hold_slack_fast_ns = -0.1130" in lines


def test_main_prints_figures_and_fails_on_a_bad_log(capsys):
    assert main([str(CASES / "flow_slack_good.log")]) == 0
    assert "setup_slack_slow_ns = 196.7091" in capsys.readouterr().out
    assert main([str(CASES / "flow_slack_no_clock.log")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "0 clocks" in captured.err


def test_main_fails_on_a_missing_log(tmp_path):
    assert main([str(tmp_path / "slack.log")]) == 1


# CLOCKS

@pytest.mark.parametrize("case, message", [
    ("flow_slack_no_clock.log", "0 clocks"),
    ("flow_slack_two_clocks.log", "2 clocks"),
    ("flow_slack_wrong_period.log", "period of 500.0 ns"),
])
def test_clock_cases_fail(case, message):
    with pytest.raises(SlackError, match=message):
        judge((CASES / case).read_text())


@pytest.mark.parametrize("period", ["125.0000", "249.0000", "251.0000"])
def test_clock_off_the_stated_period_fails(period):
    with pytest.raises(SlackError, match="not the stated"):
        judge(replace(GOOD, "clock clk period 250.0000", f"clock clk period {period}"))


# SLACK

def test_slack_of_1e39_fails():
    with pytest.raises(SlackError, match="hold_slack_fast_ns .* not below the period"):
        judge((CASES / "flow_slack_1e39.log").read_text())


@pytest.mark.parametrize("figure", ["setup_slack_slow_hot_ns", "hold_slack_slow_hot_ns",
                                    "setup_slack_slow_cold_ns", "hold_slack_slow_cold_ns",
                                    "setup_slack_fast_ns", "hold_slack_fast_ns"])
def test_each_slack_is_held_below_the_period(figure):
    line = next(line for line in GOOD.splitlines() if line.startswith(figure))
    with pytest.raises(SlackError, match=figure):
        judge(replace(GOOD, line, f"{figure} = 250.0000"))
    assert f"{figure} = 249.9999" in judge(replace(GOOD, line, f"{figure} = 249.9999"))


@pytest.mark.parametrize("value", ["NaN", "Inf", "-Inf", "1_0.0", ""])
def test_slack_that_is_not_a_finite_number_fails(value):
    with pytest.raises(SlackError, match="unreadable slack line"):
        judge(replace(GOOD, "hold_slack_slow_cold_ns = 0.1081", f"hold_slack_slow_cold_ns = {value}"))


@pytest.mark.parametrize("line", ["setup_slack_fast_ns = 198.3462", "setup_slack_slow_hot_ns = 196.9769",
                                  "hold_slack_slow_cold_ns = 0.1081"])
def test_missing_slack_figure_fails(line):
    figure = line.split(" = ")[0]
    with pytest.raises(SlackError, match=f"no {figure}"):
        judge(replace(GOOD, line + "\n", ""))


def test_repeated_slack_figure_fails():
    with pytest.raises(SlackError, match="twice"):
        judge(replace(GOOD, "hold_slack_fast_ns = 0.1130", "hold_slack_fast_ns = 0.1130\nhold_slack_fast_ns = 0.1130"))


# SLOW VIEWS

def slow_views(setup_hot, hold_hot, setup_cold, hold_cold):
    text = replace(GOOD, "setup_slack_slow_hot_ns = 196.9769", f"setup_slack_slow_hot_ns = {setup_hot}")
    text = replace(text, "hold_slack_slow_hot_ns = 0.2200", f"hold_slack_slow_hot_ns = {hold_hot}")
    text = replace(text, "setup_slack_slow_cold_ns = 196.7091", f"setup_slack_slow_cold_ns = {setup_cold}")
    text = replace(text, "hold_slack_slow_cold_ns = 0.1081", f"hold_slack_slow_cold_ns = {hold_cold}")
    return judge(text)


@pytest.mark.parametrize("hot, cold, worst", [
    ("120.5000", "180.2500", "120.5000"),
    ("180.2500", "120.5000", "120.5000"),
    ("-0.3000", "0.4000", "-0.3000"),
    ("0.4000", "-0.3000", "-0.3000"),
])
def test_slow_setup_is_the_worse_view_in_either_order(hot, cold, worst):
    lines = slow_views(hot, "5.0000", cold, "5.0000")
    assert lines[0] == f"setup_slack_slow_ns = {worst}"
    assert f"setup_slack_slow_hot_ns = {hot}" in lines
    assert f"setup_slack_slow_cold_ns = {cold}" in lines


@pytest.mark.parametrize("hot, cold, worst", [
    ("0.1500", "0.9000", "0.1500"),
    ("0.9000", "0.1500", "0.1500"),
    ("-0.0200", "0.0100", "-0.0200"),
    ("0.0100", "-0.0200", "-0.0200"),
])
def test_slow_hold_is_the_worse_view_in_either_order(hot, cold, worst):
    lines = slow_views("190.0000", hot, "190.0000", cold)
    assert lines[1] == f"hold_slack_slow_ns = {worst}"
    assert f"hold_slack_slow_hot_ns = {hot}" in lines
    assert f"hold_slack_slow_cold_ns = {cold}" in lines


def test_slow_figures_come_from_the_slow_views_only():
    lines = judge(replace(GOOD, "hold_slack_fast_ns = 0.1130", "hold_slack_fast_ns = 0.0010"))
    assert "hold_slack_slow_ns = 0.1081" in lines
    assert "hold_slack_fast_ns = 0.0010" in lines


def test_log_with_a_single_slow_view_fails():
    text = replace(GOOD, "setup_slack_slow_hot_ns = 196.9769\nhold_slack_slow_hot_ns = 0.2200\n"
                         "setup_slack_slow_cold_ns = 196.7091\nhold_slack_slow_cold_ns = 0.1081\n",
                   "setup_slack_slow_ns = 196.9769\nhold_slack_slow_ns = 0.2200\n")
    with pytest.raises(SlackError, match="unreadable slack line: setup_slack_slow_ns"):
        judge(text)


# UNCONSTRAINED ENDPOINTS

def test_extra_unconstrained_endpoint_fails():
    with pytest.raises(SlackError, match="besides the synchroniser's first flop: done"):
        judge((CASES / "flow_slack_extra_endpoint.log").read_text())


def test_second_synchroniser_flop_fails():
    text = replace(GOOD, "Warning: There is 1 unconstrained endpoint.\n  u_cmp_sync.meta$_DFF_PN0_/D",
                   "Warning: There are 2 unconstrained endpoints.\n  u_cmp_sync.meta$_DFF_PN0_/D\n"
                   "  u_cmp_sync.out$_DFF_PN0_/D")
    with pytest.raises(SlackError, match="u_cmp_sync.out"):
        judge(text)


def test_first_flop_constrained_fails():
    text = replace(GOOD, "Warning: There is 1 unconstrained endpoint.\n  u_cmp_sync.meta$_DFF_PN0_/D\n", "")
    with pytest.raises(SlackError, match="0 unconstrained endpoints"):
        judge(text)


def test_first_flop_clock_pin_is_not_its_data_pin():
    with pytest.raises(SlackError, match="besides"):
        judge(replace(GOOD, "u_cmp_sync.meta$_DFF_PN0_/D", "u_cmp_sync.meta$_DFF_PN0_/CLK"))


def test_endpoint_count_must_match_the_list():
    with pytest.raises(SlackError, match="2 unconstrained endpoints counted, 1 listed"):
        judge(replace(GOOD, "There is 1 unconstrained endpoint.", "There are 2 unconstrained endpoints."))


# LOG FORM

def test_missing_section_fails():
    with pytest.raises(SlackError, match="no section 'area'"):
        judge((CASES / "flow_slack_missing_section.log").read_text())


def test_garbled_line_fails():
    with pytest.raises(SlackError, match="unreadable slack line: setup_slack_slow_hot_ns = 196.97.69"):
        judge((CASES / "flow_slack_garbled.log").read_text())


def test_tool_message_inside_a_section_fails():
    with pytest.raises(SlackError, match="unreadable clock line"):
        judge(replace(GOOD, "== slack", "make: *** [Makefile:839: run] Error 1\n== slack"))


def test_sections_out_of_order_fail():
    area = "== area\nDesign area 2556 um^2 38% utilization.\n"
    text = replace(GOOD, area, "")
    text = replace(text, "== unconstrained endpoints", area + "== unconstrained endpoints")
    with pytest.raises(SlackError, match="where 'unconstrained endpoints' was due"):
        judge(text)


def test_section_after_the_end_fails():
    with pytest.raises(SlackError, match="twice"):
        judge(GOOD + "== clocks\n")


def test_missing_area_line_fails():
    with pytest.raises(SlackError, match="design area"):
        judge(replace(GOOD, "Design area 2556 um^2 38% utilization.\n", ""))
