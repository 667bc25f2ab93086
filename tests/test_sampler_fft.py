# ---------------------------------------------------------------------------
# test_sampler_fft.py   FFT post script of sampler_sfdr
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sampler_fft  # noqa: E402
from sampler_fft import FftError  # noqa: E402

CASES   = Path(__file__).resolve().parent / "cases/sampler"
CS_PF   = 2.0
SWING_V = 0.5
LEAD_IN = 3


def tone(harmonics, samples=sampler_fft.SAMPLES):
    """Sum of sines: harmonics is {bin: peak amplitude in pC}, each with its own phase."""
    n = np.arange(samples)
    return sum(amplitude * np.sin(2 * np.pi * harmonic * n / samples + 0.3 * harmonic)
               for harmonic, amplitude in harmonics.items())


def write(path, sequences, lead_in=LEAD_IN, cs_pf=CS_PF):
    """A charges file of two runs; each differential sequence is split over the sides around a DAC level."""
    periods = {}
    for bit, sequence in sequences.items():
        level = 1.0 if bit else -1.0
        periods[bit] = {period: (7.0, -7.0) for period in range(lead_in)}
        for index, charge in enumerate(sequence):
            periods[bit][lead_in + index] = (level + charge / 2, -level - charge / 2)
    path.write_text(sampler_fft.format_charges(cs_pf, SWING_V, lead_in, periods))
    return path


def analyse(path):
    charges = sampler_fft.read_charges(path)
    return charges, sampler_fft.analyse(charges)


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

def test_tone_with_second_and_third_harmonics(tmp_path):
    # 1 pC tone, HD2 1e-4 pC and HD3 3e-4 pC: SFDR = 20 log10(1 / 3e-4) = 70.4576 dB at bin 3
    sequence = tone({1: 1.0, 2: 1e-4, 3: 3e-4})
    _, found = analyse(write(tmp_path / "charges.txt", {1: sequence, 0: sequence}))
    assert found[1].sfdr_db == pytest.approx(70.4576, abs=0.01)
    assert found[1].spur_bin == 3
    assert found[1].fundamental_pc == pytest.approx(1.0, rel=1e-9)
    assert found[1].spur_pc == pytest.approx(3e-4, rel=1e-6)


def test_spur_at_half_the_sample_rate_is_not_doubled(tmp_path):
    # 1 pC tone and 1e-3 pC at bin 32 (alternating signs): SFDR = 60 dB
    sequence = tone({1: 1.0}) + 1e-3 * (-1.0) ** np.arange(sampler_fft.SAMPLES)
    _, found = analyse(write(tmp_path / "charges.txt", {1: sequence, 0: sequence}))
    assert found[1].sfdr_db == pytest.approx(60.0, abs=0.01)
    assert found[1].spur_bin == 32


def test_dc_and_lead_in_are_left_out(tmp_path):
    # a DAC level of 1 pC and lead-in periods of 14 pC do not count as spurs
    sequence = tone({1: 1.0, 5: 1e-5}) + 0.8
    _, found = analyse(write(tmp_path / "charges.txt", {1: sequence, 0: sequence}))
    assert found[1].sfdr_db == pytest.approx(100.0, abs=0.01)
    assert found[1].spur_bin == 5


@pytest.mark.parametrize("spurs, bin_", [({2: 2e-4, 5: 5e-4}, 5), ({2: 5e-4, 5: 2e-4}, 2)])
def test_larger_spur_sets_the_figure_in_either_order(tmp_path, spurs, bin_):
    # 20 log10(1 / 5e-4) = 66.0206 dB
    sequence = tone({1: 1.0, **spurs})
    _, found = analyse(write(tmp_path / "charges.txt", {1: sequence, 0: sequence}))
    assert found[1].sfdr_db == pytest.approx(66.0206, abs=0.01)
    assert found[1].spur_bin == bin_


