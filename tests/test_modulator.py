# ---------------------------------------------------------------------------
# test_modulator.py   Tests of the behavioural modulator model
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from finsizer import modulator
from finsizer.errors import FinsizerError
from finsizer.modulator import (FiniteGain, GainCurve, Options, Result, Settling, bit_average, loop,
                                loop_options, measure, read_fraction_table, read_gain_curve, run, tone)

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases/modulator"
COUNT  = 65536


def dc(value, count, **changes):
    return Options(amplitude=0.0, offset=value, count=count, **changes)


# ---------------------------------------------------------------------------
# Hand-worked steps
# ---------------------------------------------------------------------------

def test_first_steps_at_100_mv():
    # y = 0.1 > 0, I1 = 0.5 (0.1 - 1) = -0.45
    # y = 0.1 - 0.9 + 0 < 0, I1 = -0.45 + 0.5 (0.1 + 1) = 0.10, I2 = -0.45
    # y = 0.1 + 0.2 - 0.45 < 0, I1 = 0.65, I2 = -0.35
    # y = 0.1 + 1.3 - 0.35 > 0
    result = run(dc(0.1, 4))
    assert result.bits.tolist() == [1, 0, 0, 1]
    assert result.first  == pytest.approx([0.0, -0.45, 0.10, 0.65], abs=1e-12)
    assert result.second == pytest.approx([0.0, 0.0, -0.45, -0.35], abs=1e-12)


def test_first_steps_with_dac_delay():
    # The DAC takes the bit of the clock before, 0 at the start.
    result = run(dc(0.1, 3, dac_delay=1))
    assert result.bits.tolist() == [1, 1, 1]
    assert result.first == pytest.approx([0.0, 0.55, 0.10], abs=1e-12)


# ---------------------------------------------------------------------------
# DC and overload
# ---------------------------------------------------------------------------

# The sum of (vin - dac) over N clocks is I1[N] / (Cs/Ci), and |I1| stays
# below 1 V for these inputs, so the average is within 2/N of vin / FS.
@pytest.mark.parametrize("value, refp, refn", [(0.1, 1.25, 0.25), (-0.3, 1.25, 0.25), (0.1, 1.0, 0.5)])
def test_dc_bit_average(value, refp, refn):
    count  = 4096
    result = run(dc(value, count, refp=refp, refn=refn))
    assert bit_average(result) == pytest.approx(value / (refp - refn), abs=2.0 / count)


@pytest.mark.parametrize("value, sign", [(1.2, 1), (-1.2, -1)])
def test_input_over_full_scale_ramps(value, sign):
    result = run(dc(value, 200))
    assert np.all(result.bits == (1 if sign > 0 else 0))
    assert result.first == pytest.approx(sign * 0.1 * np.arange(200), abs=1e-9)


# ---------------------------------------------------------------------------
# Loop figures
# ---------------------------------------------------------------------------

def test_peak_swing_of_planned_loop():
    result = run(Options())
    assert 0.80 < result.peak_first < 0.90
    assert bit_average(result) == pytest.approx(0.0, abs=1e-3)


def test_dac_delay_makes_the_loop_unstable():
    stable  = run(Options(count=8192))
    delayed = run(Options(count=8192, dac_delay=1))
    assert stable.peak_first < 0.9
    assert delayed.peak_first > 10 * stable.peak_first

    # The swing keeps growing with the count at zero input.
    short = run(Options(count=1024, amplitude=0.0, dac_delay=1))
    long  = run(Options(count=8192, amplitude=0.0, dac_delay=1))
    assert long.peak_first > 2 * short.peak_first
    assert long.peak_second > 4 * short.peak_second


def test_peak_takes_either_sign():
    for values in ([0.2, -0.7, 0.5], [-0.2, 0.7, -0.5]):
        series = np.array(values)
        result = Result(vin=series, bits=np.zeros(3, np.int8), first=series, second=-series, level=1.0)
        assert result.peak_first == pytest.approx(0.7)
        assert result.peak_second == pytest.approx(0.7)


