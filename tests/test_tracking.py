# ---------------------------------------------------------------------------
# test_tracking.py   Tracking model of the sampling branch
# ---------------------------------------------------------------------------

import json
import math
import re

import numpy as np
import pytest

from finsizer import tracking
from finsizer.errors import FinsizerError
from finsizer.sizing import sampling_branch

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


@pytest.mark.parametrize("count, fails", [(63, True), (64, False), (65, True)])
def test_sequence_just_short_of_and_just_past_64_samples(count, fails):
    sequence = np.sin(2 * np.pi * np.arange(count) / 64) + 1e-3 * np.sin(4 * np.pi * np.arange(count) / 64)
    if fails:
        with pytest.raises(FinsizerError, match=f"{count} samples with NaN or missing values, 64 finite ones needed"):
            tracking.sfdr_db(sequence)
    else:
        assert tracking.sfdr_db(sequence) == (pytest.approx(60.0, abs=1e-6), 2)


# ---------------------------------------------------------------------------
# The lower of d = 1 and d = 0
# ---------------------------------------------------------------------------

def with_spur(bin_, below_db):
    n = np.arange(64)
    return np.sin(2 * np.pi * n / 64) + 10 ** (-below_db / 20) * np.sin(2 * np.pi * bin_ * n / 64)


# (d = 1, d = 0) as (dB, spur bin): the lower figure under d = 1, then under d = 0
PICKS = [({1: (60.0, 2), 0: (70.0, 3)}, 1), ({1: (70.0, 3), 0: (60.0, 2)}, 0)]


def fake_charges(figures):
    def charges(branch, tone, d, steps=1000):
        return with_spur(figures[d][1], figures[d][0])
    return charges


@pytest.mark.parametrize("figures, lower_d", PICKS)
def test_predicted_sfdr_takes_the_lower_bit(monkeypatch, figures, lower_d):
    monkeypatch.setattr(tracking, "charges", fake_charges(figures))
    lower, found = tracking.predicted_sfdr(None, TONE)
    assert lower == pytest.approx(60.0, abs=1e-6)
    assert lower == found[lower_d][0]
    for d in (1, 0):
        assert found[d] == (pytest.approx(figures[d][0], abs=1e-6), figures[d][1])


DESIGN = {"tone":   {"frequency_mhz": 1.0, "amplitude_v": 0.25, "samples": 64},
          "levels": {"vcm": 0.75},
          "clock":  {"frequency_mhz": 64.0}}


@pytest.mark.parametrize("figures, lower_d", PICKS)
def test_sizing_reports_the_spur_of_the_lower_bit(monkeypatch, figures, lower_d):
    monkeypatch.setattr(tracking, "charges", fake_charges(figures))
    monkeypatch.setattr(sampling_branch, "branch_model", lambda *arguments: None)
    found = sampling_branch.predict(None, DESIGN, None, None, None, None)
    assert found == {"sfdr_db": 60.0, "sfdr_d1_db": figures[1][0], "sfdr_d0_db": figures[0][0],
                     "spur_bin": figures[lower_d][1]}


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


@pytest.mark.parametrize("changes", [{"amplitude": math.nan}, {"common": math.nan}, {"frequency": math.nan},
                                     {"frequency": 0.0}, {"amplitude": -0.25}, {"clock": math.inf}])
def test_garbled_tone_fails(changes):
    name = next(iter(changes))
    with pytest.raises(FinsizerError, match=f"tone {name} = .* is not a positive number"):
        tracking.sampled(branch([100.0] * len(VOLTS)), tracking.Tone(**changes), 1)


def test_integration_step_too_coarse_for_the_branch_fails():
    # 10 steps of 0.66 ns against R Cs = 0.2 ns
    with pytest.raises(FinsizerError, match="10 steps of 6.6e-10 s"):
        tracking.predicted_sfdr(branch([100.0] * len(VOLTS)), TONE, steps=10)


