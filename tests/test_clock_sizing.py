# ---------------------------------------------------------------------------
# test_clock_sizing.py   Clock generator sizing on stand-in tables
# ---------------------------------------------------------------------------

import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from finsizer import sizing
from finsizer.corners import Corner
from finsizer.errors import FinsizerError
from finsizer.sizing import clock_generator
from finsizer.sizing.clock_generator import Model, SizingFailure
from finsizer.tables import LENGTHS, listed_finger
from test_sizing import SquareLaw

DESIGN = Path(__file__).resolve().parents[1] / "designs/first_integrator.toml"
NMOS   = sizing.NMOS
PMOS   = sizing.PMOS


# ---------------------------------------------------------------------------
# Stand-in tables
# ---------------------------------------------------------------------------

class ConstantCurrent(SquareLaw):
    """A table stand-in: I_D = g W (V_GS - V_TH) (0.35 um / L) above a knee of V_DS, and cgg and cdd
    constant per um."""

    KNEE = 0.1

    def __init__(self, g, v_th, finger, cgg, cdd):
        super().__init__(g, v_th, finger)
        self.cgg, self.cdd = cgg, cdd

    def lookup(self, name, L, VGS, VDS, VSB, method):
        VGS = np.asarray(VGS, dtype=float)
        if name == "id":
            overdrive = np.maximum(VGS - abs(self.v_th), 0.0)
            knee = np.minimum(np.asarray(VDS, dtype=float) / self.KNEE, 1.0)
            return self.k * self.W * overdrive * knee * 0.35 / L
        if name == "cgg":
            return np.full_like(VGS, self.cgg * self.W * L / 0.35)
        if name == "cdd":
            return np.full_like(VGS, self.cdd * self.W)
        return super().lookup(name, L, VGS, VDS, VSB, method)


SCALE = {"tt": 1.0, "slow": 0.7, "fast": 1.3}


def constant_current_tables():
    """Both devices at each finger width; the current scales with the corner."""
    def table(model, corner, finger):
        finger = listed_finger(finger)
        if model == NMOS:
            return ConstantCurrent(400e-6 * SCALE[corner], 0.5, finger, 1.0e-15, 0.5e-15)
        return ConstantCurrent(160e-6 * SCALE[corner], -0.5, finger, 1.2e-15, 0.6e-15)
    return table


TT   = Corner("tt", "tt", 1.5, 27)
SLOW = Corner("slow", "ss", 1.4, 100)
FAST = Corner("fast", "ff", 1.6, -40)

GENERATOR = {"wire_ff": 3.0, "drain_ff_per_um": 0.5, "route_ff": 40.0}

# switches on the phases: branch devices, one gate cell in three places, CMFB switches
CELLS = {
    "sampling_branch": {
        "devices": {
            "F1N":  {"model": NMOS, "w": 40.0, "l": 0.35, "nf": 10, "finger": 4.0, "count": 2, "g": "f1"},
            "F2N":  {"model": NMOS, "w": 40.0, "l": 0.35, "nf": 10, "finger": 4.0, "count": 2, "g": "f2"},
            "F1P":  {"model": PMOS, "w": 40.0, "l": 0.35, "nf": 10, "finger": 4.0, "count": 2, "g": "f1b"},
            "F2P":  {"model": PMOS, "w": 40.0, "l": 0.35, "nf": 10, "finger": 4.0, "count": 2, "g": "f2b"},
            "BULK": {"model": PMOS, "w": 1.0,  "l": 0.35, "nf": 1,                "count": 2, "g": "f1d"},
            "CS":   {"model": "cap_mim_m3_1", "w": 22.21, "l": 22.21, "count": 4, "top": "t", "bottom": "b"},
        },
        "instances": {"XIN_P": "gate", "XR1_P": "gate", "XR2_P": "gate"},
    },
    "gate": {
        "devices": {
            "N": {"model": NMOS, "w": 20.0, "l": 0.35, "nf": 5,  "finger": 4.0, "g": "en"},
            "P": {"model": PMOS, "w": 40.0, "l": 0.35, "nf": 10, "finger": 4.0, "g": "enb"},
        },
    },
    "sc_cmfb": {
        "devices": {
            "S1N": {"model": NMOS, "w": 1.3, "l": 0.35, "nf": 1, "finger": 1.3, "count": 2, "g": "f1"},
            "S1P": {"model": PMOS, "w": 2.6, "l": 0.35, "nf": 2, "finger": 1.3, "count": 2, "g": "f1b"},
            "CC":  {"model": "cap_mim_m3_1", "w": 3.39, "l": 3.39, "count": 4, "top": "vcmfb", "bottom": "outp"},
        },
    },
}