def test_tone_is_coherent():
    signal = tone(Options(count=128))
    assert signal[:64] == pytest.approx(signal[64:], abs=1e-12)
    assert np.max(signal) == pytest.approx(0.5, abs=1e-3)


# ---------------------------------------------------------------------------
# Bad options
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes, words", [
    ({"count": -1},            "count = -1"),
    ({"count": 0},             "count = 0"),
    ({"count": 2.5},           "count = 2.5"),
    ({"dac_delay": 2},         "dac_delay = 2"),
    ({"dac_delay": "d[n-1]"},  "dac_delay = 'd[n-1]'"),
    ({"refp": 0.25},           "refp = 0.25"),
    ({"ratio": 0.0},           "ratio = 0.0"),
    ({"amplitude": float("nan")}, "amplitude = nan"),
    ({"phase": float("inf")},  "phase = inf"),
])
def test_bad_option_fails(changes, words):
    with pytest.raises(FinsizerError, match=words.replace("[", r"\[").replace("]", r"\]")):
        run(Options(**{"count": 16, **changes}))


def test_input_of_wrong_length_fails():
    with pytest.raises(FinsizerError, match="16 finite samples"):
        run(Options(count=16), vin=np.zeros(15))


def test_skip_past_the_end_fails():
    with pytest.raises(FinsizerError, match="skip = 16"):
        bit_average(run(Options(count=16)), skip=16)


# ---------------------------------------------------------------------------
# Reading the curves of ota_settle
# ---------------------------------------------------------------------------

def test_fraction_table_forms_its_grid():
    table = read_fraction_table(CASES / "fractions_small.txt")
    assert table.starts.tolist() == [-0.85, 0.0, 0.85]
    assert table.steps.tolist() == [-0.5, -0.1, 0.1, 0.5]
    assert table.fractions[0].tolist() == [0.80, 0.90, 0.97, 0.93]
    assert table.fractions[2].tolist() == [0.91, 0.96, 1.00, 0.82]


def test_fraction_of_exactly_one_passes():
    table = read_fraction_table(CASES / "fractions_one.txt")
    assert np.all(table.fractions == 1.0)
    assert table.fractions.shape == (3, 12)


@pytest.mark.parametrize("name, words", [
    ("fractions_missing_step.txt", r"start 0.85 V has no step -0.3 V, which line 6 gives"),
    ("fractions_nan.txt",          r"line 25 '\+0.00  \+0.45  nan' holds nan"),
    ("fractions_above_one.txt",    r"line 4 '-0.85  -0.60  1.0001' has a fraction of 1.0001"),
    ("fractions_zero.txt",         r"line 4 '-0.85  -0.60  0' has a fraction of 0.0"),
    ("fractions_garbled.txt",      r"line 23 '\+0.00  \+0.20  0.95O000' does not parse"),
    ("fractions_short_line.txt",   r"line 23 '\+0.00  \+0.20' does not parse \(2 fields, not 3\)"),
    ("fractions_zero_step.txt",    r"line 8 '\+0.00  \+0.00  0.950000' has a step of 0 V"),
    ("fractions_repeated.txt",     r"line 8 '\+0.00  -0.20  0.950000' repeats start 0.0 V and step -0.2 V of line 7"),
    ("fractions_one_negative.txt", r"1 negative step\(s\) \[-0.75\], at least 2"),
    ("fractions_empty.txt",        r"no data lines"),
    ("fractions_absent.txt",       r"cannot be read \(No such file or directory\)"),
])
def test_bad_fraction_table_fails(name, words):
    with pytest.raises(FinsizerError, match=f"{name}: {words}"):
        read_fraction_table(CASES / name)


