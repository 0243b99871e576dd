import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SDC = (Path(__file__).resolve().parents[1] / "flow" / "ldo_trim.sdc").read_text()


def write_json(path, values):
    path.write_text(json.dumps(values))
    return path


# pin loads

def test_loads_from_charges():
    loads = flow.pin_loads_pf(flow.echoed((CASES / "loads.log").read_text()))
    expected = {"t[0]": 5e-3, "t[1]": 5e-3, "t[2]": 2e-3, "t[3]": 10e-3, "t[4]": 3e-3, "cmp_en": 3e-3}
    assert loads == pytest.approx(expected, rel=1e-9)


def test_larger_edge_wins_in_both_orders():
    loads = flow.pin_loads_pf(flow.echoed((CASES / "loads.log").read_text()))
    # t0 has the larger rising charge, t1 the larger falling one
    assert loads["t[0]"] == pytest.approx(6e-15 / 1.2 * 1e12)
    assert loads["t[1]"] == pytest.approx(6e-15 / 1.2 * 1e12)


def test_swapped_sign_fails():
    text = (CASES / "loads.log").read_text().replace("q_t2_rise = -2.4E-15", "q_t2_rise = 2.4E-15")
    with pytest.raises(flow.ReportError, match="wrong sign"):
        flow.pin_loads_pf(flow.echoed(text))


def test_missing_charge_fails():
    text = (CASES / "loads.log").read_text().replace("q_cmp_en_fall = 3.6E-15\n", "")
    with pytest.raises(flow.ReportError, match="q_cmp_en_fall"):
        flow.pin_loads_pf(flow.echoed(text))


def test_garbled_charge_fails():
    text = (CASES / "loads.log").read_text().replace("q_t4_fall = 3.6E-15", "q_t4_fall = nan")
    with pytest.raises(flow.ReportError):
        flow.pin_loads_pf(flow.echoed(text))


def test_missing_supply_fails():
    text = (CASES / "loads.log").read_text().replace("supply_v = 1.2\n", "")
    with pytest.raises(flow.ReportError, match="supply_v"):
        flow.pin_loads_pf(flow.echoed(text))


def test_sdc_takes_every_load():
    loads = {port: 0.001 * (index + 1) for index, port in enumerate(flow.PINS)}
    text = flow.sdc_with_loads(SDC, loads)
    assert "set_load 0.00100 [get_ports {t[0]}]" in text
    assert "set_load 0.00600 [get_ports cmp_en]" in text
    assert text.count("set_load") == SDC.count("set_load")


def test_sdc_without_a_load_line_fails():
    text = "\n".join(line for line in SDC.split("\n") if "{t[3]}" not in line)
    with pytest.raises(flow.ReportError, match=r"t\[3\]"):
        flow.sdc_with_loads(text, {"t[3]": 0.005})


def test_sdc_with_two_load_lines_fails():
    with pytest.raises(flow.ReportError, match="cmp_en"):
        flow.sdc_with_loads(SDC + "set_load 0.001 [get_ports cmp_en]\n", {"cmp_en": 0.003})


# violations

def test_route_violations_add_drc_and_antenna():
    assert flow.route_violations(flow.metrics(CASES / "route.json")) == 5


def test_route_violations_missing_antenna_fails(tmp_path):
    values = json.loads((CASES / "route.json").read_text())
    del values["detailedroute__antenna__violating__nets"]
    with pytest.raises(flow.ReportError, match="antenna"):
        flow.route_violations(flow.metrics(write_json(tmp_path / "route.json", values)))


def test_route_violations_fraction_fails(tmp_path):
    values = json.loads((CASES / "route.json").read_text())
    values["detailedroute__route__drc_errors"] = 1.5
    with pytest.raises(flow.ReportError, match="count"):
        flow.route_violations(flow.metrics(write_json(tmp_path / "route.json", values)))


def test_route_violations_negative_fails(tmp_path):
    values = json.loads((CASES / "route.json").read_text())
    values["detailedroute__route__drc_errors"] = -1
    with pytest.raises(flow.ReportError, match="negative"):
        flow.route_violations(flow.metrics(write_json(tmp_path / "route.json", values)))


