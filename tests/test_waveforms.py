# ---------------------------------------------------------------------------
# test_waveforms.py   Edges, gaps and common mode of waveforms
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from finsizer import waveforms
from finsizer.errors import FinsizerError

CASES = Path(__file__).resolve().parent / "cases/clock"
VDD   = 1.5
NS    = 1e-9


def trapezoid(*knots):
    """(time, values) of a piecewise-linear waveform from (ns, V) knots."""
    time, values = zip(*knots)
    return np.array(time) * NS, np.array(values, dtype=float)


def ns(value):
    return value / NS


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def test_wrdata_file_gives_each_vector_with_its_time():
    waves = waveforms.read_wrdata(CASES / "phases_good.txt", ["v(f2)", "v(f2b)"])
    assert list(waves) == ["v(f2)", "v(f2b)"]
    time, values = waves["v(f2)"]
    assert time[2] == pytest.approx(1.1e-9, rel=1e-12)
    assert list(values[:4]) == [0.0, 0.0, 0.75, 1.5]
    assert list(waves["v(f2b)"][1][4:]) == [0.0, 0.75, 1.5, 1.5]


def test_edges_of_a_wrdata_file():
    # f2: 0 to 1.5 V from 1.0 to 1.2 ns, back from 5.0 to 5.1 ns; f2b the other way, from 1.0 to 1.1 ns and
    # from 5.0 to 5.2 ns
    waves = waveforms.read_wrdata(CASES / "phases_good.txt", ["v(f2)", "v(f2b)"])
    rise, fall = waveforms.edges(*waves["v(f2)"], VDD, "f2")
    assert rise.rising and not fall.rising
    assert [ns(rise.start), ns(rise.end), ns(rise.ramp)] == pytest.approx([1.0, 1.2, 0.2], abs=1e-9)
    assert [ns(fall.start), ns(fall.end), ns(fall.ramp)] == pytest.approx([5.0, 5.1, 0.1], abs=1e-9)
    fall, rise = waveforms.edges(*waves["v(f2b)"], VDD, "f2b")
    assert [ns(fall.start), ns(fall.end), ns(rise.start), ns(rise.end)] == pytest.approx([1.0, 1.1, 5.0, 5.2], abs=1e-9)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(FinsizerError, match=r"none.txt: the waveform cannot be read \(No such file or directory\)"):
        waveforms.read_wrdata(tmp_path / "none.txt", ["v(f2)", "v(f2b)"])


@pytest.mark.parametrize("name, message", [
    ("phases_garbled.txt", r"phases_garbled.txt: line 4 is not a row of numbers: '1.20000000e-09  1.5000O000e\+00"),
    ("phases_short_line.txt",
     r"phases_short_line.txt: line 5 has 3 columns, not 4 \(time and value of v\(f2\), v\(f2b\)\)"),
    ("phases_nan.txt", r"phases_nan.txt: line 6 holds a value that is not a finite number"),
    ("phases_time_repeats.txt", r"phases_time_repeats.txt: the time of v\(f2\) does not rise at row 5"),
    ("phases_two_rows.txt", r"phases_two_rows.txt: 2 rows of waveform, too few to find an edge"),
])
def test_garbled_wrdata_file_fails(name, message):
    with pytest.raises(FinsizerError, match=message):
        waveforms.read_wrdata(CASES / name, ["v(f2)", "v(f2b)"])


def test_three_rows_are_enough():
    waves = waveforms.read_wrdata(CASES / "phases_three_rows.txt", ["v(f2)", "v(f2b)"])
    assert len(waves["v(f2)"][0]) == 3


def test_wrong_vector_count_fails():
    with pytest.raises(FinsizerError, match=r"line 1 has 4 columns, not 6"):
        waveforms.read_wrdata(CASES / "phases_good.txt", ["v(f2)", "v(f2b)", "v(f1)"])


def test_falling_time_of_the_second_vector_fails():
    with pytest.raises(FinsizerError, match=r"phases_second_time_falls.txt: the time of v\(f2b\) does not rise"):
        waveforms.read_wrdata(CASES / "phases_second_time_falls.txt", ["v(f2)", "v(f2b)"])


def test_runt_in_a_wrdata_file_fails():
    # a rise to 1.2 V (80 %) from 1.0 to 1.16 ns that falls back, so the fall through 50 % at 1.22 ns
    # starts below 90 %
    waves = waveforms.read_wrdata(CASES / "phase_runt.txt", ["v(f1)"])
    with pytest.raises(FinsizerError, match=r"f1: the fall through 50 % at 1.2200 ns does not swing from rail to rail"):
        waveforms.edges(*waves["v(f1)"], VDD, "f1")


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_edge_of_each_sense():
    # rise from 1.0 to 1.2 ns: 10 % at 1.02, 90 % at 1.18, ramp 0.16 / 0.8 = 0.2 ns
    rise = waveforms.Edge(True, 1.02, 1.10, 1.18)
    assert [rise.ramp, rise.start, rise.end] == pytest.approx([0.2, 1.0, 1.2], abs=1e-12)

    # fall from 2.0 to 2.1 ns: 90 % at 2.01, 10 % at 2.09
    fall = waveforms.Edge(False, 2.09, 2.05, 2.01)
    assert [fall.ramp, fall.start, fall.end] == pytest.approx([0.1, 2.0, 2.1], abs=1e-12)


