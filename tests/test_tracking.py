# ---------------------------------------------------------------------------
# test_tracking.py   Tracking model of the sampling branch
# ---------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from finsizer import tracking
from finsizer.errors import FinsizerError

VOLTS = tuple(round(0.2 + 0.005 * k, 6) for k in range(221))
TONE  = tracking.Tone()


def branch(ohms, series=0.0, track=6.6e-9, volts=VOLTS):
    return tracking.Branch(volts=tuple(volts), ohms=tuple(ohms), series=series, cs=2e-12, track=track)


# ---------------------------------------------------------------------------
# Model against hand calculations
# ---------------------------------------------------------------------------

def test_constant_resistance_gives_no_distortion():
    lower, figures = tracking.predicted_sfdr(branch([300.0] * len(VOLTS), series=60.0), TONE)
    assert lower > 140.0
    assert set(figures) == {0, 1}


def test_square_law_resistance_gives_the_hand_worked_third_harmonic():
    # R = R0 + R2 (v - 0.75)^2 lags each side by R C dv/dt. With v = 0.75 +- A sin(wt),
    # sin^2 cos = (cos - cos 3wt) / 4, so the differential third harmonic
    # against the tone is R2 A^2 C w / 4: 1000 x 0.0625 x 2 pF x 6.2832e6 / 4
    # = 1.9635e-4, an SFDR of 74.14 dB. The even terms cancel between the sides.
    ohms = [100.0 + 1000.0 * (v - 0.75) ** 2 for v in VOLTS]
    lower, figures = tracking.predicted_sfdr(branch(ohms), TONE)
    assert lower == pytest.approx(20 * math.log10(4 / (1000.0 * 0.0625 * 2e-12 * 2 * math.pi * 1e6)), abs=0.2)
    assert figures[1][1] == figures[0][1] == 3


def test_charges_hold_the_dac_constant_apart_from_the_tone():
    # Settled samples move Cs (vin - vref) on each side; with d = 1 the
    # differential constant is -Cs (refp - refn) = -2 pC.
    found = tracking.charges(branch([50.0] * len(VOLTS)), TONE, 1)
    assert np.mean(found) == pytest.approx(-2e-12, rel=1e-6)
    assert (found.max() - found.min()) / 2 == pytest.approx(2e-12 * 0.5, rel=1e-3)


OPENING = tracking.Opening(conductance=0.02, vth=0.6, channel=80e-15, vdd=1.5, vcmi=0.45, fall=0.15e-9)


def opened(ohm):
    return tracking.Branch(volts=VOLTS, ohms=tuple([ohm] * len(VOLTS)), series=1 / (0.02 * 0.45), cs=2e-12,
                           track=6.6e-9, opening=OPENING)


def shift(ohm, side="p"):
    """Voltage that F1's opening adds to each sample of one side."""
    closed = branch([ohm] * len(VOLTS), series=1 / (0.02 * 0.45))
    return tracking.sampled(opened(ohm), TONE, 1)[side] - tracking.sampled(closed, TONE, 1)[side]


def test_opening_of_f1_shifts_every_sample_alike_through_a_constant_gate():
    # The NMOS channel's electrons lower the top plate, so Cs holds more on
    # both sides alike (the tone moves on by 1 % of it during the fall); the
    # differential charge keeps no distortion.
    for side in ("p", "n"):
        found = shift(100.0, side)
        assert np.all(found > 1e-3)
        assert np.std(found) < 0.02 * np.mean(found)
    assert tracking.predicted_sfdr(opened(100.0), TONE)[0] > 140.0


def test_a_gate_of_higher_resistance_keeps_less_of_the_channel_charge():
    # At most half of the channel charge, 0.5 x 80 fF x 0.45 V = 18 fC, reaches Cs
    kept = [2e-12 * np.mean(shift(ohm)) for ohm in (10.0, 100.0, 1000.0)]
    assert kept[0] > kept[1] > kept[2] > 0
    assert kept[0] < 0.5 * 80e-15 * 0.45


def test_f1_off_at_vcmi_fails():
    with pytest.raises(FinsizerError, match="F1 is off"):
        tracking.sampled(tracking.Branch(volts=VOLTS, ohms=tuple([100.0] * len(VOLTS)), series=100.0, cs=2e-12,
                                         track=6.6e-9, opening=tracking.Opening(0.02, 1.1, 80e-15, 1.5, 0.45, 1e-10)),
                         TONE, 1)


# ---------------------------------------------------------------------------
# SFDR of a sequence
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("second, third", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_the_larger_of_two_spurs_sets_the_sfdr(second, third):
    n = np.arange(64)
    sequence = (np.sin(2 * np.pi * n / 64) + second * np.sin(4 * np.pi * n / 64)
                + third * np.sin(6 * np.pi * n / 64))
    figure, spur = tracking.sfdr_db(sequence)
    assert figure == pytest.approx(60.0, abs=1e-6)
    assert spur == (2 if second > third else 3)


@pytest.mark.parametrize("sequence", [np.ones(63), np.append(np.ones(63), np.nan), np.zeros(64)])
def test_short_nan_or_toneless_sequences_fail(sequence):
    with pytest.raises(FinsizerError):
        tracking.sfdr_db(sequence)


# ---------------------------------------------------------------------------
# Garbled settings
# ---------------------------------------------------------------------------

def test_falling_levels_fail():
    with pytest.raises(FinsizerError, match="rising"):
        tracking.sampled(branch([100.0] * 3, volts=(0.25, 1.25, 0.75)), TONE, 1)


def test_open_gate_fails():
    ohms = [100.0] * len(VOLTS)
    ohms[40] = math.inf
    with pytest.raises(FinsizerError, match="open gate"):
        tracking.sampled(branch(ohms), TONE, 1)


def test_curve_short_of_the_references_fails():
    volts = tuple(round(0.3 + 0.05 * k, 6) for k in range(20))
    with pytest.raises(FinsizerError, match="swings from 0.25 V"):
        tracking.sampled(branch([100.0] * 20, volts=volts), TONE, 1)


def test_unknown_bit_fails():
    with pytest.raises(FinsizerError, match="d = 2"):
        tracking.sampled(branch([100.0] * len(VOLTS)), TONE, 2)


def test_incoherent_tone_fails():
    with pytest.raises(FinsizerError, match="one cycle"):
        tracking.sampled(branch([100.0] * len(VOLTS)), tracking.Tone(frequency=1.1e6), 1)


# ---------------------------------------------------------------------------
# The built sizing
# ---------------------------------------------------------------------------

def test_built_sizing_meets_its_sfdr_target(built_sizing):
    # the CMFB's predicted start-up error is a miss of its own (signoff/pending, finsizer:cell:sc_cmfb:startup)
    data = json.loads(built_sizing.read_text())
    assert [miss for miss in data["misses"] if not miss.startswith("sc_cmfb:")] == []
    branch_entry = data["cells"]["sampling_branch"]
    target = branch_entry["target"]
    assert target["met"]
    assert branch_entry["predicted"][target["corner"]]["sfdr_db"] >= target["sfdr_db"]
    gate = data["cells"]["tgate_in"]
    assert gate["values"]["w_n"] >= gate["sized_for"]["ron"]["w_n"]
