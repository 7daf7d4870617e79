import math

import pytest

from saunify import settling
from saunify.meancode import MeasurementError

PERIOD = 7.8125e-6
PHASE = 31 / 32
STEPS = 32
PAIRS = [("v(o1p)", "v(o1n)"), ("v(o2p)", "v(o2n)")]


def columns(cycles=60, o1_cm=None, o2_cm=None, o1_state=None):
    """Traces at STEPS points a cycle; each argument maps a cycle to a value."""
    o1_cm = o1_cm or (lambda cycle: 0.75)
    o2_cm = o2_cm or (lambda cycle: 0.75)
    o1_state = o1_state or (lambda cycle: 0.1 * (-1) ** cycle)
    result = {"time": [], "v(o1p)": [], "v(o1n)": [], "v(o2p)": [], "v(o2n)": []}
    for step in range(cycles * STEPS):
        cycle = step // STEPS
        result["time"].append(step * PERIOD / STEPS)
        result["v(o1p)"].append(o1_cm(cycle) + o1_state(cycle) / 2)
        result["v(o1n)"].append(o1_cm(cycle) - o1_state(cycle) / 2)
        result["v(o2p)"].append(o2_cm(cycle) + 0.05)
        result["v(o2n)"].append(o2_cm(cycle) - 0.05)
    return result


def decay(start, cycles):
    return lambda cycle: 0.75 + (start - 0.75) * math.exp(-cycle / cycles)


def test_settled_trace_settles_at_once():
    assert settling.settled_cycle(columns(), PAIRS, PERIOD, PHASE, 20, 60)[0] == 0


def test_common_mode_decay_known_cycle():
    # 0.83 V decaying with 3 cycles: within 5 mV after 3 ln(80 / 5) = 8.3 cycles
    cycle, what = settling.settled_cycle(columns(o1_cm=decay(0.83, 3)), PAIRS, PERIOD, PHASE, 20, 60)
    assert cycle == 9
    assert "o1p" in what and "common mode" in what


def test_slower_pair_named_in_both_orders():
    fast, slow = decay(0.83, 2), decay(0.83, 4)
    cycle, what = settling.settled_cycle(columns(o1_cm=fast, o2_cm=slow), PAIRS, PERIOD, PHASE, 20, 60)
    assert cycle == 12 and "o2p" in what
    cycle, what = settling.settled_cycle(columns(o1_cm=slow, o2_cm=fast), PAIRS, PERIOD, PHASE, 20, 60)
    assert cycle == 12 and "o1p" in what


def test_state_judged_on_its_band():
    # alternating +-0.2 V about a mean that steps from 0.5 V to 0 at cycle 15:
    # the last value outside -0.3 to +0.3 V is 0.5 - 0.2 at cycle 13
    state = lambda cycle: (0.5 if cycle < 15 else 0.0) + 0.2 * (-1) ** cycle  # noqa: E731
    cycle, what = settling.settled_cycle(columns(o1_state=state), PAIRS, PERIOD, PHASE, 30, 60)
    assert cycle == 15
    assert what.startswith("state")


def test_state_inside_margin_settled():
    state = lambda cycle: (0.19 if cycle < 15 else 0.1) * (-1) ** cycle  # noqa: E731
    assert settling.settled_cycle(columns(o1_state=state), PAIRS, PERIOD, PHASE, 30, 60)[0] == 0


def test_late_settling_reported_after_counting_starts():
    cycle, _ = settling.settled_cycle(columns(o1_cm=decay(1.58, 5)), PAIRS, PERIOD, PHASE, 12, 60)
    assert cycle > 12


def test_short_trace_fails():
    with pytest.raises(MeasurementError):
        settling.settled_cycle(columns(cycles=10), PAIRS, PERIOD, PHASE, 5, 20)


def test_counted_cycles_outside_trace_fail():
    with pytest.raises(MeasurementError):
        settling.settled_after([0.0] * 10, 0.01, 8, 12)
    with pytest.raises(MeasurementError):
        settling.entered_band([0.0] * 10, 0.01, 8, 12)


def test_missing_node_fails():
    trace = columns()
    del trace["v(o2n)"]
    with pytest.raises(MeasurementError, match="o2n"):
        settling.settled_cycle(trace, PAIRS, PERIOD, PHASE, 20, 60)


def blip(at):
    return lambda cycle: 0.742 if cycle == at else 0.75


def test_blip_late_in_count_not_judged():
    # an 8 mV common-mode step for one cycle, as an idle-pattern change gave at ss
    assert settling.settled_cycle(columns(o1_cm=blip(45)), PAIRS, PERIOD, PHASE, 20, 60)[0] == 0


def test_blip_early_in_count_judged():
    cycle, what = settling.settled_cycle(columns(o1_cm=blip(22)), PAIRS, PERIOD, PHASE, 20, 60)
    assert cycle == 23 and "common mode" in what