def test_edges_of_a_pulse_train():
    # rises of 0.4 ns from 1.0 and 6.0 ns, falls of 0.2 ns from 3.0 and 8.0 ns
    time, values = trapezoid((0, 0), (1.0, 0), (1.4, VDD), (3.0, VDD), (3.2, 0), (6.0, 0), (6.4, VDD),
                             (8.0, VDD), (8.2, 0), (10.0, 0))
    found = waveforms.edges(time, values, VDD)
    assert [edge.rising for edge in found] == [True, False, True, False]
    assert [ns(edge.low) for edge in found] == pytest.approx([1.04, 3.18, 6.04, 8.18], abs=1e-9)
    assert [ns(edge.middle) for edge in found] == pytest.approx([1.2, 3.1, 6.2, 8.1], abs=1e-9)
    assert [ns(edge.high) for edge in found] == pytest.approx([1.36, 3.02, 6.36, 8.02], abs=1e-9)
    assert [ns(edge.start) for edge in found] == pytest.approx([1.0, 3.0, 6.0, 8.0], abs=1e-9)
    assert [ns(edge.end) for edge in found] == pytest.approx([1.4, 3.2, 6.4, 8.2], abs=1e-9)


def test_crossings_of_each_sense():
    # 0.75 V is crossed at 1.25 ns going up and at 3.15 ns going down
    time, values = trapezoid((0, 0), (1.0, 0), (1.5, VDD), (3.0, VDD), (3.3, 0))
    assert [ns(t) for t in waveforms.crossings(time, values, 0.75, True)] == pytest.approx([1.25], abs=1e-9)
    assert [ns(t) for t in waveforms.crossings(time, values, 0.75, False)] == pytest.approx([3.15], abs=1e-9)


def test_ringing_takes_the_last_crossing_before_the_middle():
    # the rise dips back under 10 % once: its 10 % point is the last one, at 1.22 ns
    time, values = trapezoid((0, 0), (1.0, 0), (1.1, 0.3), (1.2, 0.0), (1.6, VDD), (3.0, VDD))
    (rise,) = waveforms.edges(time, values, VDD)
    assert ns(rise.low) == pytest.approx(1.24, abs=1e-9)
    assert ns(rise.high) == pytest.approx(1.56, abs=1e-9)


def test_flat_waveform_has_no_edges():
    time, values = trapezoid((0, VDD), (5.0, VDD), (10.0, VDD))
    assert waveforms.edges(time, values, VDD) == []


@pytest.mark.parametrize("knots, message", [
    # a rise that stops at 1.3 V (86.7 %) at the end of the run
    ([(0, 0), (1.0, 0), (1.2, 1.3), (3.0, 1.3)], r"phase: the rise through 50 % at 1.1154 ns does not swing"),
    # a fall that stops at 0.3 V (20 %)
    ([(0, VDD), (1.0, VDD), (1.2, 0.3), (3.0, 0.3)], r"phase: the fall through 50 % at 1.1250 ns does not swing"),
    # a run that starts at 40 % and rises
    ([(0, 0.6), (1.0, 0.6), (1.2, VDD), (3.0, VDD)], r"phase: the rise through 50 % at 1.0333 ns does not swing"),
])
def test_edge_short_of_the_far_rail_fails(knots, message):
    with pytest.raises(FinsizerError, match=message):
        waveforms.edges(*trapezoid(*knots), VDD, "phase")


@pytest.mark.parametrize("knots, message", [
    # high, down to 0.6 V (40 %) from 3.0 to 3.1 ns and back, then a full fall from 5.0 ns
    ([(0, 0), (1.0, 0), (1.2, VDD), (3.0, VDD), (3.1, 0.6), (3.2, VDD), (5.0, VDD), (5.1, 0), (8.0, 0)],
     r"phase: the edge at 3.1167 ns starts before the one at 3.0833 ns has ended"),
    # low, up to 1.2 V (80 %) from 3.0 to 3.1 ns and back, then a full rise from 5.0 ns
    ([(0, VDD), (1.0, VDD), (1.2, 0), (3.0, 0), (3.1, 1.2), (3.2, 0), (5.0, 0), (5.1, VDD), (8.0, VDD)],
     r"phase: the edge at 3.1375 ns starts before the one at 3.0625 ns has ended"),
])
def test_runt_between_full_edges_fails(knots, message):
    with pytest.raises(FinsizerError, match=message):
        waveforms.edges(*trapezoid(*knots), VDD, "phase")


