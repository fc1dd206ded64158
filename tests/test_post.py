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


T_EVENT = 3e-6
PAIR = (3.3e-6, 3.4e-6)
CLOSE = (3.7e-6, 3.75e-6)


def triangle(t, start, top):
    """From 2 ns after start, rise in 2 ns, 2 ns flat, fall in 38 ns: top times 22 ns of charge."""
    corners = np.array([2e-9, 4e-9, 6e-9, 44e-9]) + start
    return top * np.interp(t, np.concatenate(([0], corners, [1])), [0, 0, 1, 1, 0, 0])


def event_file(folder, sign=1.0, drift=0.0, current_sign=1.0, close=(110e-6, 110e-6), pairs=True):
    """An event at 3 us on a baseline of -180 mV, with pairs at 3.3 and 3.4 us and at 3.7 and 3.75 us.

    drift is a ramp in V/s that ends at the first event.
    """
    t = uneven_time(4.1e-6)
    starts = (T_EVENT,) + (PAIR + CLOSE if pairs else ())
    vout = -0.18 + drift * (np.minimum(t, T_EVENT) - T_EVENT)
    vy = -0.23 + sign * shaped(t, T_EVENT, 19e-9, 0.46)
    for start in starts:
        vout = vout + sign * shaped(t, start, 20e-9, 0.36)
    iin = 1e-9 + current_sign * triangle(t, T_EVENT, 110e-6)
    if pairs:
        iin += triangle(t, PAIR[0], 110e-6) + triangle(t, PAIR[1], 110e-6)
        iin += triangle(t, CLOSE[0], close[0]) + triangle(t, CLOSE[1], close[1])
    write(folder / "event.txt", {"time": t, "vout": vout, "vy": vy, "iin": iin})


EVENT = ["event", "--file", "event.txt", "--t-event", "3u"]
PAIRS = ["--pair", "3.3u,3.4u", "--close-pair", "3.7u,3.75u"]