def test_gain_curve_reads():
    curve = read_gain_curve(CASES / "gain_falling.txt")
    assert curve.vout.tolist() == [-0.9, -0.5, 0.0, 0.5, 0.9]
    assert curve.gain_db.tolist() == [30.0, 52.0, 61.0, 52.0, 30.0]


@pytest.mark.parametrize("name, words", [
    ("gain_nan.txt",        r"line 9 '\+0.20  nan' holds nan"),
    ("gain_garbled.txt",    r"line 9 '\+0.20  40.000  dB' does not parse \(3 fields, not 2\)"),
    ("gain_not_rising.txt", r"line 5 '\+0.20  41.000' has vout 0.2 V, not above the 0.2 V before it"),
    ("gain_one_point.txt",  r"1 point, at least 2"),
    ("gain_empty.txt",      r"no data lines"),
    ("gain_absent.txt",     r"cannot be read \(No such file or directory\)"),
])
def test_bad_gain_curve_fails(name, words):
    with pytest.raises(FinsizerError, match=f"{name}: {words}"):
        read_gain_curve(CASES / name)


# ---------------------------------------------------------------------------
# Settled fraction and finite gain, by hand
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("start, step, expected", [
    ( 0.425,  0.3,  0.93),        # (0.95 + 0.91) / 2, each the mean of its two steps
    (-0.425, -0.2,  0.92625),     # (0.875 + 0.9775) / 2, a quarter of the way from 0.1 to 0.5
    ( 0.0,    0.05, 0.98),        # below the smallest positive step
    ( 0.0,   -0.05, 0.99),        # below the smallest negative step
    ( 1.2,    0.5,  0.82),        # beyond the outermost start
    (-2.0,   -0.5,  0.80),
])
def test_fraction_interpolates_by_hand(start, step, expected):
    settling = Settling(read_fraction_table(CASES / "fractions_small.txt"))
    assert settling.fraction(start, step, 1) == pytest.approx(expected, abs=1e-12)


def test_step_beyond_the_largest_fails():
    settling = Settling(read_fraction_table(CASES / "fractions_small.txt"))
    assert settling.fraction(0.0, -0.5, 1) == pytest.approx(0.94)
    with pytest.raises(FinsizerError, match=r"fractions_small.txt: clock 7 makes a step of -0.600000 V, beyond .* -0.500000 V"):
        settling.fraction(0.0, -0.6, 7)


# STEP_MARGIN lets a step pass the largest measured step of its sign by
# 1e-9 V. The two tables differ in which sign has the larger step, so a limit
# taken from the wrong side fails one of the cases.
@pytest.mark.parametrize("name, step, expected", [
    ("fractions_wide_negative.txt", -0.6 - 0.9e-9, 0.94),
    ("fractions_wide_negative.txt", -0.6 - 1.1e-9, None),
    ("fractions_wide_negative.txt", +0.4 + 0.9e-9, 0.92),
    ("fractions_wide_negative.txt", +0.4 + 1.1e-9, None),
    ("fractions_wide_positive.txt", +0.6 + 0.9e-9, 0.92),
    ("fractions_wide_positive.txt", +0.6 + 1.1e-9, None),
    ("fractions_wide_positive.txt", -0.4 - 0.9e-9, 0.94),
    ("fractions_wide_positive.txt", -0.4 - 1.1e-9, None),
])
def test_step_just_inside_and_just_past_the_margin(name, step, expected):
    settling = Settling(read_fraction_table(CASES / name))
    if expected is not None:
        assert settling.fraction(0.0, step, 1) == pytest.approx(expected, abs=1e-12)
        return
    largest = f"{round(step, 1):+.6f}"
    with pytest.raises(FinsizerError, match=re.escape(f"{name}: clock 1 makes a step of {step:+.6f} V, beyond the "
                                                      f"largest measured step of {largest} V")):
        settling.fraction(0.0, step, 1)