def test_truncated_metrics_fail(tmp_path):
    path = tmp_path / "route.json"
    path.write_text((CASES / "route.json").read_text()[:80])
    with pytest.raises(flow.ReportError):
        flow.metrics(path)


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.metrics(tmp_path / "5_2_route.json")


def test_klayout_findings_by_rule():
    findings = flow.klayout_findings(CASES / "drc.lyrdb")
    assert findings == {"M2.b": 3, "M1.j/k": 1, "TM1.c/d": 1}


def test_density_rules_are_split_off():
    assert flow.layout_violations({"M2.b": 3, "M1.j/k": 1, "TM1.c/d": 1}) == (3, 2)
    assert flow.layout_violations({"M1.j/k": 1}) == (0, 1)
    assert flow.layout_violations({"M1.b": 2}) == (2, 0)


def test_truncated_lyrdb_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text((CASES / "drc.lyrdb").read_text()[:900])
    with pytest.raises(flow.ReportError):
        flow.klayout_findings(path)


def test_lyrdb_without_items_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text('<?xml version="1.0"?>\n<report-database><categories/></report-database>\n')
    with pytest.raises(flow.ReportError, match="not a KLayout"):
        flow.klayout_findings(path)


def test_missing_lyrdb_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.klayout_findings(tmp_path / "6_drc.lyrdb")


# timing

def test_slacks_keep_their_sign():
    assert flow.worst_slacks(flow.metrics(CASES / "report.json")) == (12.5, -0.0412)


def test_missing_hold_slack_fails(tmp_path):
    values = json.loads((CASES / "report.json").read_text())
    del values["finish__timing__hold__ws"]
    with pytest.raises(flow.ReportError, match="hold"):
        flow.worst_slacks(flow.metrics(write_json(tmp_path / "report.json", values)))


def test_unconstrained_slack_fails(tmp_path):
    values = json.loads((CASES / "report.json").read_text())
    values["finish__timing__setup__ws"] = 1e30
    with pytest.raises(flow.ReportError, match="no constrained path"):
        flow.worst_slacks(flow.metrics(write_json(tmp_path / "report.json", values)))


def test_text_slack_fails(tmp_path):
    values = json.loads((CASES / "report.json").read_text())
    values["finish__timing__setup__ws"] = "12.5"
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.worst_slacks(flow.metrics(write_json(tmp_path / "report.json", values)))


# power

def test_power_of_each_corner():
    power = flow.corner_power_w((CASES / "finish.rpt").read_text())
    assert power == pytest.approx({"slow": 4.03e-6, "fast": 6.18e-6})


def test_current_takes_the_larger_corner_in_both_orders():
    text = (CASES / "finish.rpt").read_text()
    assert flow.logic_current_ua(flow.corner_power_w(text)) == pytest.approx(6.18 / 1.2)
    swapped = text.replace("Corner: slow", "Corner: other").replace("Corner: fast", "Corner: slow")
    swapped = swapped.replace("Corner: other", "Corner: fast")
    power = flow.corner_power_w(swapped)
    assert power["slow"] == pytest.approx(6.18e-6)
    assert flow.logic_current_ua(power) == pytest.approx(6.18 / 1.2)


def test_missing_corner_fails():
    text = (CASES / "finish.rpt").read_text()
    with pytest.raises(flow.ReportError, match="fast"):
        flow.corner_power_w(text[:text.index("Corner: fast")])


def test_missing_power_section_fails():
    text = (CASES / "finish.rpt").read_text().replace("finish report_power", "finish report_area")
    with pytest.raises(flow.ReportError, match="report_power"):
        flow.corner_power_w(text)


def test_garbled_total_fails():
    text = (CASES / "finish.rpt").read_text().replace("6.18e-06 100.0%", "6.18e-0x 100.0%")
    with pytest.raises(flow.ReportError):
        flow.corner_power_w(text)


def test_total_that_does_not_add_up_fails():
    text = (CASES / "finish.rpt").read_text().replace("6.18e-06 100.0%", "6.18e-05 100.0%")
    with pytest.raises(flow.ReportError, match="add up"):
        flow.corner_power_w(text)
