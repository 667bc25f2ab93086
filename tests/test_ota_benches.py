# ---------------------------------------------------------------------------
# test_ota_benches.py   OTA benches on ideal stand-in OTAs
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import ota_settle as bench  # noqa: E402
import runner  # noqa: E402
from runner import BenchError  # noqa: E402

CASES    = Path(__file__).resolve().parent / "cases/ota"
STAND_IN = CASES / "linear_ota.spice"
BRANCH   = CASES / "ideal_branch.spice"
CMFB     = CASES / "ideal_cmfb.spice"
SIZING   = CASES / "sizing.json"

BOLTZMANN = 1.380649e-23
VALUE     = re.compile(r"^(\w+) = (\S+)\s*$")


def run_deck(folder, name, **parameters):
    """Run a deck of benches/ on the stand-in at 1.5 V and 27 C, as signoff would with fc_ota; return its figures."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    overrides = [f".param {key} = {value!r}" for key, value in parameters.items()]
    deck = [lines[0], ".param vdd = 1.5", f'.include "{STAND_IN}"', *overrides, *lines[1:]]
    text = runner.simulate(folder, name, "\n".join(deck) + "\n")
    return {match[1]: float(match[2]) for match in map(VALUE.match, text.splitlines()) if match}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path


# ---------------------------------------------------------------------------
# ota_dc
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain_db", [60.0, 80.0])
def test_gain_of_ideal_stand_ins(folder, gain_db):
    # gm R = 10^(dB/20) at every output; 1.1 mA from vdd at 0 V (0.1 mA more per volt of output)
    figures = run_deck(folder, "ota_dc", ota_gain=10 ** (gain_db / 20))
    points = [name for name in figures if name.startswith("gain_db_")]
    assert len(points) == 13
    for name in points:
        assert figures[name] == pytest.approx(gain_db, abs=0.1), name
    assert figures["gain_min_db"] == pytest.approx(gain_db, abs=0.1)
    assert figures["idd_ma"] == pytest.approx(1.1, abs=1e-4)


def bent_gain_db(output, side, gm=2e-3, gain=1000, bend=1e-5, knee=0.15):
    """Gain at a differential output with a bend on one side: gm over the mean output conductance."""
    g0 = gm / gain
    extra = 2 * bend * max(side * output / 2 - knee, 0)
    return 20 * math.log10(gm / ((2 * g0 + extra) / 2))


@pytest.mark.parametrize("side", [1, -1])
def test_least_gain_in_either_order(folder, side):
    # the gain falls towards one end: -2.5 dB at 0.5 V, more at 0.6 V, which lies outside the range
    bends = {"ota_bend_p": 1e-5, "ota_bend_n": 0} if side > 0 else {"ota_bend_p": 0, "ota_bend_n": 1e-5}
    figures = run_deck(folder, "ota_dc", **bends)
    end, beyond = ("p0p5", "p0p6") if side > 0 else ("m0p5", "m0p6")
    assert figures[f"gain_db_{end}"] == pytest.approx(bent_gain_db(0.5 * side, side), abs=0.01)
    assert figures[f"gain_db_{beyond}"] == pytest.approx(bent_gain_db(0.6 * side, side), abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(bent_gain_db(0.5 * side, side), abs=0.01)
    assert figures["gain_min_db"] > figures[f"gain_db_{beyond}"] + 1


# ---------------------------------------------------------------------------
# ota_ac
# ---------------------------------------------------------------------------

def two_pole(gm, gain, load, pole2):
    """(unity-gain frequency, phase margin) of gain/((1 + s/p1)(1 + s/p2)), p1 from gm/gain and the load."""
    pole1 = gm / gain / (2 * math.pi * load)
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / pole1) / math.hypot(1, middle / pole2)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def test_gbw_and_phase_margin(folder):
    # 2.5 mS into 2 pF is 199 MHz alone; the second pole at 400 MHz brings it to 181 MHz at 65.7 degrees
    figures = run_deck(folder, "ota_ac", ota_gm=2.5e-3, ota_pole2=400e6)
    frequency, margin = two_pole(2.5e-3, 1000, 2e-12, 400e6)
    assert figures["gbw_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)


# ---------------------------------------------------------------------------
# ota_slew
# ---------------------------------------------------------------------------

# each output carries 2 pF and the 0.25 pF feedback capacitor in series with the 0.25 pF input capacitor
SLEW_LOAD = 2e-12 + 0.125e-12


def test_slew_rate_of_a_current_limit(folder):
    # 100 uA a side: 2 x 100 uA / 2.125 pF = 94.1 V/us each way
    figures = run_deck(folder, "ota_slew", ota_gm=20e-3, ota_gain=1e5, ota_irise=100e-6, ota_ifall=100e-6)
    expected = 2 * 100e-6 / SLEW_LOAD / 1e6
    for name in ("slew_rise_vus", "slew_fall_vus", "slew_vus"):
        assert figures[name] == pytest.approx(expected, rel=0.01), name


@pytest.mark.parametrize("rise, fall", [(150e-6, 100e-6), (100e-6, 150e-6)])
def test_unequal_limits_in_both_orders(folder, rise, fall):
    figures = run_deck(folder, "ota_slew", ota_gm=20e-3, ota_gain=1e5, ota_irise=rise, ota_ifall=fall)
    assert figures["slew_rise_vus"] == pytest.approx(2 * rise / SLEW_LOAD / 1e6, rel=0.01)
    assert figures["slew_fall_vus"] == pytest.approx(2 * fall / SLEW_LOAD / 1e6, rel=0.01)
    assert figures["slew_vus"] == pytest.approx(2 * min(rise, fall) / SLEW_LOAD / 1e6, rel=0.01)


# ---------------------------------------------------------------------------
# ota_noise
# ---------------------------------------------------------------------------

def test_input_noise_of_a_resistor(folder):
    # 10 kohm at 27 C: sqrt(4 k T R) = 12.87 nV/rtHz, times sqrt(199 kHz) = 5.743 uVrms
    figures = run_deck(folder, "ota_noise", ota_rnoise=10e3)
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * (200e3 - 1e3)) * 1e6
    assert figures["noise_uvrms"] == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------------------
# ota_settle: sizing result
# ---------------------------------------------------------------------------

def test_timing_of_the_sizing_result():
    parameters = bench.read_sizing(SIZING)
    assert parameters == pytest.approx({"delay": 0.3e-9, "edge": 0.15e-9, "tnol": 0.55e-9})


def test_unchecked_fractions_of_every_point():
    # -0.75 V from -0.85 V reaching 0.9 of it, and a point whose output never moved, read before any check
    records = {(-0.85, 1, 0.75): record(-0.75, fraction=0.9, start=-0.85, drift=0.1),
               (0.0, 0, 0.1): record(0.0, start=0.0)}
    assert bench.unchecked(records) == ["unchecked_m0p85_m0p75 = 0.90000000", "unchecked_0p00_p0p10 = nan"]


@pytest.mark.parametrize("old, new, message", [
    ('"tt": {', '"typ": {', r"sizing.json: no clock timing of corner tt"),
    ('"t_nol_ns": 0.55', '"t_nol_ns": 0.44', r"t_nol 0.44 ns below delay 0.3 ns plus edge 0.15 ns"),
])
def test_bad_sizing_values_fail(tmp_path, old, new, message):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text().replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        bench.read_sizing(path)


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(BenchError, match=r"first_integrator.json: no sizing result \(run finsizer size first\)"):
        bench.read_sizing(tmp_path / "first_integrator.json")


# ---------------------------------------------------------------------------
# ota_settle: output of the runs
# ---------------------------------------------------------------------------

def record(step, fraction=0.99, start=0.0, drift=0.0, cm_peak=0.001):
    """Printed values of one point whose output moves by step and reaches fraction of it at T_settle."""
    return {"v_start": start, "v_settle": start + fraction * step, "v_check": start + step - drift,
            "v_final": start + step, "cm_peak": cm_peak}


def settle_log(change=None):
    """The output of the settle run, each point's record from change(point) or a plain one."""
    lines = ["Circuit: ota_settle", ""]
    for index, (start, bit, step) in enumerate(bench.points()):
        values = (change or (lambda point: {}))((start, bit, step))
        values = record(bench.output_step(bit, step), start=start) | values
        lines += [f"point = {index:.10e}"] + [f"{name} = {values[name]:.10e}" for name in bench.RECORD[1:]]
    return "\n".join(lines) + "\n"