def test_finite_gain_update_by_hand():
    # A = 100, r = 0.5: ((1 + 0.01) 0.2 + 0.3) / (1 + 1.5 x 0.01) = 0.502 / 1.015
    gain = FiniteGain(read_gain_curve(CASES / "gain_flat_40db.txt"), 0.5)
    assert gain.update(0.2, 0.3, 1) == pytest.approx(0.502 / 1.015, abs=1e-12)


def integral(curve, value, count=200001):
    """e(value) of a curve by the trapezoidal rule, independent of FiniteGain."""
    points  = np.linspace(0.0, value, count)
    inverse = 10 ** (-np.interp(points, curve.vout, curve.gain_db) / 20)
    return float(np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(points)))


@pytest.mark.parametrize("old, step", [(0.3, 0.45), (-0.8, 0.75), (0.1, -0.7)])
def test_finite_gain_keeps_the_charge(old, step):
    curve = read_gain_curve(CASES / "gain_falling.txt")
    new   = FiniteGain(curve, 0.5).update(old, step, 1)
    assert new + 1.5 * integral(curve, new) == pytest.approx(old + integral(curve, old) + step, abs=2e-9)


# 60 dB to 0.5 V and 40 dB beyond, the step made by two points 1 uV apart,
# which add at most 1e-8 V. The dB-linear curve from 60 dB at 0 V to 40 dB at
# 1 V has 1/A = 10^(v - 3) and e(v) = (10^v - 1) / (1000 ln 10).
STEP_CURVE  = GainCurve(Path("two_steps"), np.array([-1.0, 0.0, 0.5, 0.500001, 1.0]),
                        np.array([60.0, 60.0, 60.0, 40.0, 40.0]))
SLOPE_CURVE = GainCurve(Path("slope"), np.array([0.0, 1.0]), np.array([60.0, 40.0]))


@pytest.mark.parametrize("curve, value, expected", [
    (STEP_CURVE,   1.0,  0.5 / 1000 + 0.5 / 100),
    (STEP_CURVE,   0.75, 0.5 / 1000 + 0.25 / 100),
    (STEP_CURVE,   0.25, 0.25 / 1000),
    (STEP_CURVE,  -1.0, -1.0 / 1000),
    (SLOPE_CURVE,  1.0,  9.0 / (1000 * math.log(10))),
    (SLOPE_CURVE,  0.5,  (10 ** 0.5 - 1) / (1000 * math.log(10))),
])
def test_input_error_is_the_integral_of_1_over_a(curve, value, expected):
    assert FiniteGain(curve, 0.5).error(value) == pytest.approx(expected, rel=1e-4)


def test_gain_below_one_has_a_single_solution():
    # From -40 dB at 0 V to 0 dB at 0.1 V, 1/A = 100 x 10^(-20 v) and
    # e(v) = 5 (1 - 10^(-20 v)) / ln 10, which rises, so the update solves.
    # 1/A changes by 0.5 % across one 0.1 mV step of the table of e here,
    # which leaves an error of about 6e-6 V.
    curve = GainCurve(Path("steep"), np.array([0.0, 0.1]), np.array([-40.0, 0.0]))
    new   = FiniteGain(curve, 0.5).update(0.0, 0.05, 3)
    error = 5 * (1 - 10 ** (-20 * new)) / math.log(10)
    assert 0.05 / 151 < new < 0.05 / 140
    assert new + 1.5 * error == pytest.approx(0.05, abs=1e-5)


@pytest.mark.parametrize("high", [0.0, -1e-6])
def test_curve_must_hold_zero(high):
    curve = GainCurve(Path("negative"), np.array([-1.0, high]), np.array([40.0, 40.0]))
    if high == 0.0:
        assert FiniteGain(curve, 0.5).error(-0.5) == pytest.approx(-0.005, rel=1e-12)
        return
    with pytest.raises(FinsizerError, match=r"negative: the gain curve spans -1.000000 V to -0.000001 V and does not "
                                            r"hold 0 V"):
        FiniteGain(curve, 0.5)


