# ---------------------------------------------------------------------------
# test_sampler_bench.py   Runner of sampler_sfdr and sampler_ref
# ---------------------------------------------------------------------------

import math
import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sampler_sfdr as bench  # noqa: E402
import runner  # noqa: E402
from runner import BenchError  # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases/sampler"
SIZING = CASES / "sizing.json"
IDEAL  = CASES / "ideal_branch.spice"
SHORT_FLOOR_DB = 100            # dB; the linear stand-in gave 108.5 dB in the short form and above 130 dB in the full one

# stand-ins of the cells that the runner's clock generator run includes
STAND_INS = {"clock_generator": "ideal_generator.spice", "sampling_branch": "ideal_branch.spice",
             "tgate_in": "ideal_gates.spice", "tgate_ref": "ideal_gates.spice", "sc_cmfb": "ideal_cmfb.spice"}


def printed(name, value):
    return f"{name} = {value:.10e}"


def sfdr_log(periods=4, capacitances=(2.0, 2.0)):
    """The output of the two runs as the deck prints it, with charges that fall by 0.1 pC a period."""
    lines = ["Circuit: sampler_sfdr", ""]
    for bit, capacitance in zip(bench.BITS, capacitances):
        lines += ["No. of Data Rows : 1000", printed("bit", bit), printed("cs_pf", capacitance)]
        for k in range(periods):
            lines += [printed("k", k), printed("charge_p", 1.0 - 0.1 * k), printed("charge_n", -1.0 + 0.1 * k)]
    return "\n".join(lines) + "\n"


def ref_log(records, capacitance=2.0, lead_in=1, wells=bench.WELLS, junctions=bench.JUNCTIONS):
    """The output of the real-reference run; records are (bit, vin_p, vin_n, charge_p, charge_n)."""
    lines = [printed("cs_pf", capacitance), printed("periods", len(records)), printed("lead_in", lead_in)]
    for k, record in enumerate(records):
        lines.append(printed("k", k))
        lines += [printed(name, value) for name, value in zip(("bit", "vin_p", "vin_n", "charge_p", "charge_n"), record)]
    lines += [printed("idd_mean_ua", 3.5), printed("idd_peak_ua", 585.0)]
    lines += [f"well xin_p pw a {index}" for index in range(wells)]
    lines += [f"junction xr1_p xmn source {-index}e-09" for index in range(junctions)]
    return "\n".join(lines) + "\n"


def schematic_netlist(drop=None):
    """A netlist with the schematic's instance names, less one device."""
    lines = []
    for cell in ("tgate_in", "tgate_ref"):
        lines.append(f".subckt {cell} a b en enb vdd vss")
        for device, kind in bench.GATE_DEVICES.items():
            if device != drop:
                lines.append(f"{device.upper()} a en b {'pw' if kind == 'nfet' else 'nw'} sky130_fd_pr__{kind}_01v8_lvt L=0.35 W=1 nf=1 "
                             "ad='int((nf+1)/2) * W/nf * 0.29'")
        lines.append(".ends")
    lines.append(".subckt sampling_branch inp inn refp refn vcmi sump sumn f1 f1b f1d f1db f2 f2b f2d1 f2d1b "
                 "f2d2 f2d2b vdd vss")
    lines += [f"{gate.upper()} a b en enb vdd vss {cell}" for gate, cell in bench.GATES.items()]
    lines += [f"{switch.upper()} d g s b sky130_fd_pr__{kind}_01v8_lvt L=0.35\n+ W=90 nf=18"
              for switch, kind in bench.SWITCHES.items()]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Sizing result
# ---------------------------------------------------------------------------

def phases(**changes):
    """Timing of the ten phases, (start, rise, flat, fall) in s: rises 0.15 ns, falls 0.20 ns, f2 0.12/0.30 ns."""
    timing = {name: (0.0, 0.15e-9, 7e-9, 0.2e-9) for name in bench.clock_gen.PHASES}
    timing["f2"] = (0.5e-9, 0.12e-9, 6e-9, 0.3e-9)
    timing.update(changes)
    return timing


