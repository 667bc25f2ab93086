# ---------------------------------------------------------------------------
# test_clock_bench.py   Runner of clock_gen on synthetic phases
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clock_gen as bench  # noqa: E402
from runner import BenchError, simulate  # noqa: E402

from finsizer import waveforms  # noqa: E402
from finsizer.errors import FinsizerError  # noqa: E402

CASES    = Path(__file__).resolve().parent / "cases/clock"
SIZING   = CASES / "sizing.json"
HEADER   = CASES / "header.spice"
VDD      = 1.5
NS       = 1e-9
PERIOD   = 15.625e-9
HALF     = PERIOD / 2 / NS              # 7.8125 ns
SETTINGS = {"period": PERIOD, "clk_edge": 0.1e-9, "route": 40e-15, "margin": 0.3e-9, "predicted": {}}
BITS     = (1, 0, 0, 1)
GRID     = 0.01e-9

# Edges of each period as (start, full ramp) in ns after the 50 % point of
# the clk edge; on is the DAC phase of the captured bit and onb its complement.
RISE_HALF = {"f1": (0.40, 0.10), "f1b": (0.42, 0.16), "f1d": (1.10, 0.12), "f1db": (1.12, 0.18),
             "f2": (1.50, 0.20), "f2b": (1.48, 0.14), "on": (1.46, 0.22), "onb": (1.56, 0.16)}
FALL_HALF = {"f2": (0.45, 0.10), "f2b": (0.47, 0.16), "on": (1.05, 0.12), "onb": (1.08, 0.18),
             "f1": (1.40, 0.20), "f1b": (1.42, 0.14), "f1d": (1.43, 0.22), "f1db": (1.41, 0.16)}
HIGH_AT_START = {"f1", "f1d", "f2b", "f2d1b", "f2d2b"}

# figures of these edges (ns)
#   gap_f1d_f2d  min(on 1.46 - f1d end 1.22, onb 1.56 - f1db end 1.30)          = 0.24
#   gap_f2d_f1   min(f1 1.40 - on end 1.17, f1b 1.42 - onb end 1.26)            = 0.16
#   gap_f1d_f2   min(f2 1.50 - 1.22, f2b 1.48 - 1.30)                           = 0.18
#   t_settle     7.8125 + f2 fall 0.45 - max(f2 end 1.70, on end 1.68) - 0.10   = 6.4625
#   delay        f1d middle 1.16 - f1 middle 0.45                               = 0.71
#   delay_f2     on middle 1.11 - f2 middle 0.50                                = 0.61
#   skew_f1      f1d middle 1.54 - f1 middle 1.50                               = 0.04
#   skew_f2      |on middle 1.57 - f2 middle 1.60|                              = 0.03
EXPECTED = {"gap_f1d_f2d_ns": 0.24, "gap_f2d_f1_ns": 0.16, "gap_f1d_f2_ns": 0.18, "t_settle_ns": 6.4625,
            "delay_ns": 0.71, "delay_f2_ns": 0.61, "skew_f1_ns": 0.04, "skew_f2_ns": 0.03,
            "delay_max_ns": 0.71, "gap_min_ns": 0.16, "edge_max_ns": 0.22, "order": 1, "phase": 1, "capture": 1}


def clock_rise(k):
    """50 % time of the k-th rising clk edge (s)."""
    return PERIOD / 2 + SETTINGS["clk_edge"] / 2 + k * PERIOD


def knots(bits, changes=None):
    """{net: [(s, V)]} of the ten phases, clk and d over len(bits) + 1 periods, as the deck runs them.

    changes maps (period, half, net) of the tables to another (start, ramp) in ns, or to None for no edge.
    """
    changes = changes or {}
    events = {name: [] for name in bench.PHASES}
    for k, bit in enumerate((*bits, 1 - bits[-1])):
        on = "f2d1" if bit else "f2d2"
        for half, table, moment in (("R", RISE_HALF, clock_rise(k)), ("F", FALL_HALF, clock_rise(k) + PERIOD / 2)):
            for key, default in table.items():
                value = changes.get((k, half, key), default)
                if value is not None:
                    events[key.replace("on", on)].append((moment + value[0] * NS, value[1] * NS))

    found = {}
    for name in bench.PHASES:
        level = VDD if name in HIGH_AT_START else 0.0
        found[name] = [(0.0, level)]
        for start, ramp in sorted(events[name]):
            found[name] += [(start, level), (start + ramp, VDD - level)]
            level = VDD - level

    edge = SETTINGS["clk_edge"]
    found["clk"] = [(0.0, 0.0)]
    for k in range(len(bits) + 1):
        found["clk"] += [(clock_rise(k) - edge / 2, 0.0), (clock_rise(k) + edge / 2, VDD),
                         (clock_rise(k) - edge / 2 + PERIOD / 2, VDD), (clock_rise(k) + edge / 2 + PERIOD / 2, 0.0)]
    found["d"] = [(float(time), int(bit) * VDD)
                  for time, bit in re.findall(r"([-+.\de]+) \{(\d) \* vdd\}", bench.d_source(SETTINGS, bits))]
    return found


