# ---------------------------------------------------------------------------
# test_modulator.py   Tests of the behavioural modulator model
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from finsizer.errors import FinsizerError
from finsizer.modulator import Options, Result, bit_average, run, tone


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