def test_timing_of_a_corner():
    # 3 + 64 periods of 15.625 ns; 1 MHz; the step follows the shortest simulated edge
    parameters = bench.read_sizing(SIZING, "tt")
    assert parameters["period"] == pytest.approx(15.625e-9)
    assert parameters["fin"] == pytest.approx(1e6)
    clocked = bench.with_clocks(parameters, phases(), 15.625e-9)
    assert clocked["edge"] == pytest.approx(0.12e-9)
    assert clocked["tmax"] == pytest.approx(0.12e-9)


def test_step_of_each_form():
    # the full form steps no further than the shortest edge, the short form 16 of them
    parameters = bench.read_sizing(SIZING, "tt")
    for form, edges in (("full", 1), ("short", 16)):
        clocked = bench.with_clocks(parameters, phases(), 15.625e-9, bench.FORMS[form]["edges"])
        assert clocked["tmax"] == pytest.approx(0.12e-9 * edges)


def test_clock_of_another_period_fails():
    parameters = bench.read_sizing(SIZING, "tt")
    with pytest.raises(BenchError, match="the clock generator ran at 1.6e-08 s, the sizing result gives 1.5625e-08 s"):
        bench.with_clocks(parameters, phases(), 16e-9)
    assert parameters["periods"] == 67
    assert parameters["w_cs"] == 22.21


@pytest.mark.parametrize("phase, ramp", [("f1", "rise"), ("f2", "fall"), ("f2", "rise"), ("f1", "fall")])
def test_step_follows_the_least_edge_of_any_phase(phase, ramp):
    # one of the rises or falls of f1 and f2 made 0.09 ns
    timing = {name: list(value) for name, value in phases().items()}
    timing[phase][1 if ramp == "rise" else 3] = 0.09e-9
    clocked = bench.with_clocks(bench.read_sizing(SIZING, "tt"), {name: tuple(value) for name, value in timing.items()},
                                15.625e-9)
    assert clocked["edge"] == pytest.approx(0.09e-9, rel=1e-12)
    assert clocked["tmax"] == pytest.approx(0.09e-9, rel=1e-12)


@pytest.mark.parametrize("timing, message", [
    (phases(f1=(0.0, math.nan, 7e-9, 0.2e-9)), "gives f1 the edges"),
    (phases(f2=(0.5e-9, 0.12e-9, 6e-9, math.nan)), "gives f2 the edges"),
    (phases(f2d1=(0.5e-9, 0.0, 6e-9, 0.3e-9)), "gives f2d1 the edges"),
    ({}, "has no phase f1"),
    ({name: value for name, value in phases().items() if name != "f2d2b"}, "has no phase f2d2b"),
], ids=["nan_first", "nan_second", "zero", "none", "one_missing"])
def test_garbled_or_missing_edges_fail(timing, message):
    with pytest.raises(BenchError, match=message):
        bench.with_clocks(bench.read_sizing(SIZING, "tt"), timing, 15.625e-9)


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(BenchError, match=r"first_integrator.json: no sizing result \(run finsizer size first\)"):
        bench.read_sizing(tmp_path / "build/sizing/first_integrator.json", "tt")


def test_missing_corner_fails():
    with pytest.raises(BenchError, match=r"sizing.json: clock.corners has no corner 'ff_cold' \(it has tt, ss_cold\)"):
        bench.read_sizing(SIZING, "ff_cold")


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text()[:300])
    with pytest.raises(BenchError, match="sizing.json: not a readable JSON sizing result"):
        bench.read_sizing(path, "tt")


@pytest.mark.parametrize("old, new, message", [
    ('"period_ns": 15.625', '"period_ns": "15.625"', r"clock.period_ns = '15.625' is not a positive number"),
    ('"frequency_mhz": 1.0', '"frequency_mhz": 1.1', r"tone.frequency_mhz = 1.1 makes 1.1 cycles in 64 periods"),
    ('"samples": 64', '"samples": 63', r"tone.samples = 63, but the FFT takes 64"),
])
def test_bad_sizing_values_fail(tmp_path, old, new, message):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text().replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        bench.read_sizing(path, "tt")


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in capsys.readouterr().err