def sampled(found, periods):
    """(time, values) of each net on one time axis that holds every knot, so each step is linear."""
    stop = periods * PERIOD
    corners = [time for points in found.values() for time, _ in points if time <= stop]
    time = np.unique(np.concatenate([np.arange(0.0, stop, GRID), corners, [stop]]))
    return {name: (time, np.interp(time, *zip(*points))) for name, points in found.items()}


def run(bits=BITS, changes=None, extra=None):
    """clock_gen.measure of the synthetic phases; extra adds knots to nets where they are flat."""
    found = knots(bits, changes)
    for name, points in (extra or {}).items():
        found[name] = sorted(found[name] + points)
    return bench.measure(sampled(found, len(bits) + 1), VDD, SETTINGS, bits)


def pulse(k, level, net):
    """Knots moving a net from its nearer rail to level from 3 to 6 ns after the k-th clk rise, in its F2."""
    rail = VDD if level > VDD / 2 else 0.0
    start = clock_rise(k) + 3 * NS
    return {net: [(start, rail), (start + 0.1 * NS, level), (start + 3 * NS, level), (start + 3.1 * NS, rail)]}


def dac_pulse(k, net):
    """A full F2 pulse of a DAC phase (or its complement) in period k, with the edges of the tables."""
    rising = not net.endswith("b")
    rise, fall = (RISE_HALF["on"], FALL_HALF["on"]) if rising else (RISE_HALF["onb"], FALL_HALF["onb"])
    first, second = (0.0, VDD) if rising else (VDD, 0.0)
    start, end = clock_rise(k) + rise[0] * NS, clock_rise(k) + PERIOD / 2 + fall[0] * NS
    return {net: [(start, first), (start + rise[1] * NS, second), (end, second), (end + fall[1] * NS, first)]}


# ---------------------------------------------------------------------------
# Figures of a full run
# ---------------------------------------------------------------------------

def test_figures_of_ideal_phases():
    result = run()
    assert set(result) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, abs=1e-6), name


def test_synthetic_phases_have_the_edges_of_the_tables():
    # F1 of period 2 falls from 2 x 15.625 + 7.8625 + 0.40 = 39.5125 ns to 39.6125 ns
    waves = sampled(knots(BITS), len(BITS) + 1)
    found = waveforms.edges(*waves["f1"], VDD, "f1")
    assert [found[4].start / NS, found[4].end / NS] == pytest.approx([39.5125, 39.6125], abs=1e-9)
    assert waveforms.edges(*waves["f2d2"], VDD, "f2d2")[0].start / NS == pytest.approx(15.625 + 7.8625 + 1.46, abs=1e-9)


# ---------------------------------------------------------------------------
# One fault at a time
# ---------------------------------------------------------------------------

def test_f1d_falling_before_f1_breaks_the_order():
    # F1d of period 2 falls from 0.30 to 0.42 ns, F1 from 0.40 to 0.50 ns
    result = run(changes={(2, "R", "f1d"): (0.30, 0.12)})
    assert (result["order"], result["phase"], result["capture"]) == (0, 1, 1)
    assert result["delay_ns"] == pytest.approx(0.36 - 0.45, abs=1e-6)


def test_f2d1_pulsing_with_bit_0_breaks_the_capture():
    # period 1 captures 0, so F2d2 pulses, and F2d1 pulses as well
    result = run(extra=dac_pulse(1, "f2d1"))
    assert (result["order"], result["phase"], result["capture"]) == (1, 1, 0)