def design(**clock):
    data = sizing.read_design(DESIGN)
    data["clock"].update(clock)
    return data


def generator_of(data, corners):
    return clock_generator.size_generator(constant_current_tables(), data, corners, CELLS)


# ---------------------------------------------------------------------------
# Stage model
# ---------------------------------------------------------------------------

# an inverter G drives y into one input of the NAND H, which drives z with 50 fF of switches
PAIR  = {"G": ("inv", "y", ("a",)), "H": ("nand", "z", ("y", "b"))}
SIZES = {"G": {"nf_n": 2, "nf_p": 3, "finger": 1.3, "l": 0.35},
         "H": {"nf_n": 4, "nf_p": 6, "finger": 1.3, "l": 0.35}}


def pair_model(loads=None):
    return Model(constant_current_tables(), TT, PAIR, SIZES, {"z": 50e-15} if loads is None else loads, GENERATOR)


def test_terms_against_hand_calculation():
    # NMOS: 400 uA/V x (1.0 V + 0.25 V of overdrive at VGS = 1.5 V and 0.75 V) / 2 = 250 uA/um
    # PMOS: 160 uA/V x 0.625 V = 100 uA/um
    terms = clock_generator.Terms(constant_current_tables(), TT, 0.35, 1.3)
    assert terms.drive[NMOS] == pytest.approx(250e-6, rel=1e-9)
    assert terms.drive[PMOS] == pytest.approx(100e-6, rel=1e-9)
    assert (terms.gate[NMOS], terms.gate[PMOS]) == pytest.approx((1.0e-15, 1.2e-15), rel=1e-9)
    assert (terms.drain[NMOS], terms.drain[PMOS]) == pytest.approx((0.5e-15, 0.6e-15), rel=1e-9)
    assert clock_generator.drive_ratio(constant_current_tables(), TT) == pytest.approx(2.5, rel=1e-9)


def test_loads_against_hand_calculation():
    # G: W_N 2.6 um, W_P 3.9 um. H: W_N 5.2 um, W_P 7.8 um in each of its two PMOS.
    # y: 2.6 x (0.5 + 0.5) + 3.9 x (0.6 + 0.5) + 3 wire + 5.2 x 1.0 + 7.8 x 1.2 = 24.45 fF
    # z: 5.2 x (0.5 + 0.5) + 2 x 7.8 x (0.6 + 0.5) + 3 wire + 50 + 40 route = 115.36 fF
    model = pair_model()
    assert model.load["y"] == pytest.approx(24.45e-15, rel=1e-9)
    assert model.load["z"] == pytest.approx(115.36e-15, rel=1e-9)


@pytest.mark.parametrize("gate, rising, full_ns", [
    # 24.45 fF x 1.5 V = 36.675 fC
    ("G", False, 36.675 / 650),           # 2.6 um x 250 uA/um
    ("G", True,  36.675 / 390),           # 3.9 um x 100 uA/um
    # 115.36 fF x 1.5 V = 173.04 fC
    ("H", False, 173.04 / 650),           # 5.2 um x 250 uA/um over 2 in series
    ("H", True,  173.04 / 780),           # one PMOS of 7.8 um x 100 uA/um
])
def test_transition_against_hand_calculation(gate, rising, full_ns):
    # 50 % point: start 1 ns + half the full edge + 60 ps / 6
    t50, edge = pair_model().transition(gate, rising, 1e-9, 60e-12)
    assert edge == pytest.approx(full_ns * 1e-9, rel=1e-6)
    assert t50 == pytest.approx(1e-9 + full_ns * 1e-9 / 2 + 10e-12, rel=1e-6)


def test_load_on_an_undriven_net_is_refused():
    with pytest.raises(FinsizerError, match="the load on a has no gate of the generator to drive it"):
        pair_model({"z": 50e-15, "a": 10e-15})


# ---------------------------------------------------------------------------
# Sizes and switch loads
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, expected", [
    ("inv",  1.0,  {"nf_n": 1, "nf_p": 3, "finger": 1.3, "l": 0.35}),    # 1.3 um at least, 2.5 x 1
    ("inv",  4.0,  {"nf_n": 4, "nf_p": 10, "finger": 1.3, "l": 0.35}),   # 4 um is not above one driver finger
    ("inv",  4.01, {"nf_n": 2, "nf_p": 5, "finger": 4.0, "l": 0.35}),
    ("nand", 3.0,  {"nf_n": 2, "nf_p": 3, "finger": 4.0, "l": 0.35}),    # 6 um in series, 2.5 x 2 / 2
])
def test_sized_against_hand_calculation(kind, width, expected):
    size = clock_generator.sized(kind, width, 2.5)
    assert size == expected
    assert clock_generator.equivalent(size, kind) == pytest.approx(expected["nf_n"] * expected["finger"] /
                                                                   clock_generator.SERIES[kind])