@pytest.mark.parametrize("steps, refused", [(67, False), (65, True)])
def test_integration_step_just_inside_and_just_past_its_limit(steps, refused):
    # 100 ohm and 2 pF give 0.2 ns, so the limit is 0.1 ns: 66 steps of 6.6 ns
    found = branch([100.0] * len(VOLTS))
    if refused:
        with pytest.raises(FinsizerError, match="above 0.5 of the shortest R Cs"):
            tracking.sampled(found, TONE, 1, steps=steps)
    else:
        assert set(tracking.sampled(found, TONE, 1, steps=steps)) == {"p", "n"}


# ---------------------------------------------------------------------------
# Limits of the settings
# ---------------------------------------------------------------------------

# The curve may fall 1e-9 V short of the swing at either end. The swing runs
# from the lower of the tone's trough and refn to the higher of its crest and
# refp: the references set it with the tone of 0.25 V, the tone with 0.625 V.
@pytest.mark.parametrize("amplitude, low, high, words", [
    (0.25,  0.25  + 0.9e-9, 1.25,           None),
    (0.25,  0.25  + 1.1e-9, 1.25,           "from 0.25 V to 1.25 V"),
    (0.25,  0.25,           1.25  - 0.9e-9, None),
    (0.25,  0.25,           1.25  - 1.1e-9, "from 0.25 V to 1.25 V"),
    (0.625, 0.125 + 0.9e-9, 1.375,          None),
    (0.625, 0.125 + 1.1e-9, 1.375,          "from 0.125 V to 1.375 V"),
    (0.625, 0.125,          1.375 - 0.9e-9, None),
    (0.625, 0.125,          1.375 - 1.1e-9, "from 0.125 V to 1.375 V"),
])
def test_curve_just_covering_and_just_short_of_the_swing(amplitude, low, high, words):
    setting = branch([100.0] * 3, volts=(low, 0.75, high))
    tone    = tracking.Tone(amplitude=amplitude)
    if words is None:
        found = tracking.sampled(setting, tone, 1)
        assert all(found[side].shape == (64,) and np.all(np.isfinite(found[side])) for side in ("p", "n"))
        return
    with pytest.raises(FinsizerError, match=re.escape(f"the curve covers {low} V to {high} V, the branch swings {words}")):
        tracking.sampled(setting, tone, 1)


# One tone cycle may miss the sample count by 1e-6 samples either way.
@pytest.mark.parametrize("cycle, fails", [(64 + 0.9e-6, False), (64 + 1.1e-6, True),
                                          (64 - 0.9e-6, False), (64 - 1.1e-6, True)])
def test_tone_just_inside_and_just_past_one_cycle(cycle, fails):
    tone = tracking.Tone(frequency=64e6 / cycle)
    if fails:
        with pytest.raises(FinsizerError, match="is not one cycle in 64 samples"):
            tracking.sampled(branch([100.0] * len(VOLTS)), tone, 1)
    else:
        assert tracking.sampled(branch([100.0] * len(VOLTS)), tone, 1)["p"].shape == (64,)


@pytest.mark.parametrize("samples, fails", [(8, False), (7, True)])
def test_eight_samples_run_and_seven_fail(samples, fails):
    tone = tracking.Tone(frequency=64e6 / samples, samples=samples)
    if fails:
        with pytest.raises(FinsizerError, match=f"is not one cycle in {samples} samples"):
            tracking.sampled(branch([100.0] * len(VOLTS)), tone, 1)
    else:
        assert tracking.sampled(branch([100.0] * len(VOLTS)), tone, 1)["n"].shape == (samples,)


def test_predicted_sfdr_of_fewer_than_64_samples_fails():
    # the check admits 32 samples, the 64-point spectrum refuses them
    tone = tracking.Tone(frequency=2e6, samples=32)
    with pytest.raises(FinsizerError, match="32 samples with NaN or missing values, 64 finite ones needed"):
        tracking.predicted_sfdr(branch([100.0] * len(VOLTS)), tone)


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