def test_f2_rising_before_f1_falls_breaks_the_phase():
    # F2 of period 3 rises from 0.20 to 0.40 ns, before F1 falls from 0.40 ns
    result = run(changes={(3, "R", "f2"): (0.20, 0.20)})
    assert (result["order"], result["phase"], result["capture"]) == (1, 0, 1)
    assert result["gap_f1d_f2_ns"] == pytest.approx(0.20 - 1.22, abs=1e-6)


# ---------------------------------------------------------------------------
# Order
# ---------------------------------------------------------------------------

# The delayed edge starts 1 ps either side of the end of its undelayed one:
# F1 ends 0.50 ns and F1b 0.58 ns after the clk rise, F2 0.55 ns and F2b
# 0.63 ns after the clk fall.
@pytest.mark.parametrize("period", [0, 1])
@pytest.mark.parametrize("half, net, start, ramp", [
    ("R", "f1d", 0.50, 0.12), ("R", "f1db", 0.58, 0.18), ("F", "on", 0.55, 0.12), ("F", "onb", 0.63, 0.18),
])
@pytest.mark.parametrize("offset, expected", [(-0.001, 0), (0.001, 1)])
def test_order_by_one_picosecond(period, half, net, start, ramp, offset, expected):
    result = run(changes={(period, half, net): (start + offset, ramp)})
    assert result["order"] == expected
    assert (result["phase"], result["capture"]) == (1, 1)


# ---------------------------------------------------------------------------
# Phase
# ---------------------------------------------------------------------------

# the 50 % point of F2's rise 1 ps either side of F1's (0.45 ns) and of the
# clk fall (7.8125 ns), and that of F1's rise either side of the next clk rise
@pytest.mark.parametrize("half, net, middle, offset, expected", [
    ("R", "f2", HALF, -0.001, 1), ("R", "f2", HALF, 0.001, 0),
    ("F", "f1", HALF, -0.001, 1), ("F", "f1", HALF, 0.001, 0),
])
def test_phase_by_one_picosecond(half, net, middle, offset, expected):
    result = run(changes={(1, half, net): (middle + offset - 0.10, 0.20)})
    assert result["phase"] == expected


@pytest.mark.parametrize("start, expected", [
    (0.499, 0),
    (0.501, 1),
])
def test_f2_rising_before_the_end_of_the_f1_fall(start, expected):
    # F1 falls from 0.40 to 0.50 ns; F2 rises over 0.20 ns from 1 ps either side of its end
    assert run(changes={(1, "R", "f2"): (start, 0.20)})["phase"] == expected


# ---------------------------------------------------------------------------
# Capture
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("period, net", [(0, "f2d2"), (1, "f2d1")])
@pytest.mark.parametrize("level, expected", [(0.101, 0), (0.099, 1)])
def test_other_dac_phase_just_either_side_of_10_percent(period, net, level, expected):
    result = run(extra=pulse(period, level * VDD, net))
    assert result["capture"] == expected
    assert (result["order"], result["phase"]) == (1, 1)


@pytest.mark.parametrize("period, net", [(0, "f2d1"), (1, "f2d2")])
@pytest.mark.parametrize("level, expected", [(0.899, 0), (0.901, 1)])
def test_captured_dac_phase_just_either_side_of_90_percent(period, net, level, expected):
    result = run(extra=pulse(period, level * VDD, net))
    assert result["capture"] == expected


@pytest.mark.parametrize("period, net, level, expected", [
    (0, "f2d2b", 0.899, 0), (1, "f2d1b", 0.899, 0), (0, "f2d1b", 0.101, 0), (1, "f2d2b", 0.101, 0),
    (0, "f2d2b", 0.901, 1), (1, "f2d1b", 0.901, 1), (0, "f2d1b", 0.099, 1), (1, "f2d2b", 0.099, 1),
])
def test_complement_dac_phase_just_either_side_of_its_limit(period, net, level, expected):
    # the complement of the other phase must stay above 90 %, that of the captured phase below 10 %
    assert run(extra=pulse(period, level * VDD, net))["capture"] == expected


def test_f2d1b_pulsing_with_bit_0_breaks_the_capture():
    assert run(extra=dac_pulse(1, "f2d1b"))["capture"] == 0