def test_read_settle_names_every_point():
    records = bench.read_settle(settle_log(), Path("ota_settle.log"))
    assert len(records) == 42
    settled = bench.fractions(records, Path("ota_settle.log"))
    assert settled[-0.85, -0.75] == pytest.approx(0.99) and settled[0.85, 0.1] == pytest.approx(0.99)


@pytest.mark.parametrize("old, new, message", [
    ("v_settle = -9.4900000000e-01", "v_settle = -9.49OOe-01", r"line 5: v_settle = '-9.49OOe-01' is not a number"),
    ("v_final = -9.5000000000e-01", "v_final -9.5000000000e-01",
     r"line 7: 'v_final -9.5000000000e-01' is not 'name = value'"),
    ("point = 1.0000000000e+00", "point = 2.0000000000e+00", r"point = 2 where point 1 was to come"),
    ("cm_peak = 1.0000000000e-03\npoint = 4", "point = 4", r"line \d+: point where cm_peak was to come"),
    ("v_start = -8.5000000000e-01", "v_start = nan", r"line 4: v_start = nan is not a finite number"),
])
def test_garbled_settle_output_fails(old, new, message):
    text = settle_log()
    assert old in text
    with pytest.raises(BenchError, match=rf"ota_settle.log: {message}"):
        bench.read_settle(text.replace(old, new, 1), Path("ota_settle.log"))