def test_switch_loads_against_hand_calculation():
    # cgg 1.0 fF/um (N) and 1.2 fF/um (P); the 1 um bulk switch reads the 1.3 um table per um
    loads = clock_generator.switch_loads(constant_current_tables(), TT, CELLS)
    expected = {
        "f1":    40 * 2 * 1.0 + 1.3 * 2 * 1.0,     # 82.6 fF
        "f2":    40 * 2 * 1.0,
        "f1b":   40 * 2 * 1.2 + 2.6 * 2 * 1.2,     # 102.24 fF
        "f2b":   40 * 2 * 1.2,
        "f1d":   1.0 * 2 * 1.2 + 20 * 1.0,         # 22.4 fF
        "f1db":  40 * 1.2,
        "f2d1":  20 * 1.0, "f2d1b": 40 * 1.2,
        "f2d2":  20 * 1.0, "f2d2b": 40 * 1.2,
    }
    assert set(loads) == set(expected)
    for net, value in expected.items():
        assert loads[net] == pytest.approx(value * 1e-15, rel=1e-9), net


# ---------------------------------------------------------------------------
# Event timing of one corner
# ---------------------------------------------------------------------------

RISE, FALL           = 0.05e-9, 0.02e-9
EDGE_RISE, EDGE_FALL = 0.012e-9, 0.008e-9
LATE                 = 0.03e-9


class Steps:
    """A stand-in model: every stage takes RISE to a rising output and FALL to a falling one, and each
    gate named in late takes LATE longer."""

    def __init__(self, topology, late=()):
        self.topology, self.late = topology, set(late)

    def transition(self, gate, rising, start, edge_in):
        extra = LATE if gate in self.late else 0.0
        if rising:
            return start + RISE + extra, EDGE_RISE
        return start + FALL + extra, EDGE_FALL


# R = 0.05, F = 0.02, edges 0.012 (rise) and 0.008 ns (fall), half period
# 7.8125 ns. Without pairs, after the rising clk: f1 falls at 3R + 4F, f1d
# at 4R + 5F, f1db rises at 4R + 4F, f2 and f2d1 rise at 5R + 5F, f2d1b
# falls at 4R + 5F. After the falling clk: f2 falls at 3R + 3F, f2d1 at
# 4R + 4F, f2d1b rises at 4R + 3F, f1 and f1d rise at 5R + 4F, f1b falls
# at 4R + 4F. Both gaps are min(R, F) less the mean edge.
# T_settle: 7.8125 + 3R + 3F - 0.004 - (5R + 5F + 0.006) - 0.008.
# T_track: 7.8125 + 3R + 4F - 0.004 - (5R + 4F + 0.006) - 0.008.
# q: F + R + F; the master closes after F and settles after F + R + F.
PLAIN = {"delay_ns": 0.07, "delay_f2_ns": 0.07, "edge_ns": 0.012, "t_nol_ns": 0.12,
         "gap_f1d_f2d_ns": 0.01, "gap_f2d_f1_ns": 0.01, "gap_ns": 0.01,
         "t_settle_ns": 7.6545, "t_track_ns": 7.6945,
         "f1_fall_ns": 0.23, "f2_rise_ns": 0.35, "f2_fall_ns": 8.0225, "f1_rise_ns": 8.1425,
         "q_ns": 0.09, "capture_close_ns": 0.02, "capture_settle_ns": 0.09}

# One pair in the feedback and one on clk into x2: x2 falls R + F later
# after the rising clk, and rises R + F later after the falling clk, which
# moves x1 by 2R + 2F. The gaps become min(2R + F, R + 2F) - 0.01.
PAIRS = dict(PLAIN, t_nol_ns=0.19, gap_f1d_f2d_ns=0.08, gap_f2d_f1_ns=0.08, gap_ns=0.08,
             t_track_ns=7.5545, f2_rise_ns=0.42, f2_fall_ns=8.0925, f1_rise_ns=8.2825)

