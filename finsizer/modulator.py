# ---------------------------------------------------------------------------
# modulator.py   Behavioural model of the second-order modulator
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from finsizer.errors import FinsizerError

DAC_DELAYS   = (0, 1)

TONE_BIN     = 41
LOOP_COUNT   = 65536
BAND         = 200e3              # Hz, OSR 160 at 64 MHz
HARMONICS    = (2, 3, 4, 5)
DC_BINS      = 2                  # DC and its upper Hann side bin
TONE_WINDOW  = 1.0                # dB, output tone against input tone
STEP_MARGIN  = 1e-9               # V, rounding allowed past the largest step
GRID_STEP    = 1e-4               # V, widest step of the table of e(v)
LN10_20      = math.log(10.0) / 20.0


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
    phase:     float = 0.0        # starting phase of the tone, degrees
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
    for name in ("refp", "refn", "ratio", "amplitude", "frequency", "phase", "offset", "clock"):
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
# Measured curves of the OTA
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class FractionTable:
    path:      Path
    starts:    np.ndarray         # differential output before the step, rising
    steps:     np.ndarray         # ideal differential output step, signed, rising
    fractions: np.ndarray         # [start, step]


@dataclass(frozen=True)
class GainCurve:
    path:    Path
    vout:    np.ndarray           # differential output, rising
    gain_db: np.ndarray


