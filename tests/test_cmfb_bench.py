# ---------------------------------------------------------------------------
# test_cmfb_bench.py   Runner of cmfb_startup on synthetic outputs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cmfb_startup as bench  # noqa: E402
from runner import BenchError  # noqa: E402

from finsizer.errors import FinsizerError  # noqa: E402

CASES    = Path(__file__).resolve().parent / "cases/clock"
SIZING   = CASES / "sizing.json"
HEADER   = CASES / "header.spice"
NS       = 1e-9
PERIOD   = 10e-9
SETTINGS = {"period": PERIOD, "clocks": 5, "limit": 5e-3, "vcm": 0.7}
SWING    = 0.25         # differential output, changing sign every half period


def outputs(values, settings=SETTINGS, stop=None):
    """(time, outp, outn) whose common mode is vcm + values[j] at START + j T/2, linear in between.

    values[0] holds from 0 to START, the last value to the end of the run.
    """
    half = settings["period"] / 2
    time = [0.0] + [bench.START + j * half for j in range(len(values))]
    time.append(bench.START + (settings["clocks"] + 1) * settings["period"])
    common = settings["vcm"] + np.array([values[0], *values, values[-1]])
    swing = SWING * (-1.0) ** np.arange(len(common))
    time = np.array(time)
    if stop is not None:
        cut = np.append(time[time < stop], stop)
        common, swing, time = np.interp(cut, time, common), np.interp(cut, time, swing), cut
    return time, common + swing / 2, common - swing / 2


def decaying(first, ratio, settings=SETTINGS):
    return [first * ratio ** j for j in range(2 * settings["clocks"] + 1)]