def test_main_without_sizing_fails(monkeypatch, capsys, tmp_path):
    for name in bench.ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.chdir(tmp_path)
    assert bench.main(["ref"]) == 1
    assert "build/sizing/first_integrator.json: no sizing result" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def test_read_sfdr():
    capacitance, periods = bench.read_sfdr(sfdr_log(), Path("sampler_sfdr.log"), 4)
    assert capacitance == 2.0
    assert periods[0][3] == pytest.approx((0.7, -0.7))
    assert sorted(periods) == [0, 1] and sorted(periods[1]) == [0, 1, 2, 3]


@pytest.mark.parametrize("old, new, message", [
    ("charge_p = 9.0000000000e-01", "charge_p = 9.00000O0000e-01", r"line 10: charge_p = '9.00000O0000e-01' is not a number"),
    ("charge_n = -9.0000000000e-01", "charge_n -9.0000000000e-01", r"line 11: 'charge_n -9.0000000000e-01' is not 'name = value'"),
    ("k = 1.0000000000e+00", "k = 2.0000000000e+00", r"k = 2, not 1"),
    ("bit = 0.0000000000e+00", "bit = 1.0000000000e+00", r"bit = 1, not 0"),
])
def test_garbled_sfdr_output_fails(old, new, message):
    with pytest.raises(BenchError, match=rf"sampler_sfdr.log: {message}"):
        bench.read_sfdr(sfdr_log().replace(old, new, 1), Path("sampler_sfdr.log"), 4)


def test_truncated_sfdr_output_fails():
    text = "\n".join(sfdr_log().splitlines()[:-2])
    with pytest.raises(BenchError, match="the output ends after line 30; charge_p was still to come"):
        bench.read_sfdr(text, Path("sampler_sfdr.log"), 4)


def test_changed_mismatch_sample_fails():
    with pytest.raises(BenchError, match="Cs = 2.0 pF with d = 1 but 2.0001 pF with d = 0"):
        bench.read_sfdr(sfdr_log(capacitances=(2.0, 2.0001)), Path("sampler_sfdr.log"), 4)


@pytest.mark.parametrize("offset, agrees", [(+0.9e-9, True), (-0.9e-9, True), (+1.1e-9, False), (-1.1e-9, False)])
def test_mismatch_sample_just_inside_and_just_past_the_agreement(offset, agrees):
    # Cs of the d = 0 run off the d = 1 run's 2 pF by 0.9e-9 or 1.1e-9 of it, up and down, against 1e-9
    text = sfdr_log(capacitances=(2.0, 2.0 * (1 + offset)))
    assert bench.CS_AGREEMENT == 1e-9
    if agrees:
        assert bench.read_sfdr(text, Path("sampler_sfdr.log"), 4)[0] == 2.0
    else:
        with pytest.raises(BenchError, match="so the runs are not the same circuit"):
            bench.read_sfdr(text, Path("sampler_sfdr.log"), 4)


def fake_ngspice(folder, script):
    binary = folder / "bin/ngspice"
    binary.parent.mkdir()
    binary.write_text("#!/bin/sh\n" + script)
    binary.chmod(0o755)
    return binary.parent