# The later rise of a phase and its delayed copy starts the settling time,
# with either one 30 ps late. A late phase moves its fall by as much.
LATE_F2D = dict(PLAIN, delay_f2_ns=0.10, t_settle_ns=7.6245)
LATE_F2  = dict(PLAIN, delay_f2_ns=0.04, t_nol_ns=0.15, f2_rise_ns=0.38, f2_fall_ns=8.0525)
LATE_F1D = dict(PLAIN, delay_ns=0.10, t_track_ns=7.6645)
LATE_F1  = dict(PLAIN, delay_ns=0.04, t_nol_ns=0.09, f1_fall_ns=0.26, f1_rise_ns=8.1725)


@pytest.mark.parametrize("skew_pairs, feedback_pairs, late, expected", [
    (0, 0, (),         PLAIN),
    (1, 1, (),         PAIRS),
    (0, 0, ("O2D1_D",), LATE_F2D),
    (0, 0, ("O2_D",),   LATE_F2),
    (0, 0, ("O1D_D",),  LATE_F1D),
    (0, 0, ("O1_D",),   LATE_F1),
])
def test_corner_figures_against_hand_calculation(skew_pairs, feedback_pairs, late, expected):
    model = Steps(clock_generator.gates(2, feedback_pairs, skew_pairs), late)
    figures = clock_generator.corner_figures(model, 1 / 64e6, 2, feedback_pairs, skew_pairs, 0.1e-9)
    assert figures == pytest.approx(expected, abs=1e-6)


# ---------------------------------------------------------------------------
# Choice of the lengths
# ---------------------------------------------------------------------------

def one_trial(**clock):
    """The design with one delay-chain and one cross-coupled length, so that one trial decides."""
    data = design(**clock)
    data["clock_generator"].update(delay_lengths_um=[1.0], cross_lengths_um=[1.0], gap_margin=1.0)
    return data


def test_gap_just_reached_and_just_missed():
    best = generator_of(one_trial(), [TT, SLOW, FAST])["trials"][0]["gap"]
    assert best > 0.1
    generator_of(one_trial(gap_ns=best), [TT, SLOW, FAST])
    with pytest.raises(SizingFailure, match=rf"reaches a gap of {best:.3f} ns at best against "
                                            rf"{best + 0.0001:.3f} ns"):
        generator_of(one_trial(gap_ns=round(best + 0.0001, 4)), [TT, SLOW, FAST])


def test_gap_out_of_reach_names_the_gap():
    with pytest.raises(SizingFailure, match=r"the clock generator reaches a gap of -?[0-9.]+ ns at best against "
                                            r"1500\.000 ns"):
        generator_of(design(gap_ns=1000.0), [TT, SLOW, FAST])


@pytest.mark.parametrize("corners", [[TT, SLOW, FAST], [TT, FAST, SLOW]])
def test_least_gap_of_the_corners_in_either_order(corners):
    # tt is the reference in both orders, so the sizes are the same and only the pick can differ
    found = generator_of(one_trial(), corners)
    gaps = {name: figures["gap_ns"] for name, figures in found["figures"].items()}
    assert gaps["fast"] < gaps["tt"] < gaps["slow"]
    assert found["trials"][0]["gap"] == gaps["fast"]

    # just above the gap at fast fails, though tt and slow have more
    generator_of(one_trial(gap_ns=gaps["fast"]), corners)
    with pytest.raises(SizingFailure, match="gap"):
        generator_of(one_trial(gap_ns=round(gaps["fast"] + 0.0001, 4)), corners)


def test_longest_settling_time_in_either_order():
    settle = {}
    for length in (0.75, 1.0):
        data = design()
        data["clock_generator"]["delay_lengths_um"] = [length]
        found = generator_of(data, [TT, SLOW, FAST])
        assert found["delay_length_um"] == length
        settle[length] = min(figures["t_settle_ns"] for figures in found["figures"].values())
    assert settle[0.75] != settle[1.0]
    longest = max(settle, key=settle.get)
    for lengths in ([0.75, 1.0], [1.0, 0.75]):
        data = design()
        data["clock_generator"]["delay_lengths_um"] = lengths
        assert generator_of(data, [TT, SLOW, FAST])["delay_length_um"] == longest


def test_f2d_delay_held_to_delay_ns(monkeypatch):
    # F2d made half as long as F1d: at delay_ns = 0.3 ns only the longest delay chain keeps both
    original = clock_generator.corner_figures

    def short_f2(*arguments):
        figures = original(*arguments)
        figures["delay_f2_ns"] = round(figures["delay_ns"] / 2, 4)
        return figures

    monkeypatch.setattr(clock_generator, "corner_figures", short_f2)
    found = generator_of(design(delay_ns=0.3), [TT, SLOW, FAST])
    assert found["figures"]["tt"]["delay_f2_ns"] >= 0.3