def steps(values, settings=SETTINGS):
    """(time, outp, outn) whose common mode is vcm + values[0] up to START and vcm + values[j] over the
    j-th half period after it, stepping over 10 ps at each boundary."""
    half, step = settings["period"] / 2, 10e-12
    time, common = [0.0], [values[0]]
    for j in range(1, len(values)):
        time += [bench.START + (j - 1) * half, bench.START + (j - 1) * half + step]
        common += [values[j - 1], values[j]]
    time.append(bench.START + (settings["clocks"] + 1) * settings["period"])
    common.append(values[-1])
    common = settings["vcm"] + np.array(common)
    swing = SWING * (-1.0) ** (np.arange(len(common)) // 2)
    return np.array(time), common + swing / 2, common - swing / 2


# ---------------------------------------------------------------------------
# Instants and figures
# ---------------------------------------------------------------------------

def test_instants_at_the_end_of_each_phase():
    # F2 ends at 2 + 7.8125 + k 15.625 ns and F1 at 2 + (k + 1) 15.625 ns, each read 0.05 ns before
    f2, f1 = bench.instants({"period": 15.625e-9, "clocks": 3})
    assert [t / NS for t in f2] == pytest.approx([9.7625, 25.3875, 41.0125], abs=1e-9)
    assert [t / NS for t in f1] == pytest.approx([17.575, 33.2, 48.825], abs=1e-9)


# Every half period the error falls by the ratio. Read 0.05 ns before the
# end of a half of 5 ns, it still holds 1 % of the fall: e_j (1 + 0.01 (1/r - 1)).
#   from vss, -0.64 V and r = 0.5: 1.01 e_j, so -0.3232 V at the first F2 and 1.2625 mV in clock 5
#   from vdd, +0.8 V and r = 0.25: 1.03 e_j, so 0.206 V at the first F2 and 3.1433 uV in clock 5
VSS_F2 = [-0.3232, -0.0808, -0.0202, -0.00505, -0.0012625]
VSS_F1 = [-0.1616, -0.0404, -0.0101, -0.002525, -0.00063125]
VDD_F2 = [0.824 / 4 ** (2 * k + 1) for k in range(5)]
VDD_F1 = [0.824 / 4 ** (2 * k + 2) for k in range(5)]


def test_errors_of_a_decaying_common_mode():
    found = bench.figures({"vss": outputs(decaying(-0.64, 0.5)), "vdd": outputs(decaying(0.8, 0.25))}, SETTINGS)
    last, settled, at_f2, at_f1 = found["vss"]
    assert at_f2 == pytest.approx(VSS_F2, abs=1e-12)
    assert at_f1 == pytest.approx(VSS_F1, abs=1e-12)
    assert last == pytest.approx(0.0012625, abs=1e-12)

    # 5.05 mV in clock 4 lies just past the limit of 5 mV
    assert settled == 5

    last, settled, at_f2, at_f1 = found["vdd"]
    assert at_f2 == pytest.approx(VDD_F2, abs=1e-12)
    assert VDD_F2[:2] == pytest.approx([0.206, 0.012875], abs=1e-12)
    assert at_f1 == pytest.approx(VDD_F1, abs=1e-12)
    assert last == pytest.approx(3.143310546875e-06, abs=1e-15)
    assert settled == 3


@pytest.mark.parametrize("vss_ratio, vdd_ratio, expected", [
    # vss 1.2625 mV in 5 clocks, vdd 3.1433 uV in 3
    (0.5, 0.25, {"vss": (1.2625, 5), "vdd": (0.0031433, 3), "": 1.2625}),
    # vss 0.64 x 1.03 / 4^9 = 2.5146 uV in 3 clocks, vdd 0.8 x 1.01 / 2^9 = 1.5781 mV in 5
    (0.25, 0.5, {"vss": (0.0025146, 3), "vdd": (1.578125, 5), "": 1.578125}),
])
def test_lines_take_the_larger_start_in_either_order(vss_ratio, vdd_ratio, expected):
    waves = {"vss": outputs(decaying(-0.64, vss_ratio)), "vdd": outputs(decaying(0.8, vdd_ratio))}
    lines = dict(line.split(" = ") for line in bench.lines_of(bench.figures(waves, SETTINGS), SETTINGS))
    assert list(lines) == ["cm_error_vss_mv", "clocks_to_limit_vss", "cm_error_vdd_mv", "clocks_to_limit_vdd",
                           "cm_error_mv"]
    for start in ("vss", "vdd"):
        assert float(lines[f"cm_error_{start}_mv"]) == pytest.approx(expected[start][0], abs=1e-5)
        assert lines[f"clocks_to_limit_{start}"] == str(expected[start][1])
    assert float(lines["cm_error_mv"]) == pytest.approx(expected[""], abs=1e-5)


@pytest.mark.parametrize("values", [
    # |F1| above |F2| in clock 1, |F2| above |F1| in clock 2
    [0.0, 0.004, -0.006, -0.007, 0.003, 0.002, -0.001],
    [0.0, -0.006, 0.004, 0.003, -0.007, -0.001, 0.002],
])
def test_worse_instant_of_each_clock_in_either_order(values):
    settings = dict(SETTINGS, clocks=3)
    last, settled, at_f2, at_f1 = bench.figures({"vss": steps(values, settings)}, settings)["vss"]
    assert at_f2 == pytest.approx(values[1::2], abs=1e-12)
    assert at_f1 == pytest.approx(values[2::2], abs=1e-12)
    assert last == pytest.approx(0.002, abs=1e-12)

    # worst 6, 7 and 2 mV
    assert settled == 3


def test_error_that_never_settles_counts_one_clock_more():
    # the last clock stays at 6 mV, so clocks_to_limit is clocks + 1
    settings = dict(SETTINGS, clocks=3)
    found = bench.figures({"vdd": steps([0.0, 0.02, 0.01, 0.004, 0.003, 0.006, 0.006], settings)}, settings)
    assert found["vdd"][1] is None
    assert "clocks_to_limit_vdd = 4" in bench.lines_of(found, settings)
    assert "cm_error_mv = 6.00000" in bench.lines_of(found, settings)


def test_run_shorter_than_the_last_instant_fails():
    # the last F1 is read at 2 + 5 x 10 - 0.05 = 51.95 ns; the run stops at 51.9 ns
    waves = {"vss": outputs(decaying(-0.64, 0.5), stop=51.9 * NS)}
    message = r"start from vss: 51.9500 ns lies outside the run \(0.0000 to 51.9000 ns\)"
    with pytest.raises(FinsizerError, match=message):
        bench.figures(waves, SETTINGS)


def test_trace_of_both_starts(tmp_path):
    waves = {"vss": outputs(decaying(-0.64, 0.5)), "vdd": outputs(decaying(0.8, 0.25))}
    path = tmp_path / bench.TRACE
    bench.write_trace(path, bench.figures(waves, SETTINGS))
    rows = path.read_text().splitlines()
    assert rows[1] == "# clock  vss_f2_mv  vss_f1_mv  vdd_f2_mv  vdd_f1_mv"
    assert rows[2] == "    1  -323.20000  -161.60000  +206.00000  +51.50000"
    assert len(rows) == 2 + SETTINGS["clocks"]


# ---------------------------------------------------------------------------
# Sizing result and deck
# ---------------------------------------------------------------------------

def test_settings_of_a_corner():
    settings = bench.read_sizing(SIZING, "tt")
    assert settings["period"] == pytest.approx(15.625e-9)
    assert settings["delay"] == pytest.approx(0.7459e-9)
    assert settings["edge"] == pytest.approx(0.1492e-9)
    assert settings["tnol"] == pytest.approx(1.378e-9)
    assert settings["clocks"] == 32
    assert settings["limit"] == pytest.approx(5e-3)
    assert settings["vcm"] == pytest.approx(0.7)


def test_two_clocks_are_enough(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text().replace('"clocks": 32', '"clocks": 2'))
    assert bench.read_sizing(path, "tt")["clocks"] == 2


@pytest.mark.parametrize("old, new, corner, message", [
    ('"clocks": 32', '"clocks": 1', "tt", r"sizing.json: sc_cmfb.clocks = 1 is not a whole number of clocks above 1"),
    ('"clocks": 32', '"clocks": 2.0', "tt", r"sc_cmfb.clocks = 2.0 is not a whole number"),
    ('"clocks": 32', '"clocks": true', "tt", r"sc_cmfb.clocks = True is not a whole number"),
    ('"error_mv": 5.0', '"error_mv": 0', "tt", r"sizing.json: sc_cmfb.error_mv = 0 is not a positive number"),
    ('"t_nol_ns": 1.378', '"tnol_ns": 1.378', "tt", r"clock.corners.tt.t_nol_ns = None is not a positive number"),
    ('"sc_cmfb"', '"cmfb"', "tt", r"sizing.json: no cell sc_cmfb in the sizing result"),
    ('"tt"', '"tt"', "ff_cold", r"sizing.json: no clock timing of corner 'ff_cold' in the sizing result"),
])
def test_bad_sizing_fails(tmp_path, old, new, corner, message):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text().replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        bench.read_sizing(path, corner)


def test_deck_runs_from_both_rails():
    settings = dict(bench.read_sizing(SIZING, "tt"), clocks=4)
    deck = bench.compose(HEADER, HEADER, [HEADER], settings, 1.5).splitlines()
    assert deck[0] == "cmfb_startup"
    params = {line.split()[1]: float(line.split()[3]) for line in deck
              if line.startswith(".param") and line.split()[1] in ("tstop", "tmax")}

    # 2 ns + 5 periods of 15.625 ns, steps of 15.625 / 250 ns
    assert params["tstop"] == pytest.approx(80.125e-9, rel=1e-12)
    assert params["tmax"] == pytest.approx(62.5e-12, rel=1e-12)
    start = deck.index(".control")
    assert deck[start + 1:] == ["alterparam level = 0.0", "reset", "run", "wrdata cm_vss.txt v(outp) v(outn)",
                                "alterparam level = 1.5", "reset", "run", "wrdata cm_vdd.txt v(outp) v(outn)",
                                ".endc", ".end"]