@pytest.mark.parametrize("script, message", [
    ("echo 'doAnalyses: TRAN:  Timestep too small; time = 8.1e-09' >&2\n",
     r"run.err: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 8.1e-09'"),
    ("echo 'Warning: upper limit 27749 should be 27748'\n", r"run.log: ngspice reported 'Warning: upper limit 27749"),
    ("exit 3\n", r"run.sp: ngspice exited with 3"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, script)}:{os.environ['PATH']}")
    with pytest.raises(BenchError, match=message):
        runner.simulate(tmp_path, "run", "run\n.end\n")


# ---------------------------------------------------------------------------
# Real references
# ---------------------------------------------------------------------------

def settled(bit, vin_p, capacitance=2.0, gain=1.0, offset=0.0):
    """One ideal record: each side moves gain Cs (Vref - Vin) plus offset, in pC."""
    vin_n = 1.5 - vin_p
    ref_p, ref_n = (1.25, 0.25) if bit else (0.25, 1.25)
    return (bit, vin_p, vin_n, gain * capacitance * (ref_p - vin_p) + offset,
            gain * capacitance * (ref_n - vin_n) + offset)


# the levels of the deck, d alternating
TAIL = [settled(int(k % 2 == 0), level) for k, level in enumerate((0.5, 0.625, 0.75, 0.875, 1.0) * 2)]


def charge_error(lines, name="charge_error_pct"):
    return float(next(line for line in lines if line.startswith(name + " ")).split(" = ")[1])


@pytest.mark.parametrize("charge_p, charge_n, side", [(1.002, -1.001, "p"), (1.001, -1.002, "n")])
def test_worst_charge_error_in_either_order(charge_p, charge_n, side):
    # d = 1, vin 0.75 V on both sides: Cs (Vref - Vin) = +1 pC on sump and -1 pC on sumn; the worse is 0.2 %
    records = [(1, 0.75, 0.75, 1.0, -1.0), (1, 0.75, 0.75, charge_p, charge_n), (0, 0.5, 1.0, -0.5, 0.5)] + TAIL
    lines = bench.read_ref(ref_log(records), Path("sampler_ref.log"), junctions=True)
    assert charge_error(lines) == pytest.approx(0.2, abs=1e-6)
    assert f"worst charge error in period 1, side {side}" in lines
    assert charge_error(lines, "charge_error_diff_pct") == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.003, 0.001), (0.001, 0.003)])
def test_largest_differential_error_in_an_early_or_a_late_period(early, late):
    # the first counted period (ideal difference 2 pC) and the last (1 pC) miss
    # it by 0.3 % and 0.1 % of it, in either order; the largest is reported
    first, last = settled(1, 0.75), settled(0, 0.5)
    first = first[:3] + (first[3] + 2.0 * early, first[4])
    last = last[:3] + (last[3] + 1.0 * late, last[4])
    records = [settled(1, 0.75), first] + TAIL + [last]
    lines = bench.read_ref(ref_log(records), Path("sampler_ref.log"), junctions=False)
    assert charge_error(lines, "charge_error_diff_pct") == pytest.approx(0.3, abs=1e-6)


def test_lead_in_is_left_out_of_the_charge_error():
    # d = 0 sends sump to refn: Cs (0.25 - 0.5) = -0.5 pC, here 0.05 % off after a lead-in 10 % off
    records = [(1, 0.75, 0.75, 1.1, -1.1), (0, 0.5, 1.0, -0.50025, 0.5)] + TAIL
    lines = bench.read_ref(ref_log(records), Path("sampler_ref.log"), junctions=False)
    assert charge_error(lines) == pytest.approx(0.05, abs=1e-6)
    assert charge_error(lines, "charge_error_diff_pct") == pytest.approx(0.025, abs=1e-6)
    assert not any(line.startswith("junction_") for line in lines)


def test_linearity_leaves_out_gain_offset_and_dac_levels():
    # 2 % low, 50 fC on each side and 5 fC more on the refp side: all linear in a one-bit loop
    records = [settled(int(k % 2 == 0), level, gain=0.98, offset=0.05) for k, level in
               enumerate((0.5, 0.5, 0.625, 0.75, 0.875, 1.0) * 2)]
    records = [record[:3] + (record[3] + 0.005 * record[0], record[4] + 0.005 * (1 - record[0])) for record in records]
    lines = bench.read_ref(ref_log(records), Path("sampler_ref.log"), junctions=False)
    assert charge_error(lines, "charge_linearity_pct") == pytest.approx(0.0, abs=1e-6)
    assert charge_error(lines, "charge_gain") == pytest.approx(0.98, abs=1e-6)
    assert charge_error(lines) > 2.0