def test_truncated_settle_output_fails():
    text = "\n".join(settle_log().splitlines()[:-3])
    with pytest.raises(BenchError, match="the output ends after line 251; v_check was still to come"):
        bench.read_settle(text, Path("ota_settle.log"))


@pytest.mark.parametrize("drift, fails", [(0.99 * bench.FINAL_TOLERANCE, False), (1.01 * bench.FINAL_TOLERANCE, True)])
def test_final_value_must_hold(drift, fails):
    # 0.5 V step from -0.85 V with d = 0: still moving by 1.01 times the tolerance of it is too much
    def change(point):
        return {"v_check": point[0] + 0.5 - drift * 0.5} if point == (-0.85, 0, 0.5) else {}

    records = bench.read_settle(settle_log(change), Path("ota_settle.log"))
    if fails:
        moved = f"{0.5 * drift:+.3e}".replace("+", r"\+")
        with pytest.raises(BenchError, match=rf"start -0.85 V, step \+0.50 V: the output still moved by {moved} V"):
            bench.fractions(records, Path("ota_settle.log"))
    else:
        bench.fractions(records, Path("ota_settle.log"))


def test_output_that_did_not_step_fails():
    def change(point):
        return record(0.01, start=point[0]) if point == (0.0, 1, 0.3) else {}

    records = bench.read_settle(settle_log(change), Path("ota_settle.log"))
    with pytest.raises(BenchError, match=r"start \+0.00 V, step -0.30 V: the output moved by \+0.010000 V, not near"):
        bench.fractions(records, Path("ota_settle.log"))


@pytest.mark.parametrize("ratio, near", [(0.501, True), (0.499, False), (1.499, True), (1.501, False)])
@pytest.mark.parametrize("point", [(0.0, 1, 0.3), (0.85, 0, 0.75)])
def test_step_just_inside_and_just_past_each_end_of_the_range(point, ratio, near):
    # the output moves by 0.501, 0.499, 1.499 or 1.501 of a nominal step down and of one up
    assert bench.STEP_RANGE == (0.5, 1.5)
    nominal = bench.output_step(point[1], point[2])

    def change(seen):
        return record(ratio * nominal, start=point[0]) if seen == point else {}

    records = bench.read_settle(settle_log(change), Path("ota_settle.log"))
    if near:
        assert bench.fractions(records, Path("ota_settle.log"))[point[0], nominal] == pytest.approx(0.99)
    else:
        message = f"start {point[0]:+.2f} V, step {nominal:+.2f} V: the output moved by {ratio * nominal:+.6f} V"
        with pytest.raises(BenchError, match=re.escape(message)):
            bench.fractions(records, Path("ota_settle.log"))


