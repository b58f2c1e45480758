from pathlib import Path

import pytest

from flow.run import FlowError, corner_slack, read_slack, read_violations

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing_fast.log").read_text()


def with_slack(setup, hold):
    text = TIMING.replace("setup_slack = 192.72278540753902", f"setup_slack = {setup}")
    return text.replace("hold_slack = 0.17927893010912715", f"hold_slack = {hold}")


def test_violations_agree_with_the_report():
    assert read_violations(CASES / "flow_route.json", CASES / "flow_route_drc.rpt") == 3


def test_clean_route_reads_zero(tmp_path):
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    (tmp_path / "drc.rpt").write_text("")
    assert read_violations(tmp_path / "route.json", tmp_path / "drc.rpt") == 0


def test_count_unlike_the_report_fails(tmp_path):
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(FlowError, match="lists 3 violations"):
        read_violations(tmp_path / "route.json", CASES / "flow_route_drc.rpt")
    with pytest.raises(FlowError, match="lists 0 violations"):
        read_violations(CASES / "flow_route.json", tmp_path / "drc.rpt")


def test_missing_count_or_report_fails(tmp_path):
    with pytest.raises(FlowError, match="has no detailedroute__route__drc_errors"):
        read_violations(CASES / "flow_route_uncounted.json", CASES / "flow_route_drc.rpt")
    with pytest.raises(FlowError, match="is missing"):
        read_violations(tmp_path / "route.json", CASES / "flow_route_drc.rpt")
    with pytest.raises(FlowError, match="is missing"):
        read_violations(CASES / "flow_route.json", tmp_path / "drc.rpt")


def test_garbled_count_fails(tmp_path):
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": "3"}')
    with pytest.raises(FlowError, match="unreadable"):
        read_violations(tmp_path / "route.json", CASES / "flow_route_drc.rpt")


def test_routed_decimator_reads_its_setup_and_hold():
    assert read_slack(TIMING, "fast") == pytest.approx((192.7228, 0.1793), abs=1e-4)
    assert corner_slack(TIMING, "fast") == pytest.approx(0.1793, abs=1e-4)


def test_worst_of_setup_and_hold_in_either_order():
    assert corner_slack(with_slack(-1.5, 0.25), "slow") == pytest.approx(-1.5)
    assert corner_slack(with_slack(0.25, -1.5), "slow") == pytest.approx(-1.5)
    assert corner_slack(with_slack(3.0, 0.25), "slow") == pytest.approx(0.25)


def test_missing_or_repeated_slack_fails():
    with pytest.raises(FlowError, match="no single hold slack"):
        corner_slack(TIMING.replace("hold_slack", "hold"), "fast")
    with pytest.raises(FlowError, match="no single setup slack"):
        corner_slack(TIMING + "setup_slack = 1.0\n", "fast")


def test_garbled_or_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="unreadable hold slack"):
        corner_slack(with_slack(192.7, "0.1x"), "fast")
    with pytest.raises(FlowError, match="nothing is constrained"):
        corner_slack(with_slack(1.0e30, 0.2), "fast")
    with pytest.raises(FlowError, match="nothing is constrained"):
        corner_slack(with_slack(192.7, "nan"), "fast")


def test_unannotated_signal_net_fails():
    text = TIMING.replace("Found 6 unannotated drivers.\n", "Found 7 unannotated drivers.\n _1877_/Y\n")
    with pytest.raises(FlowError, match="_1877_/Y"):
        corner_slack(text, "fast")
    with pytest.raises(FlowError, match="not all listed"):
        corner_slack(TIMING.replace("Found 6 unannotated", "Found 5 unannotated"), "fast")
    with pytest.raises(FlowError, match="no parasitic annotation"):
        corner_slack(TIMING.replace("partially unannotated", "partly unannotated"), "fast")