def test_event_known_answer(tmp_path, monkeypatch, capsys):
    event_file(tmp_path, pairs=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(capsys, EVENT)
    assert printed["vpk_fs_mv"] == pytest.approx(360, abs=0.5)
    assert printed["baseline_mv"] == pytest.approx(-180, abs=0.01)
    assert printed["baseline_slope_mv_us"] == pytest.approx(0, abs=0.01)
    assert printed["tp_ns"] == pytest.approx(20, abs=0.2)
    # x^2 exp(2 (1 - x)) at x = 5
    assert printed["tail_pct"] == pytest.approx(100 * 25 * np.exp(-8), abs=0.01)
    assert printed["iin_pk_ua"] == pytest.approx(110, abs=0.5)
    # 110 uA times 22 ns above the idle 1 nA, less the corners that the samples cut
    t = uneven_time(4.1e-6)
    assert printed["q_in_pc"] == pytest.approx(np.trapezoid(triangle(t, T_EVENT, 110e-6), t) * 1e12, abs=0.001)
    assert printed["q_in_pc"] == pytest.approx(2.42, rel=0.05)
    assert printed["vy_swing_mv"] == pytest.approx(460, abs=0.5)
    assert printed["follower_gain"] == pytest.approx(360 / 460, rel=2e-3)
    assert "vpk_second_mv" not in printed
    assert "iin_pk_pair_ua" not in printed


@pytest.mark.parametrize("close", [(120e-6, 100e-6), (100e-6, 120e-6)])
def test_event_pairs(tmp_path, monkeypatch, capsys, close):
    event_file(tmp_path, close=close)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(capsys, EVENT + PAIRS)
    dense = np.linspace(PAIR[1], PAIR[1] + 150e-9, 300001)
    pile_up = np.max(shaped(dense, PAIR[0], 20e-9, 0.36) + shaped(dense, PAIR[1], 20e-9, 0.36))
    assert printed["vpk_second_mv"] == pytest.approx(pile_up * 1e3, abs=0.02)
    # the first pulse is 0.16 % of its peak 120 ns after it starts
    assert printed["vpk_second_mv"] - 360 == pytest.approx(360 * 36 * np.exp(-10), abs=0.05)
    assert printed["iin_pk_pair_ua"] == pytest.approx(120, abs=0.5)
    # the first event is measured before the pairs begin
    assert printed["vpk_fs_mv"] == pytest.approx(360, abs=0.5)
    assert printed["iin_pk_ua"] == pytest.approx(110, abs=0.5)
    assert printed["q_in_pc"] == pytest.approx(2.42, rel=0.05)


def test_event_of_the_wrong_sign_fails(tmp_path, monkeypatch, capsys):
    event_file(tmp_path, sign=-1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(EVENT) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "wrong sign" in captured.err


@pytest.mark.parametrize("current_sign", [-1.0, 0.0])
def test_event_input_current_out_of_the_pin_fails(tmp_path, monkeypatch, capsys, current_sign):
    event_file(tmp_path, current_sign=current_sign, pairs=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(EVENT) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "input current" in captured.err


@pytest.mark.parametrize("drift", [0.5e3, -0.5e3])
def test_event_slow_drift_passes(tmp_path, monkeypatch, capsys, drift):
    event_file(tmp_path, drift=drift)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(capsys, EVENT)
    assert printed["baseline_slope_mv_us"] == pytest.approx(drift * 1e-3, abs=0.01)


@pytest.mark.parametrize("drift", [2e3, -2e3])
def test_event_unsettled_baseline_fails(tmp_path, monkeypatch, capsys, drift):
    event_file(tmp_path, drift=drift)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(EVENT + ["--max-slope", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not settled" in captured.err
    # a looser bound lets the same drift through
    assert figures(capsys, EVENT + ["--max-slope", "3"])["baseline_slope_mv_us"] == pytest.approx(drift * 1e-3, abs=0.01)


def test_event_pair_out_of_order_fails(tmp_path, monkeypatch, capsys):
    event_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(EVENT + ["--pair", "3.4u,3.3u"]) == 1
    assert post.main(EVENT + ["--pair", "2.5u,2.6u"]) == 1
    assert capsys.readouterr().out == ""


def test_event_missing_column_fails(tmp_path, monkeypatch, capsys):
    t = uneven_time(3.4e-6)
    write(tmp_path / "event.txt", {"time": t, "vout": shaped(t, 3e-6, 20e-9, 0.36), "vy": t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(EVENT) == 1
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
            "--full-scale-mv", "300",
        ],
    )
    # 4 mV off the line at 3 pC, over the 300 mV full scale and not the 501 mV fitted
    assert printed["inl_pct"] == pytest.approx(400 / 300, abs=0.02)
    assert printed["vfs_mv"] == pytest.approx(500, abs=0.5)
    assert printed["gain_mv_pc"] == pytest.approx(100, abs=0.2)


def test_linearity_count_mismatch_fails(tmp_path, monkeypatch, capsys):
    t = uneven_time(1e-6)
    write(tmp_path / "linearity.txt", {"time": t, "vout": t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["linearity", "--file", "linearity.txt", "--t-events", "200n,500n", "--charges", "1,2,3",
            "--full-scale-mv", "300"]
    assert post.main(argv) == 1
    assert capsys.readouterr().out == ""


def search_files(folder, bumped=None):
    """Search waveforms of the linearity deck: code 3 at 19.9 ns, code 4 at 20.6 ns, one of them bumped."""
    t = uneven_time(600e-9)
    for code, tau in enumerate([12.0, 14.5, 17.0, 19.9, 20.6, 25.0, 27.0, 30.0]):
        vout = -0.2 + shaped(t, 200e-9, tau * 1e-9, 0.35)
        if code == bumped:
            vout = vout + shaped(t, 250e-9, 50e-9, 0.04 * 0.35)
        write(folder / f"search_code{code}.txt", {"time": t, "vout": vout})


def linearity_files(folder):
    t = uneven_time(1.8e-6)
    starts = [0.2e-6, 0.5e-6, 0.8e-6, 1.1e-6, 1.4e-6]
    vout = -0.1 + sum(shaped(t, start, 20e-9, peak / 1e3) for start, peak in zip(starts, PEAKS_MV))
    write(folder / "linearity.txt", {"time": t, "vout": vout})
    return [
        "linearity", "--file", "linearity.txt",
        "--t-events", ",".join(f"{start:g}" for start in starts),
        "--charges", ",".join(f"{charge:g}" for charge in CHARGES),
        "--full-scale-mv", "300",
    ]


SEARCH = ["--search-pattern", "search_code{code}.txt", "--choice-file", "choice.txt", "--target", "20",
          "--tp-window", "2", "--tail-window", "3"]


@pytest.mark.parametrize("bumped, chosen", [(3, 4), (4, 3)])
def test_linearity_search_agrees_with_the_trim_rule(tmp_path, monkeypatch, capsys, bumped, chosen):
    argv = linearity_files(tmp_path)
    search_files(tmp_path, bumped)
    named_file(tmp_path / "choice.txt", "device code", [("code", chosen)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(capsys, argv + SEARCH)
    assert printed["code_search"] == chosen
    assert printed["tp_search_ns"] == pytest.approx([19.9, 20.6][chosen - 3], abs=0.2)
    assert printed["inl_pct"] == pytest.approx(400 / 300, abs=0.02)


@pytest.mark.parametrize("bumped, deck_code", [(3, 3), (4, 4), (None, 4)])
def test_linearity_search_that_disagrees_fails(tmp_path, monkeypatch, capsys, bumped, deck_code):
    argv = linearity_files(tmp_path)
    search_files(tmp_path, bumped)
    named_file(tmp_path / "choice.txt", "device code", [("code", deck_code)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(argv + SEARCH) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "the deck chose" in captured.err


def test_linearity_search_missing_input_fails(tmp_path, monkeypatch, capsys):
    argv = linearity_files(tmp_path)
    search_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(argv + SEARCH) == 1
    (tmp_path / "choice.txt").write_text("device code\ncode -1\nother 2\n")
    assert post.main(argv + SEARCH) == 1
    named_file(tmp_path / "choice.txt", "device code", [("code", 3)])
    (tmp_path / "search_code5.txt").unlink()
    assert post.main(argv + SEARCH) == 1
    assert post.main(argv + SEARCH[:2] + SEARCH[4:]) == 1
    assert capsys.readouterr().out == ""


TAUS_NS = [12.0, 14.5, 17.0, 19.9, 22.0, 25.0, 27.0, 30.0]
TRIM = ["trim", "--pattern", "trim_code{code}.txt", "--t-event", "200n", "--target", "20",
        "--tp-window", "2", "--tail-window", "3"]
AMPLITUDES_MV = [250.0, 280.0, 310.0, 340.0, 370.0, 400.0, 430.0, 460.0]


def test_trim_known_answer(tmp_path, monkeypatch, capsys):
    t = uneven_time(600e-9)
    for code, tau in enumerate(TAUS_NS):
        vout = 0.05 + shaped(t, 200e-9, tau * 1e-9, AMPLITUDES_MV[code] / 1e3)
        write(tmp_path / f"trim_code{code}.txt", {"time": t, "vout": vout})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = TRIM
    printed = figures(capsys, argv)
    assert printed["code"] == 3
    assert printed["tp_trimmed_ns"] == pytest.approx(19.9, abs=0.2)
    assert printed["vpk_trimmed_mv"] == pytest.approx(340, abs=0.5)
    # x^2 exp(2 (1 - x)) at x = 100 / 19.9
    x = 100 / 19.9
    assert printed["tail_trimmed_pct"] == pytest.approx(100 * x * x * np.exp(2 * (1 - x)), abs=0.01)
    assert printed["tp_untrimmed_ns"] == pytest.approx(19.9, abs=0.2)
    assert printed["span_down_pct"] == pytest.approx((19.9 - 12) / 19.9 * 100, abs=1.5)
    assert printed["span_up_pct"] == pytest.approx((30 - 19.9) / 19.9 * 100, abs=1.5)
    for code, tau in enumerate(TAUS_NS):
        assert printed[f"tp_code{code}_ns"] == pytest.approx(tau, abs=0.2)


@pytest.mark.parametrize("chosen", [2, 5])
def test_trim_full_scale_follows_the_chosen_code(tmp_path, monkeypatch, capsys, chosen):
    t = uneven_time(600e-9)
    taus = [10.0, 12.0, 14.0, 16.0, 24.0, 26.0, 28.0, 30.0]
    taus[chosen] = 20.3
    for code, tau in enumerate(taus):
        vout = -0.2 + shaped(t, 200e-9, tau * 1e-9, AMPLITUDES_MV[code] / 1e3)
        write(tmp_path / f"trim_code{code}.txt", {"time": t, "vout": vout})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = TRIM
    printed = figures(capsys, argv)
    assert printed["code"] == chosen
    assert printed["vpk_trimmed_mv"] == pytest.approx(AMPLITUDES_MV[chosen], abs=0.5)
    x = 100 / 20.3
    assert printed["tail_trimmed_pct"] == pytest.approx(100 * x * x * np.exp(2 * (1 - x)), abs=0.01)


@pytest.mark.parametrize("bumped, chosen", [(3, 4), (4, 3)])
def test_trim_tail_moves_the_choice(tmp_path, monkeypatch, capsys, bumped, chosen):
    # a late bump that peaks 100 ns after the event leaves 4 % of tail on one code
    t = uneven_time(600e-9)
    taus = [12.0, 14.5, 17.0, 19.9, 20.6, 25.0, 27.0, 30.0]
    for code, tau in enumerate(taus):
        amplitude = AMPLITUDES_MV[code] / 1e3
        vout = -0.2 + shaped(t, 200e-9, tau * 1e-9, amplitude)
        if code == bumped:
            vout = vout + shaped(t, 250e-9, 50e-9, 0.04 * amplitude)
        write(tmp_path / f"trim_code{code}.txt", {"time": t, "vout": vout})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(capsys, TRIM)
    assert printed["code"] == chosen
    assert printed["tp_trimmed_ns"] == pytest.approx(taus[chosen], abs=0.2)
    assert printed["vpk_trimmed_mv"] == pytest.approx(AMPLITUDES_MV[chosen], abs=0.5)
    for code, tau in enumerate(taus):
        x = 100 / tau
        expected = 100 * x * x * np.exp(2 * (1 - x)) + (4.0 if code == bumped else 0.0)
        assert printed[f"tail_code{code}_pct"] == pytest.approx(expected, abs=0.02)
    assert printed["tail_trimmed_pct"] == pytest.approx(printed[f"tail_code{chosen}_pct"])


def test_trim_without_windows_fails(tmp_path, monkeypatch, capsys):
    t = uneven_time(600e-9)
    for code, tau in enumerate(TAUS_NS):
        write(tmp_path / f"trim_code{code}.txt", {"time": t, "vout": shaped(t, 200e-9, tau * 1e-9, 0.3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        post.main(TRIM[:-4])
    assert capsys.readouterr().out == ""


def test_trim_missing_code_fails(tmp_path, monkeypatch, capsys):
    t = uneven_time(600e-9)
    for code in range(7):
        write(tmp_path / f"trim_code{code}.txt", {"time": t, "vout": shaped(t, 200e-9, 20e-9, 0.3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = TRIM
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


def one_pole_file(path, dc_gain, sign=1.0):
    f = np.logspace(3, 10, 300)
    gain = sign * dc_gain / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e9))
    lines = [" frequency       T               T               "]
    lines += [f" {x: .8e} {g.real: .8e} {g.imag: .8e}" for x, g in zip(f, gain)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(3.5, 12.0), (12.0, 3.5)])
def test_loops_dc_gain_takes_the_least(tmp_path, monkeypatch, capsys, order):
    one_pole_file(tmp_path / "first.txt", order[0])
    one_pole_file(tmp_path / "second.txt", order[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["loops", "--margin", "pm_deg=first.txt", "--dc-gain", "gain_first=first.txt",
            "--dc-gain", "gain_min=first.txt,second.txt"]
    printed = figures(capsys, argv)
    # |T| at 1 kHz, one hundredth of the first pole
    assert printed["gain_first"] == pytest.approx(order[0] / np.sqrt(1.0001), rel=1e-5)
    assert printed["gain_min"] == pytest.approx(3.5 / np.sqrt(1.0001), rel=1e-5)


def test_loops_wrong_sign_fails(tmp_path, monkeypatch, capsys):
    one_pole_file(tmp_path / "negated.txt", 100.0, sign=-1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loops", "--margin", "pm_deg=negated.txt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "wrong sign" in captured.err


def test_loops_missing_dc_gain_file_fails(tmp_path, monkeypatch, capsys):
    one_pole_file(tmp_path / "first.txt", 10.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["loops", "--margin", "pm_deg=first.txt", "--dc-gain", "gain=first.txt,absent.txt"]
    assert post.main(argv) == 1
    assert capsys.readouterr().out == ""


def test_loops_missing_file_fails(tmp_path, monkeypatch, capsys):
    two_pole_file(tmp_path / "high.txt", 1e7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loops", "--margin", "pm_deg=high.txt,absent.txt"]) == 1
    assert capsys.readouterr().out == ""


def named_file(path, header, pairs):
    path.write_text(header + "\n" + "".join(f"{name} {value}\n" for name, value in pairs))


MARGINS = [("xshaper.xgf1.xt1", 147.9), ("xbuffer.xsp", -25.7), ("xmirror.xfxd", 8.5)]


@pytest.mark.parametrize("order", [MARGINS, MARGINS[::-1]])
def test_headroom_picks_the_least_margin(tmp_path, monkeypatch, capsys, order):
    named_file(tmp_path / "margins.txt", "device margin_mv", order)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["headroom", "--file", "margins.txt", "--least-count", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "idle_margin_mv = -25.7"
    assert lines[1].startswith("least margin at xbuffer.xsp")
    assert " = " not in lines[1]


@pytest.mark.parametrize(
    "text, message",
    [
        ("device margin_mv\n", "no values"),
        ("device margin_mv\nxbuffer.xsp\n", "a name and a value"),
        ("device margin_mv\nxbuffer.xsp ten\n", "non-numeric"),
        ("device margin_mv\nxbuffer.xsp 5\nxbuffer.xsp 6\n", "twice"),
        ("device margin_mv\nxbuffer.xsp nan\n", "non-finite"),
    ],
)
def test_headroom_garbled_file_fails(tmp_path, monkeypatch, capsys, text, message):
    (tmp_path / "margins.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["headroom", "--file", "margins.txt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_headroom_short_or_missing_list_fails(tmp_path, monkeypatch, capsys):
    named_file(tmp_path / "margins.txt", "device margin_mv", MARGINS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["headroom", "--file", "margins.txt", "--least-count", "24"]) == 1
    assert post.main(["headroom", "--file", "absent.txt"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("errors", [(-21.9, 32.5), (32.5, -21.9), (-32.5, 21.9)])
def test_common_mode_errors_and_the_largest(tmp_path, monkeypatch, capsys, errors):
    one_pole_file(tmp_path / "loop.txt", 10.0)
    named_file(tmp_path / "cm.txt", "pair error_mv", zip("xy", errors))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = figures(capsys, ["loops", "--margin", "pm_deg=loop.txt", "--cm-error", "cm.txt"])
    assert printed["cm_error_x_mv"] == errors[0]
    assert printed["cm_error_y_mv"] == errors[1]
    assert printed["cm_error_mv"] == 32.5


def test_common_mode_error_missing_pair_fails(tmp_path, monkeypatch, capsys):
    one_pole_file(tmp_path / "loop.txt", 10.0)
    named_file(tmp_path / "cm.txt", "pair error_mv", [("x", 3.0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loops", "--margin", "pm_deg=loop.txt", "--cm-error", "cm.txt"]) == 1
    assert post.main(["loops", "--margin", "pm_deg=loop.txt", "--cm-error", "absent.txt"]) == 1
    assert capsys.readouterr().out == ""
