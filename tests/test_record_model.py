import csv

import numpy as np
import pytest

from obelune import record_model
from obelune.record_model import RecordError

CORNERS = ["tt", "ss_cold"]
COMMAND = "signoff sim benches/records/records.toml model_records --corner tt,ss_cold -j 4 --out build/x"


def test_charge_steps():
    charges = record_model.charge_steps()
    assert charges.size == 120
    assert charges[0] == pytest.approx(0.05)
    assert charges[-1] == pytest.approx(6.0)
    assert np.allclose(np.diff(charges), 0.05)


def test_charge_steps_refuse_a_broken_grid():
    with pytest.raises(RecordError):
        record_model.charge_steps(0.07, 6.0)


def test_linearity_of_a_known_bend():
    charges = np.round(np.arange(1, 121) * 0.05, 6)
    # 90 mV/pC from 5 mV, with a 3 mV bump at 2 pC only
    peaks = 5 + 90 * charges
    peaks[np.isclose(charges, 2.0)] += 3.0
    gain, offset, deviation = record_model.linearity(charges, peaks)
    inside = (charges >= 0.25) & (charges <= 4.0)
    assert np.count_nonzero(inside) == 76
    assert gain == pytest.approx(90, abs=0.01)
    assert offset == pytest.approx(5 + 3 / 76, abs=0.05)
    bump = deviation[np.isclose(charges, 2.0)][0]
    assert bump == pytest.approx((3 - 3 / 76) / 300 * 100, rel=0.02)
    assert np.max(np.abs(deviation[~np.isclose(charges, 2.0)])) < 0.02


def test_linearity_line_ignores_charges_outside_the_fit():
    charges = np.round(np.arange(1, 121) * 0.05, 6)
    peaks = 90 * charges
    # compression above 4 pC must show as deviation, not bend the line
    peaks = np.where(charges > 4.0, peaks - 30 * (charges - 4.0), peaks)
    gain, offset, deviation = record_model.linearity(charges, peaks)
    assert gain == pytest.approx(90)
    assert offset == pytest.approx(0, abs=1e-9)
    assert deviation[-1] == pytest.approx(-30 * 2 / 300 * 100)


def test_linearity_refuses_a_falling_output():
    charges = np.linspace(0.05, 6, 120)
    with pytest.raises(RecordError):
        record_model.linearity(charges, 400 - 50 * charges)


def test_linearity_refuses_a_garbled_input():
    with pytest.raises(RecordError):
        record_model.linearity([0.5, 1.0, 2.0], [1.0, 2.0])
    with pytest.raises(RecordError):
        record_model.linearity([0.5, 1.0, 2.0, 3.0], [45, np.nan, 180, 270])
    with pytest.raises(RecordError):
        record_model.linearity([4.5, 5.0, 6.0], [400, 440, 520])


def test_poisson_train_with_a_fixed_seed():
    times = record_model.poisson_train(1e6, 20001, 7, 200e-9)
    assert times.size == 20001
    assert times[0] == 200e-9
    intervals = np.diff(times)
    assert np.all(intervals > 0)
    assert np.mean(intervals) == pytest.approx(1e-6, rel=0.03)
    # exponential intervals: as many below the mean's ln 2 as above it
    assert np.mean(intervals < np.log(2) * 1e-6) == pytest.approx(0.5, abs=0.02)
    assert np.array_equal(times, record_model.poisson_train(1e6, 20001, 7, 200e-9))
    assert not np.array_equal(times, record_model.poisson_train(1e6, 20001, 8, 200e-9))


def test_poisson_train_follows_the_rate():
    slow = record_model.poisson_train(0.1e6, 5001, 3, 0)
    fast = record_model.poisson_train(5e6, 5001, 3, 0)
    assert np.mean(np.diff(slow)) == pytest.approx(10e-6, rel=0.05)
    assert np.mean(np.diff(fast)) == pytest.approx(0.2e-6, rel=0.05)