@pytest.mark.parametrize("worse", [(-0.85, 1, 0.75), (0.85, 0, 0.75)])
def test_largest_unsettled_and_excursion_in_either_order(worse):
    # one 0.75 V step leaves 0.3 % and 12 mV, the other largest steps 0.1 % and 5 mV
    def change(point):
        fraction, cm_peak = (0.997, 0.012) if point == worse else (0.999, 0.005)
        return record(bench.output_step(point[1], point[2]), fraction=fraction, start=point[0], cm_peak=cm_peak)

    records = bench.read_settle(settle_log(change), Path("ota_settle.log"))
    lines = bench.figures(bench.fractions(records, Path("ota_settle.log")), records, {0.0: 60.0})
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["unsettled_largest"]) == pytest.approx(0.003, rel=1e-6)
    assert float(figures["cm_excursion_mv"]) == pytest.approx(12.0)
    name = f"settled_{bench.volts(worse[0])}_{bench.volts(bench.output_step(worse[1], 0.75))}"
    assert float(figures[name]) == pytest.approx(0.997)


def test_missing_gain_point_fails():
    text = "\n".join(f"{bench.gain_name(value)} = 60" for value in bench.GAIN_POINTS if value != 0.8)
    with pytest.raises(BenchError, match="ota_dc.log: no line 'gain_db_p0p8 = number'"):
        bench.read_gain(text, Path("ota_dc.log"))


def test_curves_in_the_formats_of_the_modulator(tmp_path):
    settled = {(start, bench.output_step(bit, step)): 0.99 for start, bit, step in bench.points()}
    gain = {value: 60.0 - abs(value) for value in bench.GAIN_POINTS}
    fractions_path, gain_path = bench.write_curves(tmp_path, settled, gain)

    rows = [line.split() for line in fractions_path.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 42 and all(len(row) == 3 for row in rows)
    assert rows[0] == ["-0.85", "-0.75", "0.99000000"] and rows[-1] == ["+0.85", "+0.75", "0.99000000"]
    rows = [line.split() for line in gain_path.read_text().splitlines() if not line.startswith("#")]
    assert [float(row[0]) for row in rows] == sorted(bench.GAIN_POINTS)
    assert rows[0] == ["-1.0", "59.0000"]


# ---------------------------------------------------------------------------
# ota_settle: the modulator and ngspice
# ---------------------------------------------------------------------------

def fake_modulator(folder, monkeypatch, text, code=0):
    script = folder / "modulator.py"
    script.write_text(f"import sys\nsys.stdout.write({text!r})\nsys.exit({code})\n")
    monkeypatch.setattr(bench, "MODULATOR", [sys.executable, str(script)])


@pytest.mark.parametrize("text, code, message", [
    ("loop_sfdr_db = 80.1\nloop_sndr_db = 85.2\n", 0, "the modulator printed no line 'loop_peak_v = number'"),
    ("loop_sfdr_db = 80.1\nloop_sndr_db = 85.2\nloop_peak_v = 0.9O\n", 0, r"loop_peak_v = '0.9O' is not a number"),
    ("", 1, "the modulator exited with 1: no message"),
])
def test_failed_modulator_fails(tmp_path, monkeypatch, text, code, message):
    fake_modulator(tmp_path, monkeypatch, text, code)
    with pytest.raises(BenchError, match=message):
        bench.loop(tmp_path / "fractions.txt", tmp_path / "gain.txt")


def environment(folder, monkeypatch, netlist):
    header = folder / "header.spice"
    header.write_text(".param vdd = 1.5\n.temp 27\n")
    (folder / "run").mkdir()
    (folder / "build/sizing").mkdir(parents=True)
    (folder / "build/sizing/first_integrator.json").write_text(SIZING.read_text())
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder / "run"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.chdir(folder)


@pytest.mark.parametrize("form, step", [("full", "2e-11"), ("short", "8e-11")])
def test_longest_step_of_each_form(form, step):
    # the deck's body holds no step of its own, so the form's is the one
    parameters = bench.read_sizing(SIZING) | {"tmax": bench.FORMS[form]}
    deck = bench.settle_deck(SIZING, SIZING, [SIZING], parameters, (0.85,), 28)
    assert [line for line in deck.splitlines() if line.startswith(".param tmax")] == [f".param tmax = {step}"]
    assert "compose starts values 0.85 0" in deck and "let k = 28" in deck and "while i < 1" in deck


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    binary = tmp_path / "bin/ngspice"
    binary.parent.mkdir()
    binary.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1.045e-08' >&2\n")
    binary.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary.parent}:{os.environ['PATH']}")
    environment(tmp_path, monkeypatch, STAND_IN)
    assert bench.main(["--branch", str(BRANCH)]) == 1
    assert "ota_settle_0.err: ngspice reported 'doAnalyses: TRAN:  Timestep too small" in capsys.readouterr().err