def test_runt_crossing_half_but_not_ninety_percent_fails():
    # up to 1.34 V, 0.01 V short of 90 %, and down again: the rise crosses 50 % at 3.0 + 0.2 x 0.75 / 1.34 ns
    time, values = trapezoid((0, VDD), (1.0, VDD), (1.2, 0), (3.0, 0), (3.2, 1.34), (3.4, 0), (6.0, 0))
    with pytest.raises(FinsizerError, match=r"phase: the rise through 50 % at 3.1119 ns does not swing"):
        waveforms.edges(time, values, VDD, "phase")


def test_rise_just_reaching_ninety_percent_counts():
    # up to 1.351 V, just past 90 % of 1.5 V, and down again
    time, values = trapezoid((0, VDD), (1.0, VDD), (1.2, 0), (3.0, 0), (3.2, 1.351), (3.4, 0), (6.0, 0))
    assert [edge.rising for edge in waveforms.edges(time, values, VDD)] == [False, True, False]


# ---------------------------------------------------------------------------
# Edge after a moment
# ---------------------------------------------------------------------------

PULSES = trapezoid((0, 0), (1.0, 0), (1.2, VDD), (3.0, VDD), (3.2, 0), (6.0, 0), (6.2, VDD), (8.0, VDD),
                   (8.2, 0), (10.0, 0))


@pytest.mark.parametrize("moment, rising, middle", [
    (0.0, True, 1.1), (1.15, True, 6.1), (0.0, False, 3.1), (3.2, False, 8.1), (3.09, False, 3.1),
])
def test_first_edge_of_a_sense_after_a_moment(moment, rising, middle):
    found = waveforms.edges(*PULSES, VDD)
    assert ns(waveforms.edge_after(found, moment * NS, rising).middle) == pytest.approx(middle, abs=1e-9)


def test_edge_before_the_bound_is_found():
    found = waveforms.edges(*PULSES, VDD)
    assert ns(waveforms.edge_after(found, 2.0 * NS, True, before=6.101 * NS).middle) == pytest.approx(6.1, abs=1e-9)


@pytest.mark.parametrize("moment, rising, before, message", [
    (8.15, False, None, r"f2: no fall after 8.1500 ns$"),
    (2.0, True, 6.099, r"f2: no rise after 2.0000 ns and before 6.0990 ns"),
    (8.15, True, 12.0, r"f2: no rise after 8.1500 ns and before 12.0000 ns"),
])
def test_no_edge_in_the_window_fails(moment, rising, before, message):
    found = waveforms.edges(*PULSES, VDD)
    with pytest.raises(FinsizerError, match=message):
        waveforms.edge_after(found, moment * NS, rising, "f2", None if before is None else before * NS)


# ---------------------------------------------------------------------------
# Level over a window
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("level, high, expected", [
    (0.099 * VDD, False, 1), (0.101 * VDD, False, 0), (0.901 * VDD, True, 1), (0.899 * VDD, True, 0),
])
def test_level_just_either_side_of_the_limit(level, high, expected):
    # the rail, with 2 ns at the level in the middle of the window
    rail = VDD if high else 0.0
    time, values = trapezoid((0, rail), (2.0, rail), (2.1, level), (4.1, level), (4.2, rail), (8.0, rail))
    assert waveforms.stays(time, values, 1.0 * NS, 6.0 * NS, VDD, high) == expected


def test_level_outside_the_window_is_left_out():
    # high from 2.1 to 4.1 ns; the window counts its samples from the start to the stop
    time, values = trapezoid((0, 0), (2.0, 0), (2.1, VDD), (4.1, VDD), (4.2, 0), (8.0, 0))
    assert waveforms.stays(time, values, 4.2 * NS, 8.0 * NS, VDD, False) == 1
    assert waveforms.stays(time, values, 4.1 * NS, 8.0 * NS, VDD, False) == 0


def test_window_without_a_sample_fails():
    time, values = trapezoid((0, 0), (2.0, 0), (4.0, 0))
    with pytest.raises(FinsizerError, match="no sample between 2.1000 and 3.9000 ns"):
        waveforms.stays(time, values, 2.1 * NS, 3.9 * NS, VDD, False)


# ---------------------------------------------------------------------------
# Gap, order and settling time
# ---------------------------------------------------------------------------

def edge(rising, start, ramp):
    """An ideal edge from its start and full ramp (ns)."""
    near, far = start + 0.1 * ramp, start + 0.9 * ramp
    return waveforms.Edge(rising, near if rising else far, start + ramp / 2, far if rising else near)