def test_poisson_train_refuses_no_rate():
    with pytest.raises(RecordError):
        record_model.poisson_train(0, 10, 1, 0)


def test_error_statistics_known_values():
    statistics = record_model.error_statistics([100, 102, 90, 110, 104], 100)
    assert statistics["mean_error_pct"] == pytest.approx(1.2)
    assert statistics["rms_error_pct"] == pytest.approx(np.sqrt((4 + 100 + 100 + 16) / 5))
    assert statistics["within_5pct_share"] == pytest.approx(0.6)


@pytest.mark.parametrize("peaks, worst", [([95, 108, 100], 8.0), ([108, 91, 100], -9.0)])
def test_error_statistics_worst_keeps_its_sign(peaks, worst):
    assert record_model.error_statistics(peaks, 100)["worst_error_pct"] == pytest.approx(worst)


def test_error_statistics_refuse_missing_values():
    with pytest.raises(RecordError):
        record_model.error_statistics([], 100)
    with pytest.raises(RecordError):
        record_model.error_statistics([100, np.nan], 100)
    with pytest.raises(RecordError):
        record_model.error_statistics([100, 101], 0)


def test_superpose_adds_shifted_pulses():
    grid = np.array([0, 1e-9, 3e-9])
    pulse = np.array([0, 2.0, 0])
    points, current = record_model.superpose(grid, pulse, np.array([10e-9, 11e-9]))
    assert points[0] == 0
    assert np.all(np.diff(points) > 0)
    assert np.interp(11e-9, points, current) == pytest.approx(2.0)
    assert np.interp(12e-9, points, current) == pytest.approx(1.0 + 2.0)
    assert np.interp(13e-9, points, current) == pytest.approx(1.0)
    assert np.trapezoid(current, points) == pytest.approx(2 * np.trapezoid(pulse, grid))


def test_event_peaks_against_the_baseline():
    t = np.linspace(0, 400e-9, 4001)
    base = -0.15

    def pulse(start, top):
        x = np.clip((t - start) / 20e-9, 0, None)
        return top * x**2 * np.exp(2 * (1 - x))

    vout = base + pulse(100e-9, 0.36) + pulse(250e-9, 0.18)
    peaks = record_model.event_peaks(t, vout, np.array([100e-9, 250e-9]), base)
    assert peaks[0] == pytest.approx(0.36, rel=0.01)
    assert peaks[1] == pytest.approx(0.18 + 0.36 * 8.5**2 * np.exp(-15), rel=0.01)


def test_event_peaks_read_the_window_end_of_a_rising_pulse():
    t = np.array([0, 100e-9, 135e-9, 150e-9, 200e-9])
    vout = np.array([0, 0, 0.1, 0.4, 0.4])
    peaks = record_model.event_peaks(t, vout, np.array([100e-9]), 0.0, window=40e-9)
    assert peaks[0] == pytest.approx(0.1 + 0.3 * 5 / 15)