@pytest.mark.parametrize("period", [3, 8])
def test_linearity_finds_a_charge_lost_at_one_level(period):
    # 3 fC lost on sump in one counted period of eleven: the three-term fit
    # absorbs a part of it, and between 2 fC and 3 fC stay, 0.1 % to 0.15 %
    # of Cs x 1 V = 2 pC
    records = [settled(int(k % 2 == 0), level) for k, level in enumerate((0.5, 0.5, 0.625, 0.75, 0.875, 1.0) * 2)]
    records[period] = records[period][:3] + (records[period][3] - 0.003, records[period][4])
    lines = bench.read_ref(ref_log(records), Path("sampler_ref.log"), junctions=False)
    assert 0.1 < charge_error(lines, "charge_linearity_pct") < 0.15


def test_linearity_needs_levels_and_both_bits():
    records = [settled(1, 0.75)] * 6
    with pytest.raises(BenchError, match="too few input levels and bits"):
        bench.read_ref(ref_log(records), Path("sampler_ref.log"), junctions=False)


def test_ref_figures_are_named_by_gate_and_junction():
    lines = bench.read_ref(ref_log([(1, 0.75, 0.75, 1.0, -1.0)] * 2 + TAIL), Path("sampler_ref.log"), junctions=True)
    assert "well_xin_p_pw_a_mv = 3" in lines
    assert "junction_xr1_p_xmn_source_ua = -3e-09" in lines
    assert "idd_peak_ua = 585" in lines


@pytest.mark.parametrize("change, message", [
    ({"junctions": bench.JUNCTIONS - 1}, "87 junction peaks printed, not 88"),
    ({"wells": bench.WELLS + 1}, "25 well peaks printed, not 24"),
])
def test_missing_peaks_fail(change, message):
    with pytest.raises(BenchError, match=message):
        bench.read_ref(ref_log([(1, 0.75, 0.75, 1.0, -1.0)] * 2 + TAIL, **change), Path("sampler_ref.log"), junctions=True)


@pytest.mark.parametrize("old, new, message", [
    ("well xin_p pw a 2", "well xin_p pw a nan", r"'well xin_p pw a nan' does not give a peak"),
    ("charge_n = -1.0000000000e+00", "charge_n = nan", r"a printed value is not a number"),
])
def test_garbled_ref_output_fails(old, new, message):
    text = ref_log([(1, 0.75, 0.75, 1.0, -1.0)] * 2 + TAIL).replace(old, new, 1)
    with pytest.raises(BenchError, match=message):
        bench.read_ref(text, Path("sampler_ref.log"), junctions=True)


def test_schematic_netlist_has_every_probed_device():
    assert bench.missing_devices(schematic_netlist()) is None


@pytest.mark.parametrize("text, reason", [
    (schematic_netlist(drop="xmpr"), "no device xmpr (pfet_01v8_lvt) in tgate_in"),
    (IDEAL.read_text(), "no device xmn (nfet_01v8_lvt) in tgate_in"),
    ("", "no subcircuit sampling_branch"),
])
def test_netlist_without_the_devices_is_named(text, reason):
    assert bench.missing_devices(text) == reason


def test_wells_of_a_flat_netlist_are_found_by_their_labels():
    text = ("X0 bp_p f1d inp xin_p_pw sky130_fd_pr__nfet_01v8_lvt w=4.65 l=0.35\n"
            + "".join(f"X{index} a g b {gate}_{well} sky130_fd_pr__nfet_01v8_lvt\n"
                      for index, (gate, well) in enumerate((gate, well) for gate in bench.GATES for well in ("pw", "nw"))))
    assert bench.well_nets(".subckt sampling_branch inp inn\n" + text + ".ends\n") == (1, None)


def test_wells_of_the_schematic_are_found_in_the_gates():
    assert bench.well_nets(schematic_netlist()) == (0, None)


def test_netlist_without_wells_is_named():
    text = schematic_netlist().replace("a en b nw", "a en b vdd")
    assert bench.well_nets(text)[1] == ("neither the nets xin_p_pw and xin_p_nw nor an instance xin_p of tgate_in "
                                         "with nets pw and nw")


# ---------------------------------------------------------------------------
# Runs of the linear stand-in (a few seconds each)
# ---------------------------------------------------------------------------