@pytest.mark.parametrize("worse", [1, 0])
def test_lower_run_sets_sfdr_db_in_either_order(tmp_path, worse, capsys):
    # 70.4576 dB in one run and 80 dB in the other
    sequences = {bit: tone({1: 1.0, 3: 3e-4 if bit == worse else 1e-4}) for bit in (1, 0)}
    assert sampler_fft.main([str(write(tmp_path / "charges.txt", sequences))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["sfdr_db"]) == pytest.approx(70.4576, abs=0.01)
    assert float(lines[f"sfdr_d{worse}_db"]) == pytest.approx(70.4576, abs=0.01)
    assert float(lines[f"sfdr_d{1 - worse}_db"]) == pytest.approx(80.0, abs=0.01)
    assert float(lines["cs_pf"]) == pytest.approx(CS_PF)
    assert lines[f"spur_bin_d{worse}"] == "3"


# ---------------------------------------------------------------------------
# Fundamental window
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset_db", [-0.999, 0.999])
def test_fundamental_just_inside_the_window_passes(tmp_path, offset_db):
    sequence = tone({1: CS_PF * SWING_V * 10 ** (offset_db / 20), 3: 1e-4})
    _, found = analyse(write(tmp_path / "charges.txt", {1: sequence, 0: sequence}))
    assert found[1].fundamental_pc == pytest.approx(10 ** (offset_db / 20), rel=1e-9)


@pytest.mark.parametrize("offset_db, sign", [(-1.001, "-"), (1.001, r"\+")])
def test_fundamental_just_outside_the_window_fails(tmp_path, offset_db, sign):
    sequence = tone({1: CS_PF * SWING_V * 10 ** (offset_db / 20), 3: 1e-4})
    path = write(tmp_path / "charges.txt", {1: tone({1: 1.0}), 0: sequence})
    with pytest.raises(FftError, match=rf"charges.txt: the fundamental of d = 0 is .* {sign}1.001 dB from Cs x 0.5 V"):
        analyse(path)


def test_fundamental_of_a_dead_run_fails(tmp_path):
    sequence = np.zeros(sampler_fft.SAMPLES)
    with pytest.raises(FftError, match="fundamental of d = 1 is 0 pC"):
        analyse(write(tmp_path / "charges.txt", {1: sequence, 0: tone({1: 1.0})}))


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("samples", [63, 65])
def test_wrong_sample_count_fails(tmp_path, samples):
    sequence = tone({1: 1.0}, samples=samples)
    path = write(tmp_path / "charges.txt", {1: sequence, 0: tone({1: 1.0})})
    with pytest.raises(FftError, match=rf"charges.txt: d = 1 has {samples} samples after a lead-in of 3 periods, not 64"):
        analyse(path)


def test_missing_run_fails(tmp_path):
    path = write(tmp_path / "charges.txt", {1: tone({1: 1.0})})
    with pytest.raises(FftError, match="d = 0 has 0 samples"):
        analyse(path)


def test_nan_fails(tmp_path):
    sequence = tone({1: 1.0})
    sequence[17] = math.nan
    path = write(tmp_path / "charges.txt", {1: tone({1: 1.0}), 0: sequence})
    with pytest.raises(FftError, match=r"charges.txt: d = 0, period 20 has charges \(nan, nan\), not numbers"):
        analyse(path)


def test_garbled_line_fails():
    with pytest.raises(FftError, match=r"garbled_charges.txt: line 8 '1 3 0.8O31 -0.8031' does not parse"):
        sampler_fft.read_charges(CASES / "garbled_charges.txt")


def test_missing_key_fails(tmp_path):
    path = write(tmp_path / "charges.txt", {1: tone({1: 1.0}), 0: tone({1: 1.0})})
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("cs_pf")))
    with pytest.raises(FftError, match="charges.txt: no cs_pf given"):
        sampler_fft.read_charges(path)


def test_missing_file_fails_with_its_name(tmp_path, capsys):
    assert sampler_fft.main([str(tmp_path / "none.txt")]) == 1
    assert "none.txt: cannot be read" in capsys.readouterr().err
