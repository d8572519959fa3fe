import pytest

from cestra.flow_bench import BenchError, violations, worst_slack

SETUP = "finish__timing__setup__ws"


@pytest.mark.parametrize("slow, fast", [(2.5, 7.25), (7.25, 2.5)])
def test_worst_corner_is_taken_in_either_order(slow, fast):
    metrics = {f"{SETUP}__corner:slow": slow, f"{SETUP}__corner:fast": fast, "finish__timing__hold__ws": 0.3}
    assert worst_slack(metrics, "setup") == 2.5


def test_negative_slack_is_kept():
    metrics = {SETUP: 0.4, f"{SETUP}__corner:fast": -0.05}
    assert worst_slack(metrics, "setup") == -0.05


def test_hold_is_not_read_as_setup():
    assert worst_slack({SETUP: 1.0, "finish__timing__hold__ws": -1.0}, "setup") == 1.0


@pytest.mark.parametrize("metrics", [{}, {"finish__timing__setup__tns": 0.0}, {SETUP: "N/A"}, {SETUP: None}])
def test_missing_or_garbled_slack_fails(metrics):
    with pytest.raises(BenchError):
        worst_slack(metrics, "setup")


def test_violations_add_routing_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert violations(metrics) == 5


@pytest.mark.parametrize("metrics", [{"detailedroute__route__drc_errors": 0},
                                     {"detailedroute__antenna__violating__nets": 0},
                                     {"detailedroute__route__drc_errors": "0",
                                      "detailedroute__antenna__violating__nets": 0}])
def test_missing_or_garbled_violations_fail(metrics):
    with pytest.raises(BenchError):
        violations(metrics)