@pytest.mark.parametrize("net", ["on", "onb"])
def test_missing_pulse_of_the_captured_phase_breaks_the_capture(net):
    # period 2 captures 0, and F2d2 (or F2d2b) stays at its rail; the other periods give the figures
    result = run(changes={(2, "R", net): None, (2, "F", net): None})
    assert (result["order"], result["phase"], result["capture"]) == (1, 1, 0)
    assert result["gap_min_ns"] == pytest.approx(0.16, abs=1e-6)


def test_dac_phases_swapped_break_the_capture():
    # period 2 captures 0 but pulses F2d1 and not F2d2
    waves = sampled(knots((1, 0, 1, 1)), len(BITS) + 1)
    result = bench.measure(waves, VDD, SETTINGS, BITS)
    assert (result["order"], result["phase"], result["capture"]) == (1, 1, 0)


def test_dac_phases_swapped_in_every_period_fail():
    waves = sampled(knots((0, 1, 1, 0)), len(BITS) + 1)
    with pytest.raises(FinsizerError, match="no period in which a DAC phase pulsed"):
        bench.measure(waves, VDD, SETTINGS, BITS)


def test_run_without_a_dac_pulse_fails():
    changes = {(k, half, net): None for k in range(len(BITS) + 1) for half in "RF" for net in ("on", "onb")}
    with pytest.raises(FinsizerError, match="no period in which a DAC phase pulsed"):
        run(changes=changes)


# ---------------------------------------------------------------------------
# Least and greatest over the periods
# ---------------------------------------------------------------------------

# one edge moved in periods 0 (d = 1) and 2 (d = 0), the figure of each period worked as in EXPECTED
@pytest.mark.parametrize("figure, half, net, first, second, expected", [
    ("gap_f1d_f2d_ns", "R", "on", (1.42, 0.22), (1.44, 0.22), 0.20),          # 1.42 - 1.22
    ("gap_f1d_f2d_ns", "R", "onb", (1.48, 0.16), (1.50, 0.16), 0.18),         # 1.48 - 1.30
    ("gap_f2d_f1_ns", "F", "f1", (1.30, 0.20), (1.32, 0.20), 0.13),           # 1.30 - 1.17
    ("gap_f2d_f1_ns", "F", "f1b", (1.36, 0.14), (1.38, 0.14), 0.10),          # 1.36 - 1.26
    ("gap_f1d_f2_ns", "R", "f2", (1.34, 0.20), (1.36, 0.20), 0.12),           # 1.34 - 1.22
    ("gap_f1d_f2_ns", "R", "f2b", (1.40, 0.14), (1.42, 0.14), 0.10),          # 1.40 - 1.30
    ("gap_min_ns", "F", "f1b", (1.36, 0.14), (1.38, 0.14), 0.10),             # below 0.24
    ("gap_min_ns", "R", "on", (1.32, 0.22), (1.34, 0.22), 0.10),              # below 0.16
    ("t_settle_ns", "F", "f2", (0.35, 0.10), (0.40, 0.10), 6.3625),           # 7.8125 + 0.35 - 1.70 - 0.10
    ("t_settle_ns", "R", "on", (1.52, 0.22), (1.50, 0.22), 6.4225),           # 7.8125 + 0.45 - 1.74 - 0.10
    ("delay_ns", "R", "f1d", (1.00, 0.12), (1.05, 0.12), 0.61),               # 1.06 - 0.45
    ("delay_max_ns", "R", "f1d", (1.20, 0.12), (1.15, 0.12), 0.81),           # 1.26 - 0.45
    ("delay_f2_ns", "F", "on", (0.95, 0.12), (1.00, 0.12), 0.51),             # 1.01 - 0.50
    ("skew_f1_ns", "F", "f1d", (1.48, 0.22), (1.46, 0.22), 0.09),             # 1.59 - 1.50
    ("skew_f1_ns", "F", "f1d", (1.30, 0.22), (1.46, 0.22), 0.09),             # |1.41 - 1.50|
    ("skew_f2_ns", "R", "on", (1.55, 0.22), (1.53, 0.22), 0.06),              # 1.66 - 1.60
    ("edge_max_ns", "R", "f2b", (1.48, 0.30), (1.48, 0.26), 0.30),
    ("edge_max_ns", "F", "onb", (1.08, 0.30), (1.08, 0.26), 0.30),
])
@pytest.mark.parametrize("swapped", [False, True])
def test_least_or_greatest_over_periods_in_either_order(figure, half, net, first, second, expected, swapped):
    if swapped:
        first, second = second, first
    result = run(changes={(0, half, net): first, (2, half, net): second})
    assert result[figure] == pytest.approx(expected, abs=1e-6)