def run_stand_in(tmp_path, monkeypatch, capsys, mode, section="tt", form=()):
    """Run the runner on the stand-in branch at tt, 27 C, 1.5 V; return its exit code and figures."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{library}" {section}\n.option seed=3\n.temp 27\n.param vdd=1.5\n')
    (tmp_path / "build/sizing").mkdir(parents=True)
    shutil.copy(SIZING, tmp_path / "build/sizing/first_integrator.json")
    (tmp_path / "build/spice").mkdir(parents=True)
    for cell, name in STAND_INS.items():
        shutil.copy(CASES / name, tmp_path / f"build/spice/{cell}.spice")
    (tmp_path / "run").mkdir()
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": IDEAL,
                   "SIGNOFF_DIR": tmp_path / "run"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.chdir(tmp_path)

    code = bench.main(([] if mode == "sfdr" else [mode]) + list(form))
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, output


def test_floor_of_the_bench(tmp_path, monkeypatch, capsys):
    # Cs = 2 x 2 fF/um^2 x (22.21 + 0.15)^2 um^2 = 1.99988 pF; fundamental Cs x 0.5 V; spurs far below 70 dB
    code, figures, output = run_stand_in(tmp_path, monkeypatch, capsys, "sfdr")
    assert code == 0, output.err
    assert figures["cs_pf"] == pytest.approx(1.99988, abs=2e-5)
    assert figures["fundamental_d1_pc"] == pytest.approx(0.5 * figures["cs_pf"], rel=1e-3)
    assert figures["sfdr_db"] > 130


def test_floor_of_the_short_form(tmp_path, monkeypatch, capsys):
    # looser tolerances and longer steps, both bits run side by side
    code, figures, output = run_stand_in(tmp_path, monkeypatch, capsys, "sfdr", form=["--form", "short"])
    assert code == 0, output.err
    assert "form short: .options klu reltol=0.001" in output.out
    assert figures["fundamental_d1_pc"] == pytest.approx(0.5 * figures["cs_pf"], rel=1e-3)
    assert figures["sfdr_db"] > SHORT_FLOOR_DB
    assert (tmp_path / "run/sampler_sfdr_d1.log").is_file() and (tmp_path / "run/sampler_sfdr_d0.log").is_file()


def test_unknown_form_fails(tmp_path, monkeypatch, capsys):
    assert bench.main(["--form", "medium"]) == 2
    assert "invalid choice: 'medium'" in capsys.readouterr().err


def test_clock_timing_of_one_deck_is_simulated_once(tmp_path, monkeypatch, capsys):
    # a second bench at the same corner and sample reads the first one's timing; another sample runs its own
    code, figures, output = run_stand_in(tmp_path, monkeypatch, capsys, "sfdr")
    assert code == 0, output.err
    header = Path(os.environ["SIGNOFF_HEADER"])
    first = bench.clock_gen.simulated_timing(tmp_path / "run", header, "tt")
    again = tmp_path / "again"
    again.mkdir()
    assert bench.clock_gen.simulated_timing(again, header, "tt") == first
    assert (again / "clock_gen/reused.txt").is_file() and not (again / "clock_gen/clock_gen.sp").exists()
    assert len(list((tmp_path / "build/clock_phases").glob("*.json"))) == 1

    other = tmp_path / "other"
    other.mkdir()
    seeded = tmp_path / "seeded.spice"
    seeded.write_text(header.read_text().replace("seed=3", "seed=4"))
    bench.clock_gen.simulated_timing(other, seeded, "tt")
    assert (other / "clock_gen/clock_gen.sp").is_file()
    assert len(list((tmp_path / "build/clock_phases").glob("*.json"))) == 2


@pytest.mark.parametrize("text", ["{not json", '{"folder": "x", "timing": {}, "period": 1.5625e-08}'],
                         ids=["garbled", "no_phases"])
def test_garbled_kept_clock_timing_fails(tmp_path, monkeypatch, capsys, text):
    code, figures, output = run_stand_in(tmp_path, monkeypatch, capsys, "sfdr")
    assert code == 0, output.err
    kept = next((tmp_path / "build/clock_phases").glob("*.json"))
    kept.write_text(text)
    again = tmp_path / "again"
    again.mkdir()
    with pytest.raises(BenchError, match="not a kept phase timing"):
        bench.clock_gen.simulated_timing(again, Path(os.environ["SIGNOFF_HEADER"]), "tt")


def test_clock_timing_follows_the_netlist(tmp_path, monkeypatch, capsys):
    # the digest covers what the deck includes, so a changed generator runs again
    code, figures, output = run_stand_in(tmp_path, monkeypatch, capsys, "sfdr")
    assert code == 0, output.err
    generator = tmp_path / "build/spice/clock_generator.spice"
    generator.write_text(generator.read_text() + "* changed\n")
    again = tmp_path / "again"
    again.mkdir()
    bench.clock_gen.simulated_timing(again, Path(os.environ["SIGNOFF_HEADER"]), "tt")
    assert (again / "clock_gen/clock_gen.sp").is_file()


def test_mismatch_sample_stays_across_both_runs(tmp_path, monkeypatch, capsys):
    # the runner refuses a d = 0 run whose Cs differs from the d = 1 run; mismatch moves Cs off 1.99988 pF
    code, figures, output = run_stand_in(tmp_path, monkeypatch, capsys, "sfdr", section="tt_mm")
    assert code == 0, output.err
    assert abs(figures["cs_pf"] - 1.99988) > 1e-5


def test_stand_in_with_real_references(tmp_path, monkeypatch, capsys):
    # 1 mA x v(f2)/vdd from the stand-in generator: a flat top of T/2 - 0.85 = 6.9625 ns and two
    # ramps of 0.15 ns give a mean of 1 mA x 7.1125 / 15.625 = 455.2 uA, and a peak of 1000 uA
    # wells at the rails: pw of XIN_P against inp (0.5 V to 1.0 V) peaks at -500 mV,
    # nw of XR1_P against refp at 1.25 - 1.5 = -250 mV
    code, figures, output = run_stand_in(tmp_path, monkeypatch, capsys, "ref")
    assert code == 0, output.err
    assert figures["charge_error_pct"] < 0.01
    assert figures["idd_mean_ua"] == pytest.approx(455.2, abs=0.2)
    assert figures["idd_peak_ua"] == pytest.approx(1000.0, abs=0.1)
    assert figures["well_xin_p_pw_a_mv"] == pytest.approx(-500.0, abs=0.5)
    assert figures["well_xr1_p_nw_a_mv"] == pytest.approx(-250.0, abs=0.5)
    assert "junction currents not measured" in output.out
    assert not any(name.startswith("junction_") for name in figures)


def test_junction_current_reads_positive_when_forward(tmp_path):
    # the bulk source carries only the junction currents of a device that is off, so the two must agree
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = f"""junction sense
.lib "{library}" tt
Vg  g  0 0
Vgp gp 0 1.5
Vn  dn 0 0.5
Vbn bn 0 0.8
XMN dn g 0 bn sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1
Vp  dp 0 1.0
Vbp bp 0 0.3
XMP dp gp dp bp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1
.control
op
let nfet = @m.xmn.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xmn.msky130_fd_pr__nfet_01v8_lvt[ibs]
let nfet_bulk = -i(vbn)
let pfet = @m.xmp.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xmp.msky130_fd_pr__pfet_01v8_lvt[ibs]
let pfet_bulk = i(vbp)
print nfet nfet_bulk pfet pfet_bulk
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(runner.SPICEINIT)
    text = runner.simulate(tmp_path, "junction", deck)
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in text.splitlines() if line.split(" = ")[0] in
               ("nfet", "nfet_bulk", "pfet", "pfet_bulk"))}
    assert values["nfet"] > 1e-6 and values["pfet"] > 1e-6
    assert values["nfet"] == pytest.approx(values["nfet_bulk"], rel=0.01)
    assert values["pfet"] == pytest.approx(values["pfet_bulk"], rel=0.01)

