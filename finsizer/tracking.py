# ---------------------------------------------------------------------------
# tracking.py   First-order tracking model of the sampling branch
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from finsizer.errors import FinsizerError

HARMONIC_BINS = range(2, 33)      # every bin of a 64-point spectrum but DC and the tone
STEP_LIMIT    = 0.5               # integration step against the shortest R Cs of the tracking phase


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Tone:
    frequency: float = 1e6        # Hz
    amplitude: float = 0.25       # V peak on each side
    common:    float = 0.75       # V
    samples:   int   = 64
    clock:     float = 64e6       # Hz


@dataclass(frozen=True)
class Opening:
    """The NMOS of F1 while its gate falls from VDD, the PMOS being off at VCMI."""
    conductance: float            # mu Cox W/L in S/V
    vth:         float            # V, at V_SB = VCMI
    channel:     float            # gate capacitance in F, its charge C (V_GS - V_TH)
    vdd:         float
    vcmi:        float
    fall:        float            # s, VDD to 0


@dataclass(frozen=True)
class Branch:
    volts:     tuple              # levels of the on-resistance curve, rising
    ohms:      tuple              # equation 10 at those levels
    series:    float              # top-plate switch F1 in ohm, constant at VCMI
    cs:        float              # F
    track:     float              # tracking time in s
    refp:      float = 1.25
    refn:      float = 0.25
    opening:   Opening = None     # F1's fall and channel charge, left out when None


def check(branch, tone):
    volts = np.asarray(branch.volts, dtype=float)
    ohms = np.asarray(branch.ohms, dtype=float)
    if volts.ndim != 1 or len(volts) < 2 or volts.shape != ohms.shape or np.any(np.diff(volts) <= 0):
        raise FinsizerError("tracking model: the on-resistance curve needs two or more rising levels, one value each")
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise FinsizerError("tracking model: the on-resistance curve holds an open gate or a value that is not "
                            "a positive number")
    for name in ("series", "cs", "track"):
        value = getattr(branch, name)
        if not math.isfinite(value) or value < 0 or (name != "series" and value == 0):
            raise FinsizerError(f"tracking model: {name} = {value!r} is not a positive number")
    opening = branch.opening
    if opening is not None:
        for name in ("conductance", "vth", "channel", "vdd", "vcmi", "fall"):
            value = getattr(opening, name)
            if not math.isfinite(value) or value <= 0:
                raise FinsizerError(f"tracking model: F1 {name} = {value!r} is not a positive number")
        if opening.vdd - opening.vcmi <= opening.vth:
            raise FinsizerError(f"tracking model: F1 is off at VCMI = {opening.vcmi} V with V_TH = {opening.vth} V")
    low = min(tone.common - tone.amplitude, branch.refn)
    high = max(tone.common + tone.amplitude, branch.refp)
    if low < volts[0] - 1e-9 or high > volts[-1] + 1e-9:
        raise FinsizerError(f"tracking model: the curve covers {volts[0]} V to {volts[-1]} V, the branch swings "
                            f"from {low} V to {high} V")
    for name in ("frequency", "amplitude", "common", "clock"):
        value = getattr(tone, name)
        if not math.isfinite(value) or value <= 0:
            raise FinsizerError(f"tracking model: tone {name} = {value!r} is not a positive number")
    if tone.samples < 8 or abs(tone.clock / tone.frequency - tone.samples) > 1e-6:
        raise FinsizerError(f"tracking model: a tone of {tone.frequency:g} Hz at {tone.clock:g} Hz is not one cycle "
                            f"in {tone.samples} samples")


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Each tracking phase starts with the bottom plate at the reference of the
# F2 before it and ends when F1 starts to open. The gate's resistance is read
# at the middle of its two terminals, the input and the bottom plate, and F1
# adds its constant resistance. v is the voltage across Cs plus VCMI, so a
# sample moves Cs (v - vref) in the F2 that follows.
#
# While F1's gate falls, its conductance g falls with the overdrive u and
# half of its channel charge, C u, enters the top plate. With the current i
# through the gate and Cs, the top plate sits (i + i_inj)/g above VCMI, so
# i = (g (vin - v) - i_inj) / (g R + 1). The charge that stays on Cs depends
# on R(v), which makes the split signal-dependent.