# ---------------------------------------------------------------------------
# Waveforms that must fail
# ---------------------------------------------------------------------------

def test_runt_in_a_phase_fails():
    # F1b of period 1 rises to 1.2 V (80 %) and falls back before its full rise
    runt = clock_rise(1) + 0.1 * NS
    with pytest.raises(FinsizerError, match=r"f1b: the "):
        run(extra={"f1b": [(runt, 0.0), (runt + 0.08 * NS, 1.2), (runt + 0.16 * NS, 0.0)]})


def test_too_few_clk_edges_fail():
    waves = sampled(knots(BITS), len(BITS) + 1)
    with pytest.raises(FinsizerError, match="clk: 5 rises and 4 falls, 5 of each needed"):
        bench.measure(waves, VDD, SETTINGS, (*BITS, 1))


def test_missing_edge_of_a_phase_fails():
    # F1 of period 1 does not fall
    with pytest.raises(FinsizerError, match=r"f1: no fall after 23.4875 ns and before 39.1125 ns"):
        run(changes={(1, "R", "f1"): None, (1, "F", "f1"): None})


# ---------------------------------------------------------------------------
# Source of d
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bits, points", [
    # rises at 7.8625, 23.4875 and 39.1125 ns; d holds each bit from 0.3 ns before to 0.3 ns after, with
    # edges of 0.1 ns, and changes only where the level changes
    ((1, 1, 0), [(0.0, 0), (7.5125, 0), (7.6125, 1), (8.1125, 1), (8.2125, 0), (23.1375, 0), (23.2375, 1),
                 (23.7375, 1), (23.8375, 0), (39.3625, 0), (39.4625, 1)]),
    ((0, 1), [(0.0, 1), (7.5125, 1), (7.6125, 0), (8.1125, 0), (8.2125, 1), (23.7375, 1), (23.8375, 0)]),
])
def test_source_of_d(bits, points):
    text = " ".join(f"{time * 1e-9:.6e} {{{value} * vdd}}" for time, value in points)
    assert bench.d_source(SETTINGS, bits) == f"Vd d 0 pwl({text})"


@pytest.mark.parametrize("k, bit", list(enumerate(bench.BITS)))
def test_d_holds_the_bit_around_each_capturing_edge(k, bit):
    found = knots(bench.BITS)
    time, values = zip(*found["d"])
    for offset in (-0.24e-9, 0.0, 0.24e-9):
        assert np.interp(clock_rise(k) + offset, time, values) == bit * VDD
    assert np.all(np.diff(time) > 0)


# ---------------------------------------------------------------------------
# Sizing result, header and deck
# ---------------------------------------------------------------------------

def test_bench_settings_of_a_corner():
    settings = bench.read_sizing(SIZING, "ss_cold")
    assert settings["period"] == pytest.approx(15.625e-9)
    assert settings["clk_edge"] == pytest.approx(0.1e-9)
    assert settings["route"] == pytest.approx(40e-15)
    assert settings["margin"] == pytest.approx(0.3e-9)
    assert settings["predicted"]["t_settle_ns"] == 6.31


@pytest.mark.parametrize("old, new, corner, message", [
    ('"bench"', '"benches"', "tt", r"sizing.json: no clock.bench and clock.corners in the sizing result"),
    ('"capture_margin_ns": 0.3', '"capture_margin_ns": 0', "tt",
     r"sizing.json: clock.bench.capture_margin_ns = 0 is not a positive number"),
    ('"period_ns": 15.625', '"period_ns": "15.625"', "tt", r"clock.period_ns = '15.625' is not a positive number"),
    ('"tt"', '"tt"', "ff_cold", r"sizing.json: clock.corners has no corner 'ff_cold'"),
])
def test_bad_sizing_fails(tmp_path, old, new, corner, message):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text().replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        bench.read_sizing(path, corner)


