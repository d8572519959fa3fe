import pytest

from cestra.flow_bench import BenchError, corners_read, violations, worst_slack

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


ROUTING = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINAL = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
         "finish__timing__drv__max_fanout": 0}
LIBRARIES = {"slow": ["/kit/ss.lib"], "fast": ["/kit/ff.lib"]}
LOG = "read_liberty -corner slow /kit/ss.lib\nread_liberty -corner fast /kit/ff.lib\n"


def test_violations_add_routing_and_antenna():
    routing = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert violations(routing, FINAL) == 5


@pytest.mark.parametrize("name, expected", [("finish__timing__drv__max_slew", 4),
                                            ("finish__timing__drv__max_cap", 4),
                                            ("finish__timing__drv__max_fanout", 4)])
def test_electrical_violations_count(name, expected):
    assert violations({**ROUTING, "detailedroute__route__drc_errors": 1}, {**FINAL, name: 3}) == expected


@pytest.mark.parametrize("metrics", [{"detailedroute__route__drc_errors": 0},
                                     {"detailedroute__antenna__violating__nets": 0},
                                     {"detailedroute__route__drc_errors": "0",
                                      "detailedroute__antenna__violating__nets": 0}])
def test_missing_or_garbled_violations_fail(metrics):
    with pytest.raises(BenchError):
        violations(metrics, FINAL)


@pytest.mark.parametrize("final", [{}, {**FINAL, "finish__timing__drv__max_slew": None},
                                   {**FINAL, "finish__timing__drv__max_cap": -1},
                                   {key: value for key, value in FINAL.items() if "fanout" not in key}])
def test_missing_or_garbled_electrical_counts_fail(final):
    with pytest.raises(BenchError):
        violations(ROUTING, final)


def test_both_corners_read_pass():
    corners_read(LOG, LIBRARIES)


@pytest.mark.parametrize("log", ["read_liberty -corner slow /kit/ss.lib\n",
                                 "read_liberty -corner fast /kit/ff.lib\n",
                                 "read_liberty -corner slow /kit/ff.lib\nread_liberty -corner fast /kit/ss.lib\n",
                                 ""])
def test_a_corner_not_read_fails(log):
    with pytest.raises(BenchError):
        corners_read(log, LIBRARIES)
