import json
from pathlib import Path

import pytest

from mirrorcarrysizer.block import msb_carry, table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
REPORT = CASES / "worst_path.rpt"


def test_port_to_port_by_hand():
    # 5.8979 ns of arrival at grant[15], less the 1.6 ns input delay on a[0]
    assert table.port_to_port(REPORT) == pytest.approx(5.8979 - 1.6, abs=1e-6)


def test_path_given_twice_at_two_delays(tmp_path):
    text = REPORT.read_text()
    last = text.rindex("Startpoint: ")
    report = tmp_path / "worst_path.rpt"
    report.write_text(text[:last] + text[last:].replace(" 5.8979   data arrival time", " 5.9979   data arrival time", 1))
    with pytest.raises(table.TableError, match="twice, at 4.2979 and 4.3979"):
        table.port_to_port(report)


def test_report_without_the_path(tmp_path):
    with pytest.raises(table.TableError, match="no max path from a\\[0\\] to grant\\[14\\]"):
        table.port_to_port(REPORT, end="grant[14]")
    with pytest.raises(table.TableError, match="no worst-path report"):
        table.port_to_port(tmp_path / "worst_path.rpt")
    report = tmp_path / "worst_path.rpt"
    report.write_text(REPORT.read_text().replace("input external delay", "input delay"))
    with pytest.raises(table.TableError, match="no input delay or arrival"):
        table.port_to_port(report)


def test_flow_metrics(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__design__instance__area": 543.021,
                                "finish__design__instance__utilization": 0.428008,
                                "finish__design__die__area": 1616.04}))
    assert table.flow_metrics(path) == {"design_area": 543.021, "utilisation": 0.428008, "die_area": 1616.04}
    path.write_text(json.dumps({"finish__design__instance__area": 543.021}))
    with pytest.raises(table.TableError, match="lacks the final design and die area"):
        table.flow_metrics(path)
    path.write_text("{")
    with pytest.raises(table.TableError, match="lacks"):
        table.flow_metrics(path)
    with pytest.raises(table.TableError, match="no flow report"):
        table.flow_metrics(tmp_path / "none.json")


def test_logic_cells_leave_out_taps_fills_and_decaps():
    # 3 incb, 2 prio, 1 majb, 1 gp, 2 buf_1, 1 clkbuf_2, 1 conb_1
    assert table.logic_cells(CASES / "routed.v") == 11


def test_slower_edge_ratio_in_both_orders():
    slow_rise, slow_fall = msb_carry.Arrivals(4.0, 2.0), msb_carry.Arrivals(2.0, 5.0)
    assert table.slower_ratio(slow_rise, slow_fall) == pytest.approx(0.8)
    assert table.slower_ratio(slow_fall, slow_rise) == pytest.approx(1.25)