def test_first_steps_with_fraction_and_gain():
    # 0.95 of each step: I1 = 0.95 (-0.45) = -0.4275, then y < 0 and I1 = -0.4275 + 0.95 x 0.55 = 0.095
    result = run(dc(0.1, 3), table=read_fraction_table(CASES / "fractions_095.txt"))
    assert result.bits.tolist() == [1, 0, 0]
    assert result.first  == pytest.approx([0.0, -0.4275, 0.095], abs=1e-12)
    assert result.second == pytest.approx([0.0, 0.0, -0.4275], abs=1e-12)

    # A = 100: I1 = -0.45 / 1.015
    result = run(dc(0.1, 2), curve=read_gain_curve(CASES / "gain_flat_40db.txt"))
    assert result.first == pytest.approx([0.0, -0.45 / 1.015], abs=1e-12)


# ---------------------------------------------------------------------------
# Spectrum, by hand
# ---------------------------------------------------------------------------

def sine(amplitude, frequency_bin, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(COUNT) / COUNT + phase)


def test_spectrum_by_hand():
    # Tone 0.5 V, HD3 0.1 mV and HD5 0.3 mV, in-band spurs of 1 and 2 mV at bins 100
    # and 150, DC of 10 mV and 50 mV at bin 3000, which are left out.
    # SFDR = 20 log10(0.5 / 3e-4) at the 5th harmonic; of the 5th harmonic
    # only the lower side bin (1/6 of its power) is in band.
    vin    = sine(0.5, 41)
    output = (vin + sine(1e-4, 123, 0.4) + sine(3e-4, 205, 1.1) + sine(1e-3, 100) + sine(2e-3, 150, 0.3)
              + 0.01 + sine(0.05, 3000))
    found  = measure(output, vin, 64e6)
    rest   = (1e-3 ** 2 + 2e-3 ** 2 + 1e-4 ** 2 + 3e-4 ** 2 / 6) / 2
    assert found["tone_v"]  == pytest.approx(0.5, rel=1e-9)
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(0.5 / 3e-4), abs=1e-6)
    assert found["worst"]   == 5
    assert found["harmonics"][3] == pytest.approx(20 * math.log10(0.5 / 1e-4), abs=1e-6)
    assert found["sndr_db"] == pytest.approx(10 * math.log10(0.125 / rest), abs=1e-6)


def test_output_tone_off_the_input_fails():
    vin = sine(0.5, 41)
    with pytest.raises(FinsizerError, match=r"output tone is 0.25 V, -6.021 dB from the input tone of 0.5 V"):
        measure(vin / 2, vin, 64e6)


@pytest.mark.parametrize("offset_db, fails", [(-0.99, False), (-1.01, True), (0.99, False), (1.01, True)])
def test_output_tone_just_inside_and_just_past_the_window(offset_db, fails):
    vin = sine(0.5, 41)
    output = vin * 10 ** (offset_db / 20)
    if fails:
        with pytest.raises(FinsizerError, match=re.escape(f"{offset_db:+.3f} dB from the input tone")):
            measure(output, vin, 64e6)
    else:
        measure(output, vin, 64e6)


def test_short_count_fails():
    with pytest.raises(FinsizerError, match="count = 4096 puts the tone"):
        loop(count=4096)


# ---------------------------------------------------------------------------
# Loop figures against hand calculations
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ideal():
    return loop()


def test_ideal_loop(ideal):
    assert ideal.tone_v == pytest.approx(0.5, abs=1e-3)
    assert 88.0 < ideal.sndr_db < 92.0
    assert ideal.sfdr_db > 95.0