# ---------------------------------------------------------------------------
# Design file
# ---------------------------------------------------------------------------

GENERATOR_KEYS = sorted(tomllib.loads(DESIGN.read_text())["clock_generator"])


def changed_design(folder, key, line):
    """The design file with the [clock_generator] line of key replaced (removed for None)."""
    text = DESIGN.read_text()
    head, section = text.split("[clock_generator]\n", 1)
    section, tail = section.split("\n[", 1)
    pattern = re.compile(rf"^{key}\s*=.*\n", re.MULTILINE)
    assert pattern.search(section + "\n"), key
    section = pattern.sub("" if line is None else line + "\n", section + "\n")
    path = folder / "changed.toml"
    path.write_text(head + "[clock_generator]\n" + section + "[" + tail)
    return path


@pytest.mark.parametrize("key", GENERATOR_KEYS)
def test_design_file_missing_generator_key(tmp_path, key):
    path = changed_design(tmp_path, key, None)
    with pytest.raises(FinsizerError, match=rf"changed\.toml: \[clock_generator\] {key} = None is missing"):
        sizing.read_design(path)


def test_design_file_garbled_generator_value(tmp_path):
    path = changed_design(tmp_path, "fanout", 'fanout = "four"')
    with pytest.raises(FinsizerError, match=r"changed\.toml: \[clock_generator\] fanout = 'four' is missing or "
                                            r"not a number"):
        sizing.read_design(path)


def test_design_file_negative_generator_value(tmp_path):
    path = changed_design(tmp_path, "fanout", "fanout = -4.0")
    with pytest.raises(FinsizerError, match=r"\[clock_generator\] fanout"):
        sizing.read_design(path)


# ---------------------------------------------------------------------------
# The sizing result from the tables
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def result(built_sizing):
    return json.loads(built_sizing.read_text())


def test_generator_cell_matches_its_gates(result):
    cell = result["cells"]["clock_generator"]
    generator = sizing.read_design(DESIGN)["clock_generator"]
    assert (cell["delay_stages"], cell["feedback_pairs"]) == (generator["delay_stages"], generator["feedback_pairs"])
    topology = clock_generator.gates(cell["delay_stages"], cell["feedback_pairs"], generator["skew_pairs"])
    assert {gate: (entry["kind"], entry["output"], tuple(entry["inputs"]))
            for gate, entry in cell["gates"].items()} == topology

    expected = {}
    for gate, (kind, output, inputs) in topology.items():
        expected.update(clock_generator.devices_of(gate, kind, output, inputs))
    assert set(cell["devices"]) == set(expected)
    for name, (model, drain, gate, source, bulk) in expected.items():
        device = cell["devices"][name]
        assert (device["model"], device["d"], device["g"], device["s"], device["b"]) == \
            (model, drain, gate, source, bulk), name


def test_generator_cell_lengths_and_fingers(result):
    cell = result["cells"]["clock_generator"]
    for name, device in cell["devices"].items():
        assert device["l"] in LENGTHS, name
        assert device["finger"] in (1.3, 4.0), name
        assert device["w"] == pytest.approx(device["nf"] * device["finger"]), name

    # chain, cross-coupled and enable lengths as chosen
    for name, device in cell["devices"].items():
        if re.fullmatch(r"D[12]_\d+_[NP]", name):
            assert device["l"] == cell["delay_length_um"], name
        if re.fullmatch(r"N[12]_[NP][AB]", name):
            assert device["l"] == cell["cross_length_um"], name
        if re.fullmatch(r"MC_[NP]", name):
            assert device["l"] == cell["capture_length_um"], name


def test_generator_gaps_at_every_corner(result):
    data = sizing.read_design(DESIGN)
    gap = data["clock"]["gap_ns"]
    predicted = result["cells"]["clock_generator"]["predicted"]
    assert set(predicted) == set(result["clock"]["corners"])
    for name, figures in result["clock"]["corners"].items():
        for key in ("gap_ns", "gap_f1d_f2d_ns", "gap_f2d_f1_ns"):
            assert figures[key] >= gap, (name, key)
        assert figures["gap_ns"] >= gap * data["clock_generator"]["gap_margin"], name
        assert predicted[name]["gap_ns"] == figures["gap_ns"]