def pieces(folder, corner, charge_rows=10, broken=None):
    folder.mkdir(parents=True)
    rows = {
        "linearity.csv": [[corner, 3, 90, 1, f"{0.05 * (n + 1):.2f}", 4.5 * (n + 1), 0.01] for n in range(charge_rows)],
        "rate.csv": [[corner, 3, 1, 104, 200, -144, 357, 3.2, 14, 94, 0.9]],
        "trim.csv": [[corner, code, 14 + 2 * code, 360, -144, int(code == 3)] for code in range(8)],
    }
    for name, body in rows.items():
        if name == broken:
            continue
        with open(folder / name, "w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(record_model.COLUMNS[name])
            writer.writerows(body)


def spec_folder(out, corner):
    return out / "spec" / record_model.BENCH / corner


def test_write_gathers_every_corner(tmp_path):
    out = tmp_path / "run"
    for corner in CORNERS:
        pieces(spec_folder(out, corner), corner)
    rows, failures = record_model.write_records(out, CORNERS, tmp_path / "records", "2026-01-02", COMMAND, "abc1234")
    assert failures == {}
    text = (tmp_path / "records" / "model_trim.csv").read_text().splitlines()
    assert text[0].startswith("# generator: obelune/record_model.py (benches/records/records.toml model_records)")
    assert "revision: abc1234;" in text[0]
    assert f"command: {COMMAND};" in text[0]
    assert text[0].endswith("date: 2026-01-02")
    body = [line for line in text if not line.startswith("#")]
    assert body[0] == ",".join(record_model.COLUMNS["trim.csv"])
    assert len(body) == 1 + 16
    linearity = (tmp_path / "records" / "model_linearity.csv").read_text()
    assert "above 4 pC extrapolate the model" in linearity


def test_write_reports_a_failed_corner(tmp_path):
    out = tmp_path / "run"
    pieces(spec_folder(out, "tt"), "tt")
    folder = spec_folder(out, "ss_cold")
    folder.mkdir(parents=True)
    (folder / record_model.FAILURE).write_text("BenchError: block runs: the channel did not reach its operating point\n")
    argv = ["write", "--out", str(out), "--corners", ",".join(CORNERS),
            "--records", str(tmp_path / "records"), "--img", str(tmp_path / "img"),
            "--command", COMMAND, "--revision", "abc1234"]
    assert record_model.main(argv) == 1
    for name in ("model_linearity.csv", "model_rate.csv", "model_trim.csv"):
        text = (tmp_path / "records" / name).read_text()
        assert "# failed: ss_cold: BenchError: block runs: the channel did not reach its operating point" in text
        assert "\nss_cold," not in text
        assert "\ntt," in text


def test_write_fails_on_missing_pieces(tmp_path):
    out = tmp_path / "run"
    pieces(spec_folder(out, "tt"), "tt", broken="rate.csv")
    argv = ["write", "--out", str(out), "--corners", "tt,ss_cold",
            "--records", str(tmp_path / "records"), "--img", str(tmp_path / "img"),
            "--command", COMMAND, "--revision", "abc1234"]
    assert record_model.main(argv) == 1
    text = (tmp_path / "records" / "model_rate.csv").read_text()
    assert "# failed: tt: no rate.csv in" in text
    assert "# failed: ss_cold: no linearity.csv in" in text
    body = [line for line in text.splitlines() if not line.startswith("#")]
    assert body == [",".join(record_model.COLUMNS["rate.csv"])]


def test_write_refuses_a_garbled_piece(tmp_path):
    out = tmp_path / "run"
    folder = spec_folder(out, "tt")
    pieces(folder, "tt")
    text = (folder / "trim.csv").read_text().replace(",360,", ",nan,", 1)
    (folder / "trim.csv").write_text(text)
    _, failures = record_model.write_records(out, ["tt"], tmp_path / "records", "2026-01-02", COMMAND, "abc1234")
    assert "non-finite" in failures["tt"]

    (folder / "trim.csv").write_text(text.replace(",nan,", ",,", 1))
    _, failures = record_model.write_records(out, ["tt"], tmp_path / "records", "2026-01-02", COMMAND, "abc1234")
    assert "non-numeric" in failures["tt"]


def test_write_needs_the_command_and_revision(tmp_path):
    out = tmp_path / "run"
    pieces(spec_folder(out, "tt"), "tt")
    with pytest.raises(RecordError):
        record_model.write_records(out, ["tt"], tmp_path / "records", "2026-01-02", " ", "abc1234")
    with pytest.raises(RecordError):
        record_model.write_records(out, ["tt"], tmp_path / "records", "2026-01-02", COMMAND, "")
    argv = ["write", "--out", str(out), "--corners", "tt", "--records", str(tmp_path / "records"),
            "--img", str(tmp_path / "img"), "--command", COMMAND, "--revision", ""]
    assert record_model.main(argv) == 1
    assert not (tmp_path / "records").exists()


def test_run_without_the_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert record_model.main(["run"]) == 1