@pytest.mark.parametrize("form, steps", [("full", 400), ("short", 100)])
def test_steps_of_each_form(form, steps):
    deck = bench.compose(HEADER, HEADER, [HEADER], SETTINGS, BITS, bench.FORMS[form]).splitlines()
    params = {line.split()[1]: float(line.split()[3]) for line in deck if line.startswith(".param")}
    assert params["tstep"] == pytest.approx(15.625e-9 / steps, rel=1e-12)


def test_unknown_form_fails():
    with pytest.raises(SystemExit):
        bench.main(["--form", "medium"])


def test_supply_of_the_header(tmp_path):
    assert bench.supply(HEADER) == 1.5
    path = tmp_path / "header.spice"
    path.write_text(HEADER.read_text().replace(".param vdd = 1.5", ".param vdd = 1.5V"))
    with pytest.raises(BenchError, match=r"header.spice: no '.param vdd = number'"):
        bench.supply(path)


def test_deck_of_the_run():
    # four bits run five periods of 15.625 ns in steps of 15.625 / 400 ns
    deck = bench.compose(HEADER, HEADER, [HEADER], SETTINGS, BITS).splitlines()
    assert deck[0] == "clock_gen"
    assert f'.include "{HEADER.resolve()}"' in deck
    params = {line.split()[1]: float(line.split()[3]) for line in deck if line.startswith((".param", ".csparam"))}
    assert params["tstop"] == pytest.approx(78.125e-9, rel=1e-12)
    assert params["tstop_m"] == pytest.approx(78.125e-9, rel=1e-12)
    assert params["tstep"] == pytest.approx(15.625e-9 / 400, rel=1e-12)
    assert params["period"] == PERIOD and params["clk_edge"] == 0.1e-9 and params["route"] == 40e-15
    assert bench.d_source(SETTINGS, BITS) in deck
    assert "wrdata phases.txt v(clk) v(d) v(f1) v(f1b) v(f1d) v(f1db) v(f2) v(f2b) v(f2d1) v(f2d1b) v(f2d2) v(f2d2b)" \
        in deck
    assert "meas tran idd_a avg i(vddg) from = 1.5625e-08 to = tstop_m" in deck


def test_deck_without_a_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match=r"clock_generator.spice: no such netlist"):
        bench.compose(HEADER, tmp_path / "clock_generator.spice", [HEADER], SETTINGS, BITS)


def test_figure_lines_with_the_predicted_settling_time():
    # 100 (6.4625 - 6.5) / 6.5 = -0.5769 %
    lines = bench.figure_lines(run(), {"t_settle_ns": 6.5})
    assert "t_settle_ns = 6.4625" in lines
    assert "gap_min_ns = 0.16" in lines
    assert "order = 1" in lines
    assert lines[-2:] == ["t_settle_predicted_ns = 6.5", "t_settle_error_pct = -0.5769"]
    assert not any(line.startswith("t_settle_predicted") for line in bench.figure_lines(run(), {}))


# ---------------------------------------------------------------------------
# Phase timing for the benches of the branch
# ---------------------------------------------------------------------------

# {net: (start, first ramp, flat, second ramp)} in ns of the tables, from the fall of F1 at 0.40 ns:
# the flat part runs from the end of the first edge to the start of the second, 7.8125 ns on
TIMING_NS = {
    "f1":    (0.00, 0.10, HALF + 1.40 - 0.50, 0.20),
    "f1b":   (0.02, 0.16, HALF + 1.42 - 0.58, 0.14),
    "f1d":   (0.70, 0.12, HALF + 1.43 - 1.22, 0.22),
    "f1db":  (0.72, 0.18, HALF + 1.41 - 1.30, 0.16),
    "f2":    (1.10, 0.20, HALF + 0.45 - 1.70, 0.10),
    "f2b":   (1.08, 0.14, HALF + 0.47 - 1.62, 0.16),
    "f2d1":  (1.06, 0.22, HALF + 1.05 - 1.68, 0.12),
    "f2d1b": (1.16, 0.16, HALF + 1.08 - 1.72, 0.18),
    "f2d2":  (1.06, 0.22, HALF + 1.05 - 1.68, 0.12),
    "f2d2b": (1.16, 0.16, HALF + 1.08 - 1.72, 0.18),
}
TIMING = {name: tuple(value * NS for value in values) for name, values in TIMING_NS.items()}


