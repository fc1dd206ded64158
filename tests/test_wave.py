from pathlib import Path

import numpy as np
import pytest

from obelune import wave

CASES = Path(__file__).parent / "cases"


def test_real_columns_of_a_transient():
    columns = wave.read(CASES / "tran_rc.txt")
    assert list(columns) == ["time", "vout", "vin"]
    t, vout, vin = columns["time"], columns["vout"], columns["vin"]
    assert not np.iscomplexobj(vout)
    settled = t > 10.5e-9
    expected = 1 - np.exp(-(t[settled] - 10e-9) / 1e-9)
    assert np.max(np.abs(vout[settled] - expected)) < 0.02
    assert vin[-1] == pytest.approx(1.0)
    assert vout[-1] == pytest.approx(1.0, abs=1e-6)


def test_complex_columns_keep_real_and_imaginary_order():
    columns = wave.read(CASES / "ac_rc.txt")
    assert list(columns) == ["frequency", "vout"]
    x = 2 * np.pi * columns["frequency"] * 1e-9
    expected = 1 / (1 + 1j * x)
    assert np.iscomplexobj(columns["vout"])
    assert np.max(np.abs(columns["vout"] - expected)) < 1e-6
    assert np.all(columns["vout"].imag < 0)


def test_column_lookup_ignores_case():
    columns = wave.read(CASES / "loop_two_pole.txt")
    assert wave.column(columns, "LoopGain") is columns["loopgain"]
    assert wave.scale(columns)[0] == pytest.approx(10.0)


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "empty"),
        ("no_header.txt", "no header"),
        ("garbled.txt", "non-numeric"),
        ("short_row.txt", "fields"),
    ],
)
def test_bad_files_fail(name, message):
    with pytest.raises(wave.WaveError, match=message):
        wave.read(CASES / name)


def test_missing_column_fails():
    columns = wave.read(CASES / "tran_rc.txt")
    with pytest.raises(wave.WaveError, match="no column 'vy'"):
        wave.column(columns, "vy")
