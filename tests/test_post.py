import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from obelune import post
from signals import shaped, uneven_time

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write(path, columns):
    """A file in ngspice's wrdata layout with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys, argv):
    assert post.main(argv) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def event_file(folder, sign=1.0, second=0.0):
    t = uneven_time(1.4e-6)
    vout = -0.18 + sign * shaped(t, 1e-6, 20e-9, 0.36)
    vy = -0.23 + sign * shaped(t, 1e-6, 19e-9, 0.46)
    iin = 110e-6 * np.interp(t, [0, 1e-6, 1.002e-6, 1.04e-6, 2e-6], [0, 0, 1, 0, 0])
    if second:
        vout += shaped(t, 1.05e-6, 20e-9, 0.36)
        iin += second * 1e-6 * np.interp(t, [0, 1.05e-6, 1.052e-6, 1.09e-6, 2e-6], [0, 0, 1, 0, 0])
    write(folder / "event.txt", {"time": t, "vout": vout, "vy": vy, "iin": iin})


def test_event_known_answer(tmp_path, monkeypatch, capsys):
    event_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(capsys, ["event", "--file", "event.txt", "--t-event", "1u"])
    assert printed["vpk_fs_mv"] == pytest.approx(360, abs=0.5)
    assert printed["baseline_mv"] == pytest.approx(-180, abs=0.01)
    assert printed["tp_ns"] == pytest.approx(20, abs=0.2)
    assert printed["iin_pk_ua"] == pytest.approx(110, abs=0.5)
    assert printed["vy_swing_mv"] == pytest.approx(460, abs=0.5)
    assert printed["follower_gain"] == pytest.approx(360 / 460, rel=2e-3)
    assert "vpk_second_mv" not in printed


@pytest.mark.parametrize("second", [120.0, 100.0])
def test_event_pair(tmp_path, monkeypatch, capsys, second):
    event_file(tmp_path, second=second)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(
        capsys, ["event", "--file", "event.txt", "--t-event", "1u", "--t-event2", "1.05u"]
    )
    dense = np.linspace(1.05e-6, 1.2e-6, 300001)
    pile_up = np.max(shaped(dense, 1e-6, 20e-9, 0.36) + shaped(dense, 1.05e-6, 20e-9, 0.36))
    assert printed["vpk_second_mv"] == pytest.approx(pile_up * 1e3, abs=0.5)
    assert printed["iin_pk_pair_ua"] == pytest.approx(max(110, second), abs=0.5)
    # the first pulse is measured before the second begins
    assert printed["vpk_fs_mv"] == pytest.approx(360, abs=0.5)
    assert printed["iin_pk_ua"] == pytest.approx(110, abs=0.5)


def test_event_of_the_wrong_sign_fails(tmp_path, monkeypatch, capsys):
    event_file(tmp_path, sign=-1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["event", "--file", "event.txt", "--t-event", "1u"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "wrong sign" in captured.err


def test_event_missing_column_fails(tmp_path, monkeypatch, capsys):
    t = uneven_time(1.4e-6)
    write(tmp_path / "event.txt", {"time": t, "vout": shaped(t, 1e-6, 20e-9, 0.36), "vy": t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["event", "--file", "event.txt", "--t-event", "1u"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iin" in captured.err


CHARGES = [1.0, 2.0, 3.0, 4.0, 5.0]
PEAKS_MV = [100.0, 200.0, 305.0, 400.0, 500.0]


def test_linearity_known_answer(tmp_path, monkeypatch, capsys):
    t = uneven_time(1.8e-6)
    starts = [0.2e-6, 0.5e-6, 0.8e-6, 1.1e-6, 1.4e-6]
    vout = -0.1 + sum(shaped(t, start, 20e-9, peak / 1e3) for start, peak in zip(starts, PEAKS_MV))
    write(tmp_path / "linearity.txt", {"time": t, "vout": vout})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(
        capsys,
        [
            "linearity", "--file", "linearity.txt",
            "--t-events", ",".join(f"{start:g}" for start in starts),
            "--charges", ",".join(f"{charge:g}" for charge in CHARGES),
        ],
    )
    assert printed["inl_pct"] == pytest.approx(400 / 501, abs=0.02)
    assert printed["vfs_mv"] == pytest.approx(500, abs=0.5)
    assert printed["gain_mv_pc"] == pytest.approx(100, abs=0.2)


def test_linearity_count_mismatch_fails(tmp_path, monkeypatch, capsys):
    t = uneven_time(1e-6)
    write(tmp_path / "linearity.txt", {"time": t, "vout": t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["linearity", "--file", "linearity.txt", "--t-events", "200n,500n", "--charges", "1,2,3"]
    assert post.main(argv) == 1
    assert capsys.readouterr().out == ""


TAUS_NS = [12.0, 14.5, 17.0, 19.9, 22.0, 25.0, 27.0, 30.0]


def test_trim_known_answer(tmp_path, monkeypatch, capsys):
    t = uneven_time(600e-9)
    for code, tau in enumerate(TAUS_NS):
        write(tmp_path / f"trim_code{code}.txt", {"time": t, "vout": 0.05 + shaped(t, 200e-9, tau * 1e-9, 0.3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["trim", "--pattern", "trim_code{code}.txt", "--t-event", "200n", "--target", "20"]
    printed = figures(capsys, argv)
    assert printed["code"] == 3
    assert printed["tp_trimmed_ns"] == pytest.approx(19.9, abs=0.2)
    assert printed["tp_untrimmed_ns"] == pytest.approx(19.9, abs=0.2)
    assert printed["span_down_pct"] == pytest.approx((19.9 - 12) / 19.9 * 100, abs=1.5)
    assert printed["span_up_pct"] == pytest.approx((30 - 19.9) / 19.9 * 100, abs=1.5)
    for code, tau in enumerate(TAUS_NS):
        assert printed[f"tp_code{code}_ns"] == pytest.approx(tau, abs=0.2)


def test_trim_missing_code_fails(tmp_path, monkeypatch, capsys):
    t = uneven_time(600e-9)
    for code in range(7):
        write(tmp_path / f"trim_code{code}.txt", {"time": t, "vout": shaped(t, 200e-9, 20e-9, 0.3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["trim", "--pattern", "trim_code{code}.txt", "--t-event", "200n", "--target", "20"]
    assert post.main(argv) == 1
    assert "trim_code7.txt" in capsys.readouterr().err


def test_loop_on_an_ngspice_file(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    argv = ["loops", "--margin", "pm_test_deg=loop_two_pole.txt", "--vector", "loopgain"]
    printed = figures(capsys, argv)
    # 1000 / ((1 + jf/1k)(1 + jf/10meg)): iterate |T| = 1 for the crossing
    f = 1e6
    for _ in range(50):
        f = 1e6 / np.sqrt((1 + (1e3 / f) ** 2) * (1 + (f / 1e7) ** 2))
    margin = 180 - np.degrees(np.arctan(f / 1e3) + np.arctan(f / 1e7))
    assert printed["pm_test_deg_ugf_mhz"] == pytest.approx(f / 1e6, rel=0.01)
    assert printed["pm_test_deg"] == pytest.approx(margin, abs=0.3)


def test_loop_on_a_real_vector_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert post.main(["loops", "--margin", "pm=tran_rc.txt", "--vector", "vout"]) == 1
    assert capsys.readouterr().out == ""


def test_command_line_exit_status(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES), PYTHONPATH=str(ROOT))
    good = subprocess.run(
        [sys.executable, "-m", "obelune.post", "loops", "--margin", "pm=loop_two_pole.txt",
         "--vector", "loopgain"],
        capture_output=True, text=True, env=environment, cwd=tmp_path,
    )
    assert good.returncode == 0 and good.stdout.startswith("pm = ")
    bad = subprocess.run(
        [sys.executable, "-m", "obelune.post", "event", "--file", "garbled.txt", "--t-event", "1n"],
        capture_output=True, text=True, env=environment, cwd=tmp_path,
    )
    assert bad.returncode != 0 and bad.stdout == ""
    assert "non-numeric" in bad.stderr


def two_pole_file(path, second_pole):
    f = np.logspace(1, 9, 400)
    gain = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / second_pole))
    lines = [" frequency       T               T               "]
    lines += [f" {x: .8e} {g.real: .8e} {g.imag: .8e}" for x, g in zip(f, gain)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_loops_takes_the_worst_of_a_group(tmp_path, monkeypatch, capsys, order):
    # a second pole at 1 MHz leaves about 52 deg, one at 10 MHz about 84 deg
    two_pole_file(tmp_path / "low.txt", 1e6)
    two_pole_file(tmp_path / "high.txt", 1e7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    group = ",".join(f"{name}.txt" for name in order)
    printed = figures(capsys, ["loops", "--margin", f"pm_cmfb_deg={group}", "--margin", "pm_one_deg=high.txt"])
    assert printed["pm_cmfb_deg"] == pytest.approx(51.8, abs=1.0)
    assert printed["pm_one_deg"] == pytest.approx(84.3, abs=1.0)


def test_loops_missing_file_fails(tmp_path, monkeypatch, capsys):
    two_pole_file(tmp_path / "high.txt", 1e7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loops", "--margin", "pm_deg=high.txt,absent.txt"]) == 1
    assert capsys.readouterr().out == ""