def test_missing_branch_netlist_fails(tmp_path, monkeypatch, capsys):
    environment(tmp_path, monkeypatch, STAND_IN)
    assert bench.main([]) == 1
    assert "build/spice/sampling_branch.spice: no such netlist" in capsys.readouterr().err


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# ota_settle: linear stand-in with ideal switches (about 8 s)
# ---------------------------------------------------------------------------

def settled_by_hand(gm, gain, time, cs=2.0, cp=0.4, ci=4.0, load=0.7):
    """Settled fraction of a single-pole OTA at a time after the step, loads in pF.

    The summing node carries only capacitors, so the output settles with one
    time constant, tau = (load + Ci (1 - beta))/(gm beta + gm/gain), from the
    kick through Cs and Ci that it takes the instant the bottom plate moves."""
    total = cs + cp + ci
    beta = ci / total
    tau = (load + ci * (1 - beta)) * 1e-12 / (gm * beta + gm / gain)
    kick = ci / (load + ci) * cs / (total - ci ** 2 / (load + ci))
    final = -gm * cs / total / (gm * beta + gm / gain)
    return 1 - (1 - kick / final) * math.exp(-time / tau)


def test_settling_of_a_linear_stand_in(tmp_path, monkeypatch, capsys):
    # gm 1.76 mS and gain 1000 give tau = 2.0 ns with 0.7 pF of load and CMFB, and 1 - f = 0.0846.
    # The ideal switches move the bottom plate within the first 30 ps of F2's
    # 150 ps edge, so the step is taken as starting with the edge.
    # A CM offset of 40 mV in the stand-in's vcmfb sets the outputs 40 mV x gcm/(gcm + go) above vcm.
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN.read_text() + ".param ota_gm = 1.76m ota_cm_offset = 0.04\n")
    environment(tmp_path, monkeypatch, netlist)
    fake_modulator(tmp_path, monkeypatch, "loop_sfdr_db = 80.1\nloop_sndr_db = 85.2\nloop_peak_v = 0.9\n")

    assert bench.main(["--form", "short", "--branch", str(BRANCH), "--branch", str(CMFB)]) == 0, \
        capsys.readouterr().err
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert all((tmp_path / f"run/ota_settle_{k}.sp").read_text().count(".param tmax = 8e-11") == 1 for k in range(3))
    expected = 1 - settled_by_hand(1.76e-3, 1000, 6.3e-9 + 0.15e-9)
    for name in ("settled_0p00_m0p75", "settled_0p00_p0p10"):
        assert 1 - figures[name] == pytest.approx(expected, rel=0.03), name
    assert figures["unsettled_largest"] == pytest.approx(expected, rel=0.1)
    assert figures["cm_excursion_mv"] == pytest.approx(40 * 1e-3 / (1e-3 + 1.76e-6), rel=0.02)
    assert figures["gain_db_m1p0"] == pytest.approx(60.0, abs=0.01)
    assert figures["loop_peak_v"] == 0.9
    assert len([name for name in figures if name.startswith("settled_")]) == 42
