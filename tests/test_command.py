# -----------------------------------------------------------------------------
# test_command.py  Command line on synthetic runs
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from converter import pipeline, run_record
from measure.__main__ import main
from measure.codes import ideal_code, rsd_code
from measure.record import read_codes
from measure.spectrum import sndr_db
from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
LSB = 2 * (0.849 - 0.252) / 256
TIMING = ["--first-clock", "52.5n", "--period", "50n"]


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# ---------------------------------------------------------------- codes
def test_codes_read_from_run_match_pipeline(tmp_path):
    vin = np.random.default_rng(4).uniform(-0.55, 0.55, 12)
    run_record(tmp_path / "run.txt", vin)
    codes = read_codes(read_wrdata(tmp_path / "run.txt"), 12, 52.5e-9, 50e-9, 1.2)
    assert np.array_equal(codes, ideal_code(vin, 0.849, 0.252))


def test_read_half_a_period_late_gives_other_codes(tmp_path):
    vin = np.random.default_rng(5).uniform(-0.55, 0.55, 12)
    run_record(tmp_path / "run.txt", vin)
    wave = read_wrdata(tmp_path / "run.txt")
    codes = read_codes(wave, 12, 52.5e-9, 50e-9, 1.2, read_delay=45e-9)
    assert not np.array_equal(codes, ideal_code(vin, 0.849, 0.252))


# ---------------------------------------------------------------- steps
def test_steps_report_wake_and_step_errors(tmp_path, capsys):
    levels = [0.31, 0.31, 0.31, 0.31, -0.52, -0.52, 0.05, 0.05, 0.47, 0.47]
    vin = np.array(levels) + LSB / 2
    run_record(tmp_path / "run.txt", vin)
    assert main(["steps", str(tmp_path / "run.txt"), *TIMING, "--count", "10",
                 "--levels", "4,6,8,10"]) == 0
    assert figures(capsys.readouterr().out) == {"wake_error_lsb": 0, "step_error_lsb": 0}


def test_steps_see_a_late_wake_sample_and_a_wrong_level(tmp_path, capsys):
    vin = np.array([0.31, 0.31, 0.31, 0.31, -0.52, -0.52, 0.05, 0.05]) + LSB / 2
    recorded = vin.copy()
    recorded[1] -= 3 * LSB
    path = tmp_path / "run.txt"
    run_record(path, recorded)

    # Shift the input of sample 6 afterwards so that only the ideal code moves.
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(vinp)")
    out = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        time = float(fields[0])
        if 225e-9 <= time < 325e-9:
            fields[column] = f"{float(fields[column]) + 5 * LSB:.8e}"
        out.append(" " + " ".join(fields))
    path.write_text("\n".join(out) + "\n")

    assert main(["steps", str(path), *TIMING, "--count", "8", "--levels", "4,6,8"]) == 0
    assert figures(capsys.readouterr().out) == {"wake_error_lsb": 3, "step_error_lsb": 5}


# ---------------------------------------------------------------- sndr
def test_sndr_joins_segments_after_discard(tmp_path, capsys):
    n = np.arange(64)
    tone = 0.6 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * 3 * n / 64 + 0.4)
    paths = []
    for segment in range(2):
        vin = np.concatenate([[0.0, 0.2, -0.2], tone[32 * segment:32 * segment + 32]])
        paths.append(tmp_path / f"segment{segment}.txt")
        run_record(paths[-1], vin)
    expected = sndr_db(rsd_code(*pipeline(tone, 0.849 - 0.252)), 3)
    assert main(["sndr", *map(str, paths), *TIMING, "--count", "35",
                 "--cycles", "3", "--discard", "3"]) == 0
    assert figures(capsys.readouterr().out)["sndr_db"] == pytest.approx(expected, abs=1e-3)


# ---------------------------------------------------------------- failures
@pytest.mark.parametrize("name", ["garbled_text.txt", "absent.txt"])
def test_bad_file_prints_no_figure(name, capsys):
    assert main(["sndr", str(CASES / name), *TIMING, "--count", "8", "--cycles", "3"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "measure:" in captured.err


def test_run_too_short_for_count_is_refused(tmp_path, capsys):
    run_record(tmp_path / "run.txt", np.zeros(6))
    assert main(["steps", str(tmp_path / "run.txt"), *TIMING, "--count", "12"]) == 1
    assert capsys.readouterr().out == ""