def data_lines(path, columns):
    """(line number, text, numbers) of every data line; comments and blank lines are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FinsizerError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise FinsizerError(f"{path}: not a text file") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != columns:
                raise ValueError(f"{len(words)} fields, not {columns}")
            values = [float(word) for word in words]
        except ValueError as error:
            raise FinsizerError(f"{path}: line {number} {line.strip()!r} does not parse ({error})") from None
        for word, value in zip(words, values):
            if not math.isfinite(value):
                raise FinsizerError(f"{path}: line {number} {line.strip()!r} holds {word}, not a finite number")
        lines.append((number, line.strip(), values))

    if not lines:
        raise FinsizerError(f"{path}: no data lines")
    return lines


def read_fraction_table(path):
    """Settled fraction over starting output and signed step, from a file of ota_settle."""
    path = Path(path)
    found = {}
    for number, line, (start, step, fraction) in data_lines(path, 3):
        if step == 0:
            raise FinsizerError(f"{path}: line {number} {line!r} has a step of 0 V, which has no sign")
        if not 0 < fraction <= 1:
            raise FinsizerError(f"{path}: line {number} {line!r} has a fraction of {fraction!r}, outside 0 (excluded) to 1")
        if (start, step) in found:
            raise FinsizerError(f"{path}: line {number} {line!r} repeats start {start} V and step {step} V "
                                f"of line {found[start, step][0]}")
        found[start, step] = (number, fraction)

    starts = sorted({start for start, _ in found})
    steps  = sorted({step for _, step in found})
    for sign, side in (("negative", [step for step in steps if step < 0]), ("positive", [step for step in steps if step > 0])):
        if len(side) < 2:
            raise FinsizerError(f"{path}: {len(side)} {sign} step(s) {side}, at least 2 are needed")

    # full grid
    for start in starts:
        for step in steps:
            if (start, step) not in found:
                witness = next(found[other, step][0] for other in starts if (other, step) in found)
                raise FinsizerError(f"{path}: start {start} V has no step {step} V, which line {witness} gives "
                                    f"for another start")

    fractions = np.array([[found[start, step][1] for step in steps] for start in starts])
    return FractionTable(path, np.array(starts), np.array(steps), fractions)


def read_gain_curve(path):
    """DC gain of the OTA in dB over differential output, from a file of ota_settle."""
    path = Path(path)
    vout, gain_db = [], []
    for number, line, (voltage, gain) in data_lines(path, 2):
        if vout and voltage <= vout[-1]:
            raise FinsizerError(f"{path}: line {number} {line!r} has vout {voltage} V, not above the {vout[-1]} V before it")
        vout.append(voltage)
        gain_db.append(gain)
    if len(vout) < 2:
        raise FinsizerError(f"{path}: {len(vout)} point, at least 2 are needed")
    return GainCurve(path, np.array(vout), np.array(gain_db))


class Settling:
    """Settled fraction f(start, step) of a table, interpolated bilinearly.

    The fraction is interpolated linearly in the start and, on the side of the
    step's sign, linearly in the step. A step smaller in magnitude than the
    smallest measured step of its sign takes that step's fraction. A start
    beyond the outermost measured start takes the outermost start's fraction
    (flat). A step larger than the largest measured step of its sign fails.
    """

    def __init__(self, table):
        self.path   = table.path
        self.starts = [float(start) for start in table.starts]
        self.sides  = {}
        for sign in (1, -1):
            columns = [k for k, step in enumerate(table.steps) if sign * step > 0]
            columns.sort(key=lambda k: abs(table.steps[k]))
            sizes  = [abs(float(table.steps[k])) for k in columns]
            values = [[float(table.fractions[i, k]) for k in columns] for i in range(len(self.starts))]
            self.sides[sign] = (sizes, values)

    def fraction(self, start, step, clock):
        starts = self.starts
        if start <= starts[0]:
            i, t = 0, 0.0
        elif start >= starts[-1]:
            i, t = len(starts) - 1, 0.0
        else:
            i = bisect_right(starts, start) - 1
            t = (start - starts[i]) / (starts[i + 1] - starts[i])

        sizes, values = self.sides[1 if step >= 0 else -1]
        size = abs(step)
        if size <= sizes[0]:
            j, u = 0, 0.0
        elif size >= sizes[-1]:
            if size > sizes[-1] + STEP_MARGIN:
                raise FinsizerError(f"{self.path}: clock {clock} makes a step of {step:+.6f} V, beyond the largest "
                                    f"measured step of {math.copysign(sizes[-1], step):+.6f} V")
            j, u = len(sizes) - 1, 0.0
        else:
            j = bisect_right(sizes, size) - 1
            u = (size - sizes[j]) / (sizes[j + 1] - sizes[j])

        row = values[i]
        low = row[j] if u == 0.0 else row[j] + u * (row[j + 1] - row[j])
        if t == 0.0:
            return low
        row = values[i + 1]
        high = row[j] if u == 0.0 else row[j] + u * (row[j + 1] - row[j])
        return low + t * (high - low)


class FiniteGain:
    """First-integrator update with the small-signal DC gain A(vout) of a curve.

    The curve gives A = dvout/dvid at each output, linearly interpolated in dB
    against vout. The differential input that holds the output at v is then

        e(v) = integral from 0 to v of dv'/A(v')

    and the summing node sits at -e(vout). Charge conservation at the summing
    node from the end of one integrating phase to the next, with r = Cs/Ci, gives

        vout[n+1] + (1 + r) e(vout[n+1]) = vout[n] + e(vout[n]) + r (vin[n] - dac[n])

    For a constant A, e(v) = v/A and this is the leaky integrator
    vout[n+1] = ((1 + 1/A) vout[n] + r (vin - dac)) / (1 + (1 + r)/A).

    e is tabulated once on a grid no coarser than GRID_STEP that holds every
    point of the curve and 0 V, and is linear between the nodes. Within a
    segment 1/A is exponential in v, so each node value is the exact integral.
    The left side of the update then rises with vout, piecewise linearly, and
    its inverse on the same grid solves the update directly. The curve must
    hold 0 V, where e starts. An output outside the curve fails, because the
    integrator would clip there.
    """

    def __init__(self, curve, ratio):
        self.path = curve.path
        vout      = np.asarray(curve.vout, dtype=float)
        gain_db   = np.asarray(curve.gain_db, dtype=float)
        self.low  = float(vout[0])
        self.high = float(vout[-1])
        if not self.low <= 0.0 <= self.high:
            raise FinsizerError(f"{self.path}: the gain curve spans {self.low:+.6f} V to {self.high:+.6f} V and does "
                                f"not hold 0 V, where the input error e(v) starts")

        # grid
        points = np.union1d(vout, [0.0])
        pieces = [np.linspace(a, b, max(1, math.ceil((b - a) / GRID_STEP)) + 1)[:-1]
                  for a, b in zip(points[:-1], points[1:])]
        grid   = np.concatenate(pieces + [points[-1:]])

        # exact integral of 1/A over each grid step
        db      = np.interp(grid, vout, gain_db)
        widths  = np.diff(grid)
        rates   = np.diff(db) / widths * LN10_20
        product = rates * widths
        flat    = product == 0.0
        shapes  = np.where(flat, 1.0, -np.expm1(-product) / np.where(flat, 1.0, product))
        areas   = np.exp(-db[:-1] * LN10_20) * widths * shapes
        error   = np.concatenate([[0.0], np.cumsum(areas)])
        error  -= error[np.searchsorted(grid, 0.0)]

        self.grid   = grid.tolist()
        self.errors = error.tolist()
        self.total  = (grid + (1.0 + ratio) * error).tolist()

    def inside(self, value, clock):
        if not self.low <= value <= self.high:
            raise FinsizerError(f"{self.path}: the first integrator reaches {value:+.6f} V at clock {clock}, outside the "
                                f"gain curve's {self.low:+.6f} V to {self.high:+.6f} V, where it would clip")

    def error(self, value):
        """e(v), extended linearly past the ends of the curve."""
        return linear(self.grid, self.errors, value)

    def update(self, old, step, clock):
        target = old + self.error(old) + step
        value  = linear(self.total, self.grid, target)
        self.inside(value, clock)
        return value


def linear(xs, ys, x):
    """Piecewise-linear ys(x) over rising xs, the end segments extended."""
    k = min(max(bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


# ---------------------------------------------------------------------------
# Input and loop
# ---------------------------------------------------------------------------

def tone(options):
    """Differential input of every clock, tone plus offset."""
    check(options)
    n = np.arange(options.count)
    angle = 2 * np.pi * options.frequency / options.clock * n + math.radians(options.phase)
    return options.offset + options.amplitude * np.sin(angle)


# Both integrators delay by one clock, I1[n+1] = I1[n] + (Cs/Ci)(vin[n] - dac[n])
# and I2[n+1] = I2[n] + I1[n], and the quantizer compares vin + 2 I1 + I2
# with zero. With Cs/Ci = 1 this is the loop with STF = 1 and
# NTF = (1 - z^-1)^2, and with 0.5 the NTF poles move to 0.5 +- 0.5j.
# With dac_delay = 1 the first DAC level is taken from a bit of 0.
#
# A gain curve replaces the ideal first-integrator update by the one of
# FiniteGain, and a fraction table then scales the step from I1[n] to that
# update by f(I1[n], (Cs/Ci)(vin[n] - dac[n])) of Settling.

def run(options, vin=None, table=None, curve=None):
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

    settling = Settling(table) if table is not None else None
    gain     = FiniteGain(curve, ratio) if curve is not None else None

    integrator_1 = 0.0
    integrator_2 = 0.0
    previous     = 0
    samples      = vin.tolist()
    for n in range(options.count):
        first[n]  = integrator_1
        second[n] = integrator_2

        bit = 1 if samples[n] + 2 * integrator_1 + integrator_2 >= 0 else 0
        bits[n] = bit

        # DAC bit
        dac_bit  = bit if options.dac_delay == 0 else previous
        dac      = level if dac_bit else -level
        previous = bit

        integrator_2 += integrator_1
        step = ratio * (samples[n] - dac)
        if settling is None and gain is None:
            integrator_1 += step
            continue

        # finite gain and settling
        final = gain.update(integrator_1, step, n + 1) if gain is not None else integrator_1 + step
        if settling is not None:
            final = integrator_1 + settling.fraction(integrator_1, step, n + 1) * (final - integrator_1)
        integrator_1 = final

    return Result(vin=vin, bits=bits, first=first, second=second, level=level)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopResult:
    result:    Result
    tone_v:    float              # peak amplitude of the output tone
    sfdr_db:   float
    sndr_db:   float
    harmonics: dict = field(default_factory=dict)    # order: tone over harmonic, dB
    worst:     int  = 0           # order of the largest harmonic

    @property
    def peak_first(self):
        return self.result.peak_first


def bit_average(result, skip=0):
    """Mean of the DAC level, +-1 per bit, from clock skip on."""
    if not 0 <= skip < len(result.bits):
        raise FinsizerError(f"modulator skip = {skip} is outside 0 to {len(result.bits) - 1}")
    return float(np.mean(2.0 * result.bits[skip:] - 1.0))


def power_spectrum(samples):
    """Power of each bin, a coherent sine of peak a giving a^2/2 over its bin and both side bins."""
    count  = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    bins   = np.abs(np.fft.rfft(samples * window)) ** 2
    return 2.0 * bins / (count * np.sum(window ** 2))


# A periodic Hann window puts a coherent tone and each of its harmonics into
# their own bin and the two beside it and nowhere else, and each is taken as
# the sum of those three bins. Its sidelobes fall by 60 dB a decade, faster
# than the shaped noise rises, and no noise from above the band leaks in (a
# plain rectangular window would). Of 65536 clocks the band holds bins 2 to
# 204 (f <= 200 kHz), bins 0 and 1 holding DC. The 5th harmonic lies in bin
# 205 (200.2 kHz), one bin past the band edge. It still counts in the SFDR,
# and only its lower side bin counts in the SNDR.

def measure(output, vin, clock):
    """Output tone, SFDR against harmonics 2 to 5, SNDR over the band, and the level of each harmonic."""
    output, vin = np.asarray(output, dtype=float), np.asarray(vin, dtype=float)
    count = len(output)
    last  = int(math.floor(BAND * count / clock + 1e-9))
    if TONE_BIN + 1 > last or HARMONICS[-1] * TONE_BIN + 1 >= count // 2:
        raise FinsizerError(f"modulator count = {count} puts the tone or its harmonics outside the band of bins 0 to {last}")

    power = power_spectrum(output)

    def group(center):
        return float(np.sum(power[center - 1:center + 2]))

    # tone against the input tone
    tone_power  = group(TONE_BIN)
    input_power = float(np.sum(power_spectrum(vin)[TONE_BIN - 1:TONE_BIN + 2]))
    tone_v      = math.sqrt(2.0 * tone_power)
    input_v     = math.sqrt(2.0 * input_power)
    offset_db   = 20.0 * math.log10(tone_v / input_v) if tone_v > 0 and input_v > 0 else -math.inf
    if abs(offset_db) > TONE_WINDOW:
        raise FinsizerError(f"modulator output tone is {tone_v:.6g} V, {offset_db:+.3f} dB from the input tone of "
                            f"{input_v:.6g} V (window {TONE_WINDOW:g} dB)")

    # harmonics
    harmonics = {}
    for order in HARMONICS:
        level = group(order * TONE_BIN)
        harmonics[order] = 10.0 * math.log10(tone_power / level) if level > 0 else math.inf
    worst = min(HARMONICS, key=lambda order: harmonics[order])

    # noise and distortion in band
    band = power[DC_BINS:last + 1].copy()
    band[TONE_BIN - 1 - DC_BINS:TONE_BIN + 2 - DC_BINS] = 0.0
    rest = float(np.sum(band))
    sndr_db = 10.0 * math.log10(tone_power / rest) if rest > 0 else math.inf

    return dict(tone_v=tone_v, sfdr_db=harmonics[worst], sndr_db=sndr_db, harmonics=harmonics, worst=worst)


def loop_options(phase=0.0, count=LOOP_COUNT):
    """The test tone of the loop, 0.5 V differential peak at bin 41 of count clocks."""
    defaults = Options()
    return Options(frequency=TONE_BIN * defaults.clock / count, phase=phase, count=count)


def loop(table=None, curve=None, phase=0.0, count=LOOP_COUNT, vin=None):
    """In-band figures of the loop; no table settles every step, no curve has infinite gain."""
    options = loop_options(phase, count)
    result  = run(options, vin=vin, table=table, curve=curve)
    output  = result.level * (2.0 * result.bits - 1.0)
    return LoopResult(result=result, **measure(output, result.vin, options.clock))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def phase_name(phase):
    return f"{phase:g}".replace("-", "m").replace(".", "p")


def parser():
    top = argparse.ArgumentParser(prog="python -m finsizer.modulator",
                                  description="In-band figures of the loop with the measured curves of the OTA.")
    top.add_argument("--fractions", required=True, help="settled-fraction table of ota_settle")
    top.add_argument("--gain", required=True, help="DC gain curve of ota_settle")
    top.add_argument("--phase", type=float, action="append", help="starting phase of the tone in degrees, repeatable")
    top.add_argument("--figures-phase", type=float, default=0.0, help="phase whose SFDR, SNDR and peak are printed first")
    top.add_argument("--count", type=int, default=LOOP_COUNT)
    return top


def report(arguments):
    table  = read_fraction_table(arguments.fractions)
    curve  = read_gain_curve(arguments.gain)
    found  = loop(table, curve, arguments.figures_phase, arguments.count)
    lines  = [f"loop_sfdr_db = {found.sfdr_db:.3f}",
              f"loop_sndr_db = {found.sndr_db:.3f}",
              f"loop_peak_v = {found.peak_first:.6f}"]
    lines += [f"loop_hd{order}_db = {found.harmonics[order]:.3f}" for order in HARMONICS]

    for phase in arguments.phase or []:
        if phase == arguments.figures_phase:
            continue
        other = run(loop_options(phase, arguments.count), table=table, curve=curve)
        lines.append(f"loop_peak_v_phase{phase_name(phase)} = {other.peak_first:.6f}")
    return lines


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        lines = report(arguments)
    except FinsizerError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
