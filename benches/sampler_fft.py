#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sampler_fft.py   SFDR of the sampled charge of sampler_sfdr
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SAMPLES    = 64
TONE_BIN   = 1
SPUR_BINS  = range(2, SAMPLES // 2 + 1)
WINDOW_DB  = 1.0
BITS       = (1, 0)
KEYS       = ("cs_pf", "amplitude_v", "lead_in")


class FftError(Exception):
    """A run whose charges cannot give a valid SFDR."""


@dataclass
class Charges:
    path:        Path
    cs_pf:       float
    amplitude_v: float
    lead_in:     int
    periods:     dict = field(default_factory=dict)


@dataclass
class Spectrum:
    sfdr_db:        float
    fundamental_pc: float
    spur_pc:        float
    spur_bin:       int


# ---------------------------------------------------------------------------
# Charges file
# ---------------------------------------------------------------------------

def format_charges(cs_pf, amplitude_v, lead_in, periods):
    """The text of a charges file; periods is {bit: {period: (charge_p, charge_n)}} in pC."""
    lines = ["# charges of sampler_sfdr in pC: bit, period, charge onto sump, charge onto sumn",
             f"cs_pf        {float(cs_pf)!r}",
             f"amplitude_v  {float(amplitude_v)!r}",
             f"lead_in      {int(lead_in)}"]
    for bit in sorted(periods, reverse=True):
        for period in sorted(periods[bit]):
            charge_p, charge_n = periods[bit][period]
            lines.append(f"{bit} {period} {float(charge_p)!r} {float(charge_n)!r}")
    return "\n".join(lines) + "\n"


def parse_charges(text, path):
    """Charges from the text of a charges file; a line that does not parse fails with its number."""
    path = Path(path)
    keys, periods = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) == 2 and words[0] in KEYS:
                if words[0] in keys:
                    raise ValueError(f"{words[0]} is given twice")
                keys[words[0]] = int(words[1]) if words[0] == "lead_in" else float(words[1])
            elif len(words) == 4:
                bit, period = int(words[0]), int(words[1])
                if bit not in BITS or period < 0:
                    raise ValueError(f"bit {bit} or period {period} is out of range")
                if period in periods.setdefault(bit, {}):
                    raise ValueError(f"period {period} of d = {bit} is given twice")
                periods[bit][period] = (float(words[2]), float(words[3]))
            else:
                raise ValueError("it is neither a key and its value nor bit, period and two charges")
        except ValueError as error:
            raise FftError(f"{path}: line {number} {line.strip()!r} does not parse ({error})") from None

    missing = [key for key in KEYS if key not in keys]
    if missing:
        raise FftError(f"{path}: no {', '.join(missing)} given")
    for key in ("cs_pf", "amplitude_v"):
        if not math.isfinite(keys[key]) or keys[key] <= 0:
            raise FftError(f"{path}: {key} = {keys[key]} is not a positive number")
    if keys["lead_in"] < 0:
        raise FftError(f"{path}: lead_in = {keys['lead_in']} is negative")
    return Charges(path, keys["cs_pf"], keys["amplitude_v"], keys["lead_in"], periods)


def read_charges(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FftError(f"{path}: cannot be read ({error.strerror})") from None
    return parse_charges(text, path)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def sequence(charges, bit):
    """The differential charge (p minus n) of the samples that follow the lead-in."""
    periods = charges.periods.get(bit, {})
    expected = list(range(charges.lead_in, charges.lead_in + SAMPLES))
    found = sorted(period for period in periods if period >= charges.lead_in)
    if found != expected:
        gaps = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        detail = f", periods {gaps[:3]} missing" if gaps else ""
        detail += f", periods {extra[:3]} extra" if extra else ""
        raise FftError(f"{charges.path}: d = {bit} has {len(found)} samples after a lead-in of "
                       f"{charges.lead_in} periods, not {SAMPLES}{detail}")
    for period in expected:
        if not all(math.isfinite(charge) for charge in periods[period]):
            raise FftError(f"{charges.path}: d = {bit}, period {period} has charges {periods[period]}, not numbers")
    return np.array([periods[period][0] - periods[period][1] for period in expected])


def spectrum(samples):
    """SFDR of a coherent tone in bin 1 against the largest bin from 2 to 32."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (SAMPLES,) or not np.all(np.isfinite(samples)):
        raise FftError(f"the spectrum needs {SAMPLES} finite samples, not {samples.shape}")

    # peak amplitude of each bin; the bin at half the sample rate is not folded
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / SAMPLES
    amplitude[SAMPLES // 2] /= 2.0

    spurs = amplitude[list(SPUR_BINS)]
    worst = int(np.argmax(spurs))
    fundamental, spur = float(amplitude[TONE_BIN]), float(spurs[worst])
    sfdr_db = 20.0 * math.log10(fundamental / spur) if spur > 0 else math.inf
    return Spectrum(sfdr_db, fundamental, spur, SPUR_BINS[worst])


def analyse(charges):
    """{bit: Spectrum}, each fundamental checked against Cs times the tone's amplitude."""
    expected = charges.cs_pf * charges.amplitude_v
    found = {}
    for bit in BITS:
        result = spectrum(sequence(charges, bit))
        offset_db = 20.0 * math.log10(result.fundamental_pc / expected) if result.fundamental_pc > 0 else -math.inf
        if abs(offset_db) > WINDOW_DB:
            raise FftError(f"{charges.path}: the fundamental of d = {bit} is {result.fundamental_pc:.6g} pC, "
                           f"{offset_db:+.3f} dB from Cs x {charges.amplitude_v:g} V = {expected:.6g} pC "
                           f"(window {WINDOW_DB:g} dB)")
        found[bit] = result
    return found


def figures(charges, found):
    lines = [f"cs_pf = {charges.cs_pf:.6f}"]
    for bit in BITS:
        lines += [f"fundamental_d{bit}_pc = {found[bit].fundamental_pc:.6f}",
                  f"spur_bin_d{bit} = {found[bit].spur_bin}",
                  f"sfdr_d{bit}_db = {found[bit].sfdr_db:.3f}"]
    lines.append(f"sfdr_db = {min(found[bit].sfdr_db for bit in BITS):.3f}")
    return lines


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        print("usage: sampler_fft.py CHARGES", file=sys.stderr)
        return 2
    try:
        charges = read_charges(arguments[0])
        lines = figures(charges, analyse(charges))
    except FftError as error:
        print(f"sampler_fft: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