def test_phase_timing_of_the_synthetic_run():
    waves = sampled(knots(bench.TIMING_BITS), len(bench.TIMING_BITS) + 1)
    timing = bench.phase_timing(waves, VDD, SETTINGS)
    assert set(timing) == set(bench.PHASES)
    for name, values in TIMING_NS.items():
        assert [value / NS for value in timing[name]] == pytest.approx(values, abs=1e-6), name


def test_phase_timing_needs_one_and_zero_in_periods_3_and_4():
    bits = (1, 0, 1, 1)
    waves = sampled(knots(bits), len(bits) + 1)
    with pytest.raises(FinsizerError, match=r"the timing run needs d = 1 in period 3 and d = 0 in period 4"):
        bench.phase_timing(waves, VDD, SETTINGS, bits)


def test_phase_without_a_flat_part_fails():
    # F2d1 of period 3 rises to 95 % over 0.19 ns and falls at once: its fall starts 0.02 ns before its rise ends
    found = knots(bench.TIMING_BITS, {(2, "R", "on"): None, (2, "F", "on"): None})
    start = clock_rise(2) + 1.46 * NS
    found["f2d1"] = sorted(found["f2d1"] + [(start, 0.0), (start + 0.19 * NS, 0.95 * VDD), (start + 0.38 * NS, 0.0)])
    with pytest.raises(FinsizerError, match=r"f2d1: no flat part between its edges"):
        bench.phase_timing(sampled(found, 5), VDD, SETTINGS)


PULSE = re.compile(r"^V(\w+) (\w+) 0 pulse\((\{[^}]*\}|\S+) (\{[^}]*\}|\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$")


def sources(dac):
    """{net: (low, high, start, rise, fall, flat, repeat)} of the pulse lines, times in ns."""
    found = {}
    for line in bench.clock_sources(TIMING, PERIOD, dac):
        match = PULSE.match(line)
        assert match and match[1] == match[2], line
        found[match[1]] = (match[3], match[4], *(float(word) / NS for word in match.groups()[4:]))
    return found


@pytest.mark.parametrize("dac", ["held", "alternating"])
def test_pulse_lines_of_each_phase(dac):
    found = sources(dac)
    assert list(found) == list(bench.PHASES)
    for name in ("f1", "f1b", "f1d", "f1db", "f2", "f2b"):
        start, rise, flat, fall = TIMING_NS[name]
        levels = ("{vdd}", "0") if name in HIGH_AT_START else ("0", "{vdd}")
        assert found[name][:2] == levels
        assert found[name][2:] == pytest.approx((start, rise, fall, flat, 15.625), abs=1e-9)


def test_dac_pulses_held_at_d():
    found = sources("held")
    assert found["f2d1"][:2] == ("0", "{d * vdd}")
    assert found["f2d1b"][:2] == ("{vdd}", "{vdd - d * vdd}")
    assert found["f2d2"][:2] == ("0", "{(1 - d) * vdd}")
    assert found["f2d2b"][:2] == ("{vdd}", "{vdd - (1 - d) * vdd}")
    assert found["f2d2"][2:] == pytest.approx((1.06, 0.22, 0.12, HALF - 0.63, 15.625), abs=1e-9)
    assert found["f2d2b"][2:] == pytest.approx((1.16, 0.16, 0.18, HALF - 0.64, 15.625), abs=1e-9)


def test_dac_pulses_alternating():
    # F2d1 in even periods, F2d2 one period later in odd ones
    found = sources("alternating")
    assert found["f2d1"][:2] == ("0", "{vdd}") and found["f2d2"][:2] == ("0", "{vdd}")
    assert found["f2d1b"][:2] == ("{vdd}", "0") and found["f2d2b"][:2] == ("{vdd}", "0")
    assert found["f2d1"][2:] == pytest.approx((1.06, 0.22, 0.12, HALF - 0.63, 31.25), abs=1e-9)
    assert found["f2d2"][2:] == pytest.approx((1.06 + 15.625, 0.22, 0.12, HALF - 0.63, 31.25), abs=1e-9)
    assert found["f2d1b"][2:] == pytest.approx((1.16, 0.16, 0.18, HALF - 0.64, 31.25), abs=1e-9)
    assert found["f2d2b"][2:] == pytest.approx((1.16 + 15.625, 0.16, 0.18, HALF - 0.64, 31.25), abs=1e-9)


