# ---------------------------------------------------------------------------
# waveforms.py   Edges, gaps and order of clock phases from ngspice data
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from finsizer.errors import FinsizerError

LOW, MIDDLE, HIGH = 0.1, 0.5, 0.9       # of the supply
RAMP = (HIGH - LOW)                     # a full-swing ramp spans this part between its 10 % and 90 % points


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

def read_wrdata(path, names):
    """{name: (time, values)} from an ngspice wrdata file of the named vectors, in that order.

    wrdata writes a time column before each vector. A missing file, a line
    that is not all numbers, a wrong column count, a NaN or a time that does
    not rise fails with the file and the line.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise FinsizerError(f"{path}: the waveform cannot be read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * len(names):
            raise FinsizerError(f"{path}: line {number} has {len(words)} columns, not {2 * len(names)} "
                                f"(time and value of {', '.join(names)})")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FinsizerError(f"{path}: line {number} is not a row of numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FinsizerError(f"{path}: line {number} holds a value that is not a finite number")
        rows.append(values)
    if len(rows) < 3:
        raise FinsizerError(f"{path}: {len(rows)} rows of waveform, too few to find an edge")
    data = np.array(rows)
    for k, name in enumerate(names):
        steps = np.diff(data[:, 2 * k])
        if np.any(steps <= 0):
            row = int(np.flatnonzero(steps <= 0)[0]) + 2
            raise FinsizerError(f"{path}: the time of {name} does not rise at row {row}")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    rising: bool
    low:    float        # time at 10 % of the supply
    middle: float        # time at 50 %
    high:   float        # time at 90 %

    @property
    def ramp(self):
        """Full-swing ramp time: the 10 % to 90 % time over 0.8."""
        return abs(self.high - self.low) / RAMP

    @property
    def start(self):
        """Where a straight ramp through the 10 % and 90 % points leaves its first rail."""
        first = self.low if self.rising else self.high
        return first - LOW * self.ramp

    @property
    def end(self):
        """Where that ramp reaches the other rail."""
        last = self.high if self.rising else self.low
        return last + LOW * self.ramp


def crossings(time, values, level, rising):
    """Times at which the waveform crosses level in one sense, by linear interpolation."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return [float(moment) for moment in t0 + (level - v0) * (t1 - t0) / (v1 - v0)]


def edges(time, values, vdd, name="waveform"):
    """Every full edge of a phase, in time order.

    An edge is a crossing of the 50 % level with the last crossing of the
    starting level before it and the first crossing of the far level after
    it. A crossing of 50 % that never reaches the far level before the
    next one fails, because the phase would switch its gates only in part.
    """
    found = []
    levels = {key: vdd * fraction for key, fraction in (("low", LOW), ("middle", MIDDLE), ("high", HIGH))}
    for rising in (True, False):
        middles = crossings(time, values, levels["middle"], rising)
        lows = crossings(time, values, levels["low"], rising)
        highs = crossings(time, values, levels["high"], rising)
        first, last = (lows, highs) if rising else (highs, lows)
        for middle in middles:
            before = [t for t in first if t <= middle]
            after = [t for t in last if t >= middle]
            if not before or not after:
                raise FinsizerError(f"{name}: the {'rise' if rising else 'fall'} through 50 % at "
                                    f"{middle * 1e9:.4f} ns does not swing from rail to rail")
            if rising:
                found.append(Edge(True, before[-1], middle, after[0]))
            else:
                found.append(Edge(False, after[0], middle, before[-1]))
    found.sort(key=lambda edge: edge.middle)
    for earlier, later in zip(found, found[1:]):
        if earlier.rising == later.rising:
            raise FinsizerError(f"{name}: two {'rises' if later.rising else 'falls'} at "
                                f"{earlier.middle * 1e9:.4f} and {later.middle * 1e9:.4f} ns without an edge between")
        if later.middle < (earlier.high if earlier.rising else earlier.low):
            raise FinsizerError(f"{name}: the edge at {later.middle * 1e9:.4f} ns starts before the one at "
                                f"{earlier.middle * 1e9:.4f} ns has ended")
    return found


def edge_after(found, moment, rising, name="waveform", before=None):
    """The first edge of a sense whose 50 % point lies after moment, and before the time before if given."""
    for edge in found:
        if edge.rising == rising and edge.middle > moment:
            if before is not None and edge.middle >= before:
                break
            return edge
    window = f" and before {before * 1e9:.4f} ns" if before is not None else ""
    raise FinsizerError(f"{name}: no {'rise' if rising else 'fall'} after {moment * 1e9:.4f} ns{window}")


def stays(time, values, start, stop, vdd, high):
    """1 where the waveform stays beyond 90 % (high) or below 10 % (not high) from start to stop, else 0."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise FinsizerError(f"no sample between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    part = values[inside]
    return int(bool(np.all(part >= HIGH * vdd) if high else np.all(part <= LOW * vdd)))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def gap(earlier, later):
    """Time from the end of one edge to the start of the next (negative where they overlap)."""
    return later.start - earlier.end


def in_order(first, then):
    """1 when the edge then starts only after first has ended, else 0."""
    return int(then.start > first.end)


def settle_time(rise_ends, fall):
    """Equation 14 on simulated edges: from the last of the rises fully on to the start of the fall, less the
    fall time."""
    return fall.start - max(rise_ends) - fall.ramp


# ---------------------------------------------------------------------------
# Common mode
# ---------------------------------------------------------------------------

def value_at(time, values, instant, name="waveform"):
    """The waveform at an instant, by linear interpolation; an instant outside the run fails."""
    if not time[0] <= instant <= time[-1]:
        raise FinsizerError(f"{name}: {instant * 1e9:.4f} ns lies outside the run ({time[0] * 1e9:.4f} to "
                            f"{time[-1] * 1e9:.4f} ns)")
    return float(np.interp(instant, time, values))


def common_mode_errors(time, plus, minus, reference, instants, name="outputs"):
    """(v(plus) + v(minus)) / 2 - reference at each instant (V)."""
    return [(value_at(time, plus, instant, name) + value_at(time, minus, instant, name)) / 2 - reference
            for instant in instants]


def settled_from(errors, limit):
    """The 1-based index from which every error lies within the limit, or None when the last does not."""
    index = len(errors)
    while index > 0 and abs(errors[index - 1]) <= limit:
        index -= 1
    return index + 1 if index < len(errors) else None