# The signal transfer is unity in the band, so y = x - c x^3 on a tone of
# peak A gives HD3 of c A^3 / 4 on a tone of A, an SFDR of 20 log10(4/(c A^2)).
# The pair 0.004 and 0.0065 falls on either side of the 70 dB of loop_sfdr.
@pytest.mark.parametrize("c", [0.01, 0.0125, 0.004, 0.0065])
def test_cubic_on_the_input(c):
    vin   = tone(loop_options())
    found = loop(vin=vin - c * vin ** 3)
    assert found.worst == 3
    assert found.sfdr_db == pytest.approx(20 * math.log10(4 / (c * 0.5 ** 2)), abs=0.5)


def test_cubic_moves_the_sfdr():
    vin    = tone(loop_options())
    sfdr   = {c: loop(vin=vin - c * vin ** 3).sfdr_db for c in (0.01, 0.0125, 0.004, 0.0065)}
    assert sfdr[0.01] - sfdr[0.0125] > 1.5
    assert sfdr[0.004] > 70.0 > sfdr[0.0065]


@pytest.mark.parametrize("levels, worst, other", [({2: 70.0, 3: 76.0}, 2, 3), ({2: 76.0, 3: 70.0}, 3, 2)])
def test_sfdr_takes_the_larger_harmonic(levels, worst, other):
    vin = tone(loop_options())
    for order, below_db in levels.items():
        vin = vin + sine(0.5 * 10 ** (-below_db / 20), order * 41, 0.2 * order)
    found = loop(vin=vin)
    assert found.worst == worst
    assert found.sfdr_db == pytest.approx(70.0, abs=0.5)
    assert found.harmonics[other] == pytest.approx(76.0, abs=1.0)


def test_settled_fraction_of_095_costs_little(ideal):
    found = loop(table=read_fraction_table(CASES / "fractions_095.txt"))
    assert ideal.sndr_db - found.sndr_db < 0.5


def test_flat_40_db_costs_little(ideal):
    found = loop(curve=read_gain_curve(CASES / "gain_flat_40db.txt"))
    assert ideal.sndr_db - found.sndr_db < 0.5


def test_fraction_of_one_is_the_ideal_loop(ideal):
    found = loop(table=read_fraction_table(CASES / "fractions_one.txt"))
    assert found.sndr_db == pytest.approx(ideal.sndr_db, abs=0.01)
    assert found.peak_first == pytest.approx(ideal.peak_first, abs=1e-9)


def test_start_dependent_fraction_changes_the_sfdr():
    step_only = loop(table=read_fraction_table(CASES / "fractions_step.txt"))
    by_start  = loop(table=read_fraction_table(CASES / "fractions_start.txt"))
    assert abs(step_only.sfdr_db - by_start.sfdr_db) > 1.0


@pytest.mark.xfail(strict=True, reason="with e(v) the integral of 1/A, the falling curve gives SNDR 90.3 dB and HD3 "
                   "100.2 dB, against 90.2 dB and 100.7 dB of the ideal loop")
def test_falling_gain_costs_more_than_flat(ideal):
    found = loop(curve=read_gain_curve(CASES / "gain_falling.txt"))
    assert ideal.sndr_db - found.sndr_db > 5.0
    assert ideal.harmonics[3] - found.harmonics[3] > 5.0


# The figures of "finsizer architecture", section 3.5.
@pytest.mark.xfail(strict=True, reason="with e(v) the integral of 1/A, the falling curve gives SNDR 90.3 dB and "
                   "HD3 100.2 dB, against the 75 dB and 81 dB of the architecture, section 3.5 (ideal loop 90.2 dB "
                   "and 100.7 dB)")
def test_falling_gain_meets_the_plan():
    found = loop(curve=read_gain_curve(CASES / "gain_falling.txt"))
    assert found.sndr_db == pytest.approx(75.0, abs=3.0)
    assert found.harmonics[3] == pytest.approx(81.0, abs=3.0)


# ---------------------------------------------------------------------------
# Range of the gain curve
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def swing():
    """Lowest and highest first-integrator output with a flat 40 dB gain."""
    wide  = GainCurve(Path("wide"), np.array([-2.0, 2.0]), np.array([40.0, 40.0]))
    first = loop(curve=wide).result.first
    return float(first.min()), float(first.max())