@pytest.mark.parametrize("bit, on, off", [(1, "f2d1", "f2d2"), (0, "f2d2", "f2d1")])
def test_dac_held_at_one_bit(bit, on, off):
    # the bit's phase pulses to the rails, the other phase and its complement stay off
    lines = {line.split()[1]: line for line in bench.clock_sources(TIMING, PERIOD, "held", bit)}
    assert list(lines) == list(bench.PHASES)
    assert lines[off] == f"V{off} {off} 0 0"
    assert lines[off + "b"] == f"V{off}b {off}b 0 {{vdd}}"
    for name in (on, on + "b"):
        match = PULSE.match(lines[name])
        start, rise, flat, fall = TIMING_NS[name]
        assert (match[3], match[4]) == (("{vdd}", "0") if name in HIGH_AT_START else ("0", "{vdd}"))
        assert [float(word) / NS for word in match.groups()[4:]] == pytest.approx([start, rise, fall, flat, 15.625],
                                                                                  abs=1e-9)


@pytest.mark.parametrize("dac, bit", [("held", 2), ("alternating", 1), ("held", True + 1)])
def test_bit_outside_a_held_dac_fails(dac, bit):
    with pytest.raises(BenchError, match="no DAC pattern"):
        bench.clock_sources(TIMING, PERIOD, dac, bit)


def test_unknown_dac_pattern_fails():
    with pytest.raises(BenchError, match="no DAC pattern 'random'"):
        bench.clock_sources(TIMING, PERIOD, "random")


# ---------------------------------------------------------------------------
# Pulse sources in ngspice
# ---------------------------------------------------------------------------

STOP = 62.0e-9          # four periods, short of the fifth fall of F1 at 62.5 ns


def simulated(folder, dac, d):
    """Edges of the ten pulse sources in a run of four periods, at steps of 10 ps."""
    names = " ".join(f"v({name})" for name in bench.PHASES)
    deck = ["clock_sources", f".param vdd = {VDD!r}", f".param d = {d}", *bench.clock_sources(TIMING, PERIOD, dac),
            *(f"R{name} {name} 0 1meg" for name in bench.PHASES),
            f".tran 1e-11 {STOP!r} 0 1e-11", ".control", "run", f"wrdata phases.txt {names}", ".endc", ".end"]
    folder.mkdir()
    simulate(folder, "clock_sources", "\n".join(deck) + "\n")
    waves = waveforms.read_wrdata(folder / "phases.txt", [f"v({name})" for name in bench.PHASES])
    return {name: waveforms.edges(*waves[f"v({name})"], VDD, name) for name in bench.PHASES}


def expected_edges(name, periods, repeat=1, shift=0):
    """(rising, start, ramp) in ns of the pulses of TIMING_NS in the periods given."""
    start, rise, flat, fall = TIMING_NS[name]
    rising = name not in HIGH_AT_START
    found = []
    for k in periods:
        first = start + (k * repeat + shift) * 15.625
        found += [(rising, first, rise), (not rising, first + rise + flat, fall)]
    return found


def measured(edges):
    return [(edge.rising, edge.start / NS, edge.ramp / NS) for edge in edges]


def same_edges(found, expected):
    assert [edge[0] for edge in found] == [edge[0] for edge in expected]
    assert [time for edge in found for time in edge[1:]] == \
        pytest.approx([time for edge in expected for time in edge[1:]], abs=1e-4)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path


@pytest.mark.parametrize("d", [1, 0])
def test_held_sources_in_ngspice(folder, d):
    found = simulated(folder / "held", "held", d)
    on, off = ("f2d1", "f2d2") if d else ("f2d2", "f2d1")
    for name in ("f1", "f1b", "f1d", "f1db", "f2", "f2b", on, on + "b"):
        same_edges(measured(found[name]), expected_edges(name, range(4)))
    assert found[off] == [] and found[off + "b"] == []


def test_alternating_sources_in_ngspice(folder):
    found = simulated(folder / "alternating", "alternating", 1)
    for name, shift in (("f2d1", 0), ("f2d1b", 0), ("f2d2", 1), ("f2d2b", 1)):
        expected = expected_edges(name, range(2), repeat=2, shift=shift)
        same_edges(measured(found[name]), expected)
    for name in ("f1", "f2b"):
        assert len(found[name]) == 8
