# Flow report parsers

from pathlib import Path

import pytest

from flow.reports import ReportError, corner_power, corner_slack, route_violations

# The clean reports are copied from one run of python3 -m flow; the
# two-violation DRC report and its metrics are written in the router's format.
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_route_violations():
    print("route: clean run reads 0 and 0")
    assert route_violations(case("route_clean.json"), case("route_clean_drc.rpt")) == (0, 0)

    print("route: two DRC violations and one antenna net are counted")
    assert route_violations(case("route_two.json"), case("route_two_drc.rpt")) == (2, 1)

    print("route: metrics and DRC report that disagree are rejected")
    with pytest.raises(ReportError):
        route_violations(case("route_clean.json"), case("route_two_drc.rpt"))
    with pytest.raises(ReportError):
        route_violations(case("route_two.json"), case("route_clean_drc.rpt"))

    print("route: missing, garbled and non-count metrics are rejected")
    clean = case("route_clean.json")
    for text in ("", "{", clean.replace('"detailedroute__route__drc_errors": 0,', ""),
                 clean.replace('"detailedroute__antenna__violating__nets": 0,', ""),
                 clean.replace('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": 0.5,'),
                 clean.replace('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": -1,'),
                 "[0, 0]"):
        with pytest.raises(ReportError):
            route_violations(text, "")


def test_corner_slack_worst_of_each_section():
    print("slack: worst group of each check and corner")
    slack = corner_slack(case("corner_slack.rpt"))
    assert slack == {("setup", "slow"): pytest.approx(0.7198, abs=1e-6),
                     ("hold", "slow"): pytest.approx(0.1700, abs=1e-6),
                     ("setup", "fast"): pytest.approx(3.3310, abs=1e-6),
                     ("hold", "fast"): pytest.approx(0.1699, abs=1e-6)}

    print("slack: the worst row wins in either order, and a negative slack keeps its sign")
    text = case("corner_slack.rpt")
    swapped = text.replace("asynchronous                            5.8084\n"
                           "clk                                     0.7198",
                           "clk                                     0.7198\n"
                           "asynchronous                            5.8084")
    assert swapped != text
    assert corner_slack(swapped)[("setup", "slow")] == pytest.approx(0.7198, abs=1e-6)
    negative = text.replace("0.1699", "-0.3400")
    assert corner_slack(negative)[("hold", "fast")] == pytest.approx(-0.34, abs=1e-6)
    assert corner_slack(negative)[("hold", "slow")] == pytest.approx(0.17, abs=1e-6)


def test_corner_slack_rejects_bad_reports():
    text = case("corner_slack.rpt")
    lines = text.splitlines(keepends=True)
    hold_fast = lines.index("check hold corner fast\n")
    bad = {
        "empty": "",
        "missing section": "".join(lines[:hold_fast]),
        "section without groups": "".join(lines[:hold_fast + 3]),
        "garbled number": text.replace("3.3310", "3.33#0"),
        "not finite": text.replace("3.3310", "nan"),
        "repeated section": text + "check setup corner slow\nclk 1.0\n",
        "unknown corner": text + "check setup corner typical\nclk 1.0\n",
        "stray line": text.replace("clk                                     0.6903", "clk 0.6903 extra"),
    }
    for label, report in bad.items():
        print(f"slack: {label} rejected")
        with pytest.raises(ReportError):
            corner_slack(report)


def test_corner_power():
    print("power: totals of the slow and fast corners, in W")
    power = corner_power(case("finish_power.rpt"))
    assert power == {"slow": pytest.approx(1.82e-4, rel=1e-9), "fast": pytest.approx(2.72e-4, rel=1e-9)}

    print("power: corners read by their headings, not their order")
    text = case("finish_power.rpt")
    start = text.index("Corner: slow")
    middle = text.index("Corner: fast")
    swapped = text[:start] + text[middle:] + text[start:middle]
    assert corner_power(swapped) == power


def test_corner_power_rejects_bad_reports():
    text = case("finish_power.rpt")
    bad = {
        "no section": text.replace("finish report_power", "finish report_area"),
        "missing corner": text[:text.index("Corner: fast")],
        "total without corner": text.replace("Corner: slow\n", ""),
        "garbled total": text.replace("1.82e-04", "1.8#e-04"),
        "columns that do not add up": text.replace("1.82e-04", "3.64e-04"),
        "empty": "",
    }
    for label, report in bad.items():
        print(f"power: {label} rejected")
        with pytest.raises(ReportError):
            corner_power(report)
