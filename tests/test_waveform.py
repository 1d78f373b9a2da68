# -----------------------------------------------------------------------------
# test_waveform.py  wrdata reading and logic sampling
# -----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import Waveform, read_wrdata

CASES = Path(__file__).parent / "cases"
GARBLED = sorted(CASES.glob("garbled_*.txt"))


# ---------------------------------------------------------------- layouts
@pytest.mark.parametrize("name, names", [
    ("wrdata_paired.txt", None),
    ("wrdata_single.txt", None),
    ("wrdata_plain.txt", ["v(h1)", "v(vinp)"]),
])
def test_each_layout_reads_the_same(name, names):
    wave = read_wrdata(CASES / name, names)
    assert wave.names() == ["h1", "vinp"]
    assert wave.time == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert wave.voltage("V(VINP)", [1.5e-9])[0] == pytest.approx(0.625)
    assert list(wave.logic("h1", [0.2e-9, 0.8e-9, 2.3e-9, 2.8e-9], 1.2)) == [0, 1, 1, 0]


def test_plain_file_needs_names():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_plain.txt")
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_plain.txt", ["h1", "vinp", "vinn"])


def test_names_given_must_match_header():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_single.txt", ["vinp", "h1"])


def test_ngspice_output_reads_in_all_layouts(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the wrdata layouts"
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "wrdata layouts\n"
        "v1 a 0 pwl(0 0 1n 1.2 3n 1.2 4n 0)\n"
        "r1 a b 1k\n"
        "c1 b 0 1p\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 0.1n 5n\n"
        "wrdata plain.txt v(a) v(b)\n"
        "set wr_vecnames\n"
        "wrdata paired.txt v(a) v(b)\n"
        "set wr_singlescale\n"
        "wrdata single.txt v(a) v(b)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    waves = [read_wrdata(tmp_path / "plain.txt", ["a", "b"]),
             read_wrdata(tmp_path / "paired.txt"),
             read_wrdata(tmp_path / "single.txt")]
    for wave in waves:
        assert wave.voltage("a", [2e-9])[0] == pytest.approx(1.2, abs=1e-6)
        assert list(wave.logic("a", [0.4e-9, 0.6e-9, 3.6e-9], 1.2)) == [0, 1, 0]
        assert np.array_equal(wave.columns["b"], waves[0].columns["b"])


# ---------------------------------------------------------------- sampling
def test_threshold_is_half_the_supply():
    wave = Waveform([0.0, 1.0, 2.0], {"x": [0.0, 0.6, 1.2]})
    assert list(wave.logic("x", [0.95, 1.1], 1.2)) == [0, 1]
    assert list(wave.logic("x", [0.95, 1.1], 1.08)) == [1, 1]
    assert list(wave.logic("x", [1.1, 1.1], np.array([1.2, 1.32]))) == [1, 0]


def test_sampling_outside_the_run_is_refused():
    wave = Waveform([0.0, 1.0], {"x": [0.0, 1.2]})
    with pytest.raises(ValueError):
        wave.voltage("x", [1.5])
    with pytest.raises(ValueError):
        wave.voltage("y", [0.5])


# ---------------------------------------------------------------- refusals
def test_every_garbled_case_is_present():
    assert len(GARBLED) == 7


@pytest.mark.parametrize("path", GARBLED, ids=lambda path: path.stem)
def test_garbled_file_is_refused(path):
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")