def rk4(slope, t, v, h, steps):
    for _ in range(steps):
        k1 = slope(t, v)
        k2 = slope(t + h / 2, v + h / 2 * k1)
        k3 = slope(t + h / 2, v + h / 2 * k2)
        k4 = slope(t + h, v + h * k3)
        v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t = t + h
    return v


def sampled(branch, tone, d, steps=1000):
    """Voltages across Cs plus VCMI once F1 is open, {side: array}, for d held at 0 or 1."""
    check(branch, tone)
    if d not in (0, 1):
        raise FinsizerError(f"tracking model: d = {d!r} is not 0 or 1")

    volts = np.asarray(branch.volts, dtype=float)
    ohms = np.asarray(branch.ohms, dtype=float)

    # RK4 loses the charge long before it turns unstable, so the step is held
    # to half the shortest time constant that the gate reaches
    shortest = (float(np.min(ohms)) + branch.series) * branch.cs
    if branch.track / steps > STEP_LIMIT * shortest:
        raise FinsizerError(f"tracking model: {steps} steps of {branch.track / steps:.3g} s over the tracking phase, "
                            f"above {STEP_LIMIT:g} of the shortest R Cs ({shortest:.3g} s)")
    period = 1.0 / tone.clock
    instants = np.arange(tone.samples) * period
    omega = 2 * math.pi * tone.frequency
    start = {"p": branch.refp if d else branch.refn, "n": branch.refn if d else branch.refp}
    sign = {"p": 1.0, "n": -1.0}
    opening = branch.opening

    found = {}
    for side in ("p", "n"):
        def source(t):
            return tone.common + sign[side] * tone.amplitude * np.sin(omega * t)

        def gate(t, v):
            vin = source(t)
            return vin, np.interp(0.5 * (vin + v), volts, ohms)

        def tracking(t, v):
            vin, resistance = gate(t, v)
            return (vin - v) / ((resistance + branch.series) * branch.cs)

        def falling(t, v):
            vin, resistance = gate(t, v)
            overdrive = opening.vdd * (1 - (t - instants) / opening.fall) - opening.vcmi - opening.vth
            g = opening.conductance * overdrive
            injected = -0.5 * opening.channel * opening.vdd / opening.fall
            return (g * (vin - v) - injected) / ((g * resistance + 1) * branch.cs)

        v = rk4(tracking, instants - branch.track, np.full(tone.samples, start[side]), branch.track / steps, steps)
        if opening is not None:
            cut = opening.fall * (opening.vdd - opening.vcmi - opening.vth) / opening.vdd
            v = rk4(falling, instants, v, cut / steps, steps)
        found[side] = v
    return found


def charges(branch, tone, d, steps=1000):
    """Differential charge moved onto the virtual ground by each sample, in C."""
    voltages = sampled(branch, tone, d, steps)
    ref_p = branch.refp if d else branch.refn
    ref_n = branch.refn if d else branch.refp
    return branch.cs * ((voltages["p"] - ref_p) - (voltages["n"] - ref_n))


def sfdr_db(sequence):
    """Tone in bin 1 against the largest of bins 2 to 32 of a 64-point sequence; returns (dB, bin)."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.shape != (64,) or not np.all(np.isfinite(sequence)):
        raise FinsizerError(f"tracking model: {sequence.size} samples with NaN or missing values, 64 finite ones needed")
    spectrum = np.abs(np.fft.rfft(sequence))
    spur = max(HARMONIC_BINS, key=lambda k: spectrum[k])
    if spectrum[1] == 0:
        raise FinsizerError("tracking model: the sequence carries no tone")
    return 20 * math.log10(spectrum[1] / max(spectrum[spur], 1e-30 * spectrum[1])), spur


def predicted_sfdr(branch, tone, steps=1000):
    """The lower SFDR of d = 1 and d = 0, with both figures: (lower, {d: (dB, bin)})."""
    figures = {d: sfdr_db(charges(branch, tone, d, steps)) for d in (1, 0)}
    return min(figure[0] for figure in figures.values()), figures
