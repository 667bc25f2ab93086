# ---------------------------------------------------------------------------
# modulator.py   Behavioural model of the second-order modulator
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from finsizer.errors import FinsizerError

DAC_DELAYS = (0, 1)


# ---------------------------------------------------------------------------
# Options and results
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Options:
    refp:      float = 1.25
    refn:      float = 0.25
    ratio:     float = 0.5        # Cs/Ci
    dac_delay: int   = 0          # 0 uses d[n], 1 uses d[n-1]
    amplitude: float = 0.5        # differential peak of the tone
    frequency: float = 1e6
    offset:    float = 0.0        # differential DC added to the tone
    clock:     float = 64e6
    count:     int   = 65536


@dataclass(frozen=True)
class Result:
    vin:    np.ndarray
    bits:   np.ndarray
    first:  np.ndarray
    second: np.ndarray
    level:  float                 # differential DAC level, refp - refn

    @property
    def peak_first(self):
        return float(np.max(np.abs(self.first)))

    @property
    def peak_second(self):
        return float(np.max(np.abs(self.second)))


def check(options):
    """Refuse options that the model cannot run."""
    for name in ("refp", "refn", "ratio", "amplitude", "frequency", "offset", "clock"):
        value = getattr(options, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FinsizerError(f"modulator option {name} = {value!r} is not a finite number")

    count = options.count
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise FinsizerError(f"modulator option count = {count!r} must be a whole number of at least 1")

    delay = options.dac_delay
    if isinstance(delay, bool) or delay not in DAC_DELAYS:
        raise FinsizerError(f"modulator option dac_delay = {delay!r} is unknown (0 for d[n], 1 for d[n-1])")

    if options.refp <= options.refn:
        raise FinsizerError(f"modulator references refp = {options.refp} V and refn = {options.refn} V: refp must be above refn")
    if options.ratio <= 0:
        raise FinsizerError(f"modulator option ratio = {options.ratio} must be above 0")
    if options.clock <= 0:
        raise FinsizerError(f"modulator option clock = {options.clock} Hz must be above 0")
    if options.frequency < 0:
        raise FinsizerError(f"modulator option frequency = {options.frequency} Hz must not be negative")


# ---------------------------------------------------------------------------
# Input and loop
# ---------------------------------------------------------------------------

def tone(options):
    """Differential input of every clock, tone plus offset."""
    check(options)
    n = np.arange(options.count)
    return options.offset + options.amplitude * np.sin(2 * np.pi * options.frequency / options.clock * n)


# Both integrators delay by one clock, I1[n+1] = I1[n] + (Cs/Ci)(vin[n] - dac[n])
# and I2[n+1] = I2[n] + I1[n], and the quantizer compares vin + 2 I1 + I2
# with zero. With Cs/Ci = 1 this is the loop with STF = 1 and
# NTF = (1 - z^-1)^2, and with 0.5 the NTF poles move to 0.5 +- 0.5j.
# With dac_delay = 1 the first DAC level is taken from a bit of 0.

def run(options, vin=None):
    """Bits and integrator outputs, each integrator output as the quantizer sees it."""
    check(options)
    if vin is None:
        vin = tone(options)
    vin = np.asarray(vin, dtype=float)
    if vin.shape != (options.count,) or not np.all(np.isfinite(vin)):
        raise FinsizerError(f"modulator input must hold {options.count} finite samples, got shape {vin.shape}")

    level  = options.refp - options.refn
    ratio  = options.ratio
    bits   = np.zeros(options.count, dtype=np.int8)
    first  = np.zeros(options.count)
    second = np.zeros(options.count)

    integrator_1 = 0.0
    integrator_2 = 0.0
    previous     = 0
    for n in range(options.count):
        first[n]  = integrator_1
        second[n] = integrator_2

        bit = 1 if vin[n] + 2 * integrator_1 + integrator_2 >= 0 else 0
        bits[n] = bit

        # DAC bit
        dac_bit  = bit if options.dac_delay == 0 else previous
        dac      = level if dac_bit else -level
        previous = bit

        integrator_2 += integrator_1
        integrator_1 += ratio * (vin[n] - dac)

    return Result(vin=vin, bits=bits, first=first, second=second, level=level)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def bit_average(result, skip=0):
    """Mean of the DAC level, +-1 per bit, from clock skip on."""
    if not 0 <= skip < len(result.bits):
        raise FinsizerError(f"modulator skip = {skip} is outside 0 to {len(result.bits) - 1}")
    return float(np.mean(2.0 * result.bits[skip:] - 1.0))