@pytest.mark.parametrize("start, expected", [(1.31, 0.01), (1.29, -0.01)])
def test_gap_from_the_end_of_one_edge_to_the_start_of_the_next(start, expected):
    # a fall from 1.1 ns of 0.2 ns ends at 1.3 ns
    assert waveforms.gap(edge(False, 1.1, 0.2), edge(True, start, 0.3)) == pytest.approx(expected, abs=1e-12)


def test_gap_uses_the_end_of_the_earlier_edge_and_the_start_of_the_later():
    # rise from 1.0 ns of 0.4 ns ends at 1.4; fall from 2.0 ns of 0.1 ns: 0.6 ns, not 2.05 - 1.2 = 0.85 ns
    assert waveforms.gap(edge(True, 1.0, 0.4), edge(False, 2.0, 0.1)) == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("start, expected", [(1.301e-9, 1), (1.299e-9, 0)])
def test_order_by_one_picosecond(rising, start, expected):
    # the first edge ends at 1.3 ns
    first = edge(rising, 1.1e-9, 0.2e-9)
    assert waveforms.in_order(first, edge(rising, start, 0.1e-9)) == expected


def test_order_of_edges_that_touch():
    # steps at 1 ns: the second starts just as the first ends, which is not after it
    step = waveforms.Edge(True, 1.0, 1.0, 1.0)
    assert waveforms.in_order(step, waveforms.Edge(False, 1.0, 1.0, 1.0)) == 0


def test_settling_time_by_equation_14():
    # rises end at 1.7 and 1.68 ns, the fall starts at 8.2625 ns and takes 0.1 ns: 8.2625 - 1.7 - 0.1 = 6.4625 ns
    fall = edge(False, 8.2625, 0.1)
    assert waveforms.settle_time([1.7, 1.68], fall) == pytest.approx(6.4625, abs=1e-9)


@pytest.mark.parametrize("ends", [(1.74, 1.7), (1.7, 1.74)])
def test_settling_time_counts_from_the_later_rise(ends):
    # 8.2625 - 1.74 - 0.1 = 6.4225 ns
    assert waveforms.settle_time(ends, edge(False, 8.2625, 0.1)) == pytest.approx(6.4225, abs=1e-9)


def test_settling_time_subtracts_the_ramp_of_the_fall():
    # the same start with a fall of 0.3 ns: 8.2625 - 1.7 - 0.3 = 6.2625 ns
    assert waveforms.settle_time([1.7], edge(False, 8.2625, 0.3)) == pytest.approx(6.2625, abs=1e-9)


# ---------------------------------------------------------------------------
# Common mode
# ---------------------------------------------------------------------------

def test_value_between_samples():
    # 0.2 V at 1 ns to 0.8 V at 3 ns: 0.35 V at 1.5 ns
    time, values = trapezoid((0, 0.2), (1.0, 0.2), (3.0, 0.8))
    assert waveforms.value_at(time, values, 1.5 * NS) == pytest.approx(0.35, abs=1e-12)
    assert waveforms.value_at(time, values, 3.0 * NS) == pytest.approx(0.8, abs=1e-12)


@pytest.mark.parametrize("instant", [-0.001, 3.001])
def test_instant_outside_the_run_fails(instant):
    time, values = trapezoid((0, 0.2), (1.0, 0.2), (3.0, 0.8))
    with pytest.raises(FinsizerError, match=r"outputs: .* ns lies outside the run \(0.0000 to 3.0000 ns\)"):
        waveforms.value_at(time, values, instant * NS, "outputs")


def test_common_mode_error_of_both_outputs():
    # at 1 ns (0.9 + 0.3) / 2 - 0.7 = -0.1 V; at 2 ns (0.5 + 1.1) / 2 - 0.7 = +0.1 V
    time, plus = trapezoid((0, 0.9), (1.0, 0.9), (2.0, 0.5))
    _, minus = trapezoid((0, 0.3), (1.0, 0.3), (2.0, 1.1))
    errors = waveforms.common_mode_errors(time, plus, minus, 0.7, [1.0 * NS, 2.0 * NS, 1.5 * NS])
    assert errors == pytest.approx([-0.1, 0.1, 0.0], abs=1e-12)


@pytest.mark.parametrize("errors, expected", [
    ([0.3, 0.006, 0.002], 3),
    ([0.3, 0.002, 0.006], None),
    ([0.006, 0.001, 0.002], 2),
    ([0.001, 0.006, 0.002], 3),
    ([-0.006, 0.004, -0.004], 2),
    ([0.001, -0.002], 1),
    ([0.3, 0.005], 2),
    ([0.3, 0.0050001], None),
])
def test_clock_from_which_errors_stay_within_the_limit(errors, expected):
    assert waveforms.settled_from(errors, 0.005) == expected