def flat(low, high):
    return GainCurve(Path("narrow"), np.array([low, high]), np.array([40.0, 40.0]))


def test_curve_just_wide_enough_passes(swing):
    low, high = swing
    found = loop(curve=flat(low - 1e-3, high + 1e-3))
    assert found.result.first.min() == pytest.approx(low, abs=1e-12)
    assert found.result.first.max() == pytest.approx(high, abs=1e-12)


@pytest.mark.parametrize("low_cut, high_cut, words", [(1e-3, 1e-3, "reaches -"), (-1e-3, -1e-3, r"reaches \+")])
def test_state_beyond_the_curve_fails(swing, low_cut, high_cut, words):
    low, high = swing
    with pytest.raises(FinsizerError, match=f"narrow: the first integrator {words}.*where it would clip"):
        loop(curve=flat(low + low_cut, high + high_cut))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def figure_lines(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# Peaks of the review's own model, "Design review of the first-integrator
# plan", section 3, finding T5.
def test_command_prints_the_peak_at_each_phase(capsys):
    status = modulator.main(["--fractions", str(CASES / "fractions_one.txt"), "--gain", str(CASES / "gain_flat_100db.txt"),
                             "--phase", "0", "--phase", "60", "--phase", "120"])
    found = figure_lines(capsys.readouterr().out)
    assert status == 0
    assert found["loop_peak_v"]          == pytest.approx(0.923, abs=1e-3)
    assert found["loop_peak_v_phase60"]  == pytest.approx(0.867, abs=1e-3)
    assert found["loop_peak_v_phase120"] == pytest.approx(0.903, abs=1e-3)
    assert 88.0 < found["loop_sndr_db"] < 92.0
    assert found["loop_sfdr_db"] == min(found[f"loop_hd{order}_db"] for order in (2, 3, 4, 5))


def test_command_figures_at_another_phase(capsys):
    status = modulator.main(["--fractions", str(CASES / "fractions_one.txt"), "--gain", str(CASES / "gain_flat_100db.txt"),
                             "--figures-phase", "60", "--phase", "0"])
    found = figure_lines(capsys.readouterr().out)
    assert status == 0
    assert found["loop_peak_v"]         == pytest.approx(0.867, abs=1e-3)
    assert found["loop_peak_v_phase0"]  == pytest.approx(0.923, abs=1e-3)


def command(*arguments):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "finsizer.modulator", *arguments], capture_output=True, text=True,
                          cwd=ROOT, env=environment, stdin=subprocess.DEVNULL)


def test_command_runs_as_a_module():
    done = command("--fractions", str(CASES / "fractions_095.txt"), "--gain", str(CASES / "gain_flat_40db.txt"))
    assert done.returncode == 0, done.stderr
    assert set(figure_lines(done.stdout)) >= {"loop_sfdr_db", "loop_sndr_db", "loop_peak_v"}


@pytest.mark.parametrize("fractions, gain, words", [
    ("fractions_absent.txt", "gain_flat_40db.txt", "fractions_absent.txt: cannot be read"),
    ("fractions_nan.txt",    "gain_flat_40db.txt", "fractions_nan.txt: line 25"),
    ("fractions_one.txt",    "gain_garbled.txt",   "gain_garbled.txt: line 9"),
    ("fractions_one.txt",    "gain_narrow.txt",    "gain_narrow.txt: the first integrator reaches"),
])
def test_command_fails(capsys, fractions, gain, words):
    status = modulator.main(["--fractions", str(CASES / fractions), "--gain", str(CASES / gain)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert words in captured.err


def test_command_without_a_curve_fails():
    done = command("--fractions", str(CASES / "fractions_one.txt"))
    assert done.returncode != 0
    assert "--gain" in done.stderr

