import csv
import math

import numpy as np
import pytest

from obelune import record_noise
from obelune.record_noise import RecordError
from tests.signals import shaped, uneven_time

ELECTRON = 1.602176634e-19

# ngspice's grid of the bench, 40 points a decade from 10 kHz to 1 GHz
GRID = np.logspace(4, 9, 201)

# white spectra of each source, input in A/rtHz and output in V/rtHz
WHITE = {"c100p": (15e-12, 120e-9), "sipm": (11e-12, 70e-9)}

# peak output per coulomb of each source
GAINS = {"c100p": 1.1e11, "sipm": 0.95e11}

CHARGE = 0.2e-12
EVENTS = (1e-6, 2e-6)
TAU = 20e-9
BASELINE = -0.17


def white_rms(density, low=1e4, high=1e9):
    return density * math.sqrt(high - low)


def current_pulse(t, start, charge):
    # shaped() has an area of amplitude * tau * e^2 / 4
    return shaped(t, start, TAU, charge * 4 / (TAU * math.e**2))


def write_run(folder, gains=GAINS, setup_charge=CHARGE, totals=None, double_gain=1.0, drift=0.0, code=2):
    folder.mkdir(parents=True, exist_ok=True)
    for key, (inoise, onoise) in WHITE.items():
        lines = [" frequency       inoise_spectrum onoise_spectrum"]
        lines += [f" {f:.10e} {inoise:.10e} {onoise:.10e}" for f in GRID]
        (folder / f"noise_{key}.txt").write_text("\n".join(lines) + "\n")
    if totals is None:
        totals = {key: white_rms(onoise) for key, (_, onoise) in WHITE.items()}
    (folder / "noise_totals.txt").write_text("".join(f"{key} {value:.6e}\n" for key, value in totals.items()))
    (folder / "setup.txt").write_text(
        f"code {code}\ncharge {setup_charge:g}\ntevent1 {EVENTS[0]:g}\ntevent2 {EVENTS[1]:g}\n")

    t = uneven_time(2.6e-6)
    columns = [t]
    for key in WHITE:
        gain = gains[key]
        vout = BASELINE + drift * t
        vout = vout + shaped(t, EVENTS[0], TAU, gain * CHARGE) + shaped(t, EVENTS[1], TAU, gain * double_gain * 2 * CHARGE)
        iin = 1e-9 + current_pulse(t, EVENTS[0], CHARGE) + current_pulse(t, EVENTS[1], 2 * CHARGE)
        columns += [vout, iin]
    lines = [" time vout1 iin1 vout2 iin2"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    (folder / "noise_events.txt").write_text("\n".join(lines) + "\n")

    (folder / "cells.spice").write_text(
        "* The cells of bench noise_spectrum\n* obl_mirror, extracted by Magic\n"
        "* obl_rcg, extracted by Magic\n* obl_regamp, extracted by Magic\n* obl_bias\n"
    )
    return folder


# band integration

def test_white_noise_over_the_whole_band():
    assert record_noise.band_rms(GRID, np.full(GRID.size, 120e-9), 1e4, 1e9) == pytest.approx(
        120e-9 * math.sqrt(1e9 - 1e4), rel=1e-9)


def test_white_noise_over_a_band_between_grid_points():
    assert record_noise.band_rms(GRID, np.full(GRID.size, 3e-9), 33e3, 470e6) == pytest.approx(
        3e-9 * math.sqrt(470e6 - 33e3), rel=1e-9)


def test_single_pole_against_its_closed_form():
    pole = 2e6
    psd = (50e-9) ** 2 / (1 + (GRID / pole) ** 2)
    exact = math.sqrt((50e-9) ** 2 * pole * (math.atan(1e9 / pole) - math.atan(1e4 / pole)))
    assert record_noise.band_rms(GRID, np.sqrt(psd), 1e4, 1e9) == pytest.approx(exact, rel=2e-3)


def test_flicker_noise_is_exact():
    psd = 1e-10 / GRID
    assert record_noise.band_rms(GRID, np.sqrt(psd), 1e5, 1e7) == pytest.approx(
        math.sqrt(1e-10 * math.log(100)), rel=1e-9)


def test_a_band_outside_the_spectrum_fails():
    with pytest.raises(RecordError, match="outside the spectrum"):
        record_noise.band_rms(GRID, np.ones(GRID.size), 1e3, 1e9)
    with pytest.raises(RecordError, match="outside the spectrum"):
        record_noise.band_rms(GRID, np.ones(GRID.size), 1e4, 2e9)


@pytest.mark.parametrize("fault", ["zero", "negative", "nan", "falling", "short"])
def test_a_bad_spectrum_fails(fault):
    frequency, density = GRID.copy(), np.full(GRID.size, 1e-9)
    if fault == "zero":
        density[50] = 0
    elif fault == "negative":
        density[50] = -1e-9
    elif fault == "nan":
        density[50] = np.nan
    elif fault == "falling":
        frequency = frequency[::-1]
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(RecordError):
        record_noise.band_rms(frequency, density, 1e4, 1e4 if fault == "short" else 1e9)


def test_density_between_points_is_log_log():
    frequency = np.array([1e6, 1e7, 1e8])
    density = np.array([10.0, 10.0, 1.0])
    assert record_noise.density_at(frequency, density, 1e7) == pytest.approx(10.0)
    assert record_noise.density_at(frequency, density, math.sqrt(1e15)) == pytest.approx(math.sqrt(10.0))
    with pytest.raises(RecordError):
        record_noise.density_at(frequency, density, 2e8)


# equivalent noise charge

def test_enc_from_known_noise_and_gain():
    # 1 mV rms at 100 mV/pC is 10 fC
    assert record_noise.enc(1e-3, 1e11) == pytest.approx(1e-14)
    assert record_noise.enc(1e-3, 2e11) == pytest.approx(0.5e-14)


@pytest.mark.parametrize("noise, gain", [(0.0, 1e11), (-1e-3, 1e11), (1e-3, 0.0), (1e-3, -1e11), (np.nan, 1e11)])
def test_enc_refuses_nonsense(noise, gain):
    with pytest.raises(RecordError):
        record_noise.enc(noise, gain)


# thinning

def test_thinning_keeps_twenty_points_a_decade():
    kept = record_noise.thin(GRID)
    assert kept.size == 101
    assert GRID[kept] == pytest.approx(np.logspace(4, 9, 101), rel=1e-9)


def test_thinning_a_finer_grid():
    fine = np.logspace(4, 6, 121)
    assert fine[record_noise.thin(fine)] == pytest.approx(np.logspace(4, 6, 41), rel=1e-9)


def test_thinning_a_sparse_grid_fails():
    with pytest.raises(RecordError, match="no sample near"):
        record_noise.thin(np.logspace(4, 9, 51))


# whole run folder

def test_run_folder_known_answer(tmp_path):
    result = record_noise.evaluate(write_run(tmp_path / "run"))
    for key, (inoise, onoise) in WHITE.items():
        source = result["sources"][key]
        vn = white_rms(onoise)
        assert source["vn_out_rms_uv"] == pytest.approx(vn * 1e6, rel=1e-6)
        assert source["in_10meg_pa"] == pytest.approx(inoise * 1e12, rel=1e-6)
        assert source["peak_per_pc_mv"] == pytest.approx(GAINS[key] * 1e-9, rel=1e-3)
        assert source["q_in_pc"] == pytest.approx(CHARGE * 1e12, rel=1e-3)
        assert source["enc_electrons"] == pytest.approx(vn / GAINS[key] / ELECTRON, rel=1e-3)
        assert source["enc_fc"] == pytest.approx(vn / GAINS[key] * 1e15, rel=1e-3)
        assert source["gain_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_figures_name_each_source(tmp_path):
    values = record_noise.figures(record_noise.evaluate(write_run(tmp_path / "run")))
    assert values["enc_c100p_fc"] == pytest.approx(white_rms(120e-9) / 1.1e11 * 1e15, rel=1e-3)
    assert values["enc_sipm_fc"] == pytest.approx(white_rms(70e-9) / 0.95e11 * 1e15, rel=1e-3)
    assert values["gain_c100p_mv_pc"] == pytest.approx(110, rel=1e-3)


def test_view_follows_the_extracted_cells(tmp_path):
    folder = write_run(tmp_path / "run")
    assert record_noise.run_view(folder) == "front end extracted, the rest schematic"
    (folder / "cells.spice").write_text("* obl_rcg\n* obl_bias\n")
    assert record_noise.run_view(folder) == "schematic"


@pytest.mark.parametrize("change, message", [
    ({"double_gain": 1.03}, "outside the linear range"),
    ({"setup_charge": 0.3e-12}, "entered the pin"),
    ({"drift": 1e3}, "drifts"),
    ({"totals": {"c100p": 2e-3, "sipm": white_rms(70e-9)}}, "ngspice"),
    ({"code": 9}, "trim code"),
])
def test_run_checks(tmp_path, change, message):
    with pytest.raises(RecordError, match=message):
        record_noise.evaluate(write_run(tmp_path / "run", **change))


@pytest.mark.parametrize("name", ["noise_c100p.txt", "noise_sipm.txt", "noise_events.txt", "noise_totals.txt",
                                  "setup.txt"])
@pytest.mark.parametrize("fault", ["missing", "empty", "garbled"])
def test_missing_or_bad_file_fails(tmp_path, name, fault):
    folder = write_run(tmp_path / "run")
    path = folder / name
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        head, _, tail = lines[-1].rpartition("e")
        lines[-1] = f"{head}x{tail}"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        record_noise.evaluate(folder)


# the records written

COMMAND = "signoff sim benches/records/records.toml noise_spectrum --corner ss_hot --samples 0"
STAMP = ["--command", COMMAND, "--revision", "abc1234"]


def read_record(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.reader(lines[1:]))


def test_write_records(tmp_path, capsys):
    folder = write_run(tmp_path / "run")
    records = tmp_path / "records"
    assert record_noise.main(["write", "--run", str(folder), "--records", str(records)] + STAMP) == 0
    assert "enc_c100p_electrons = " in capsys.readouterr().out

    first, rows = read_record(records / "noise_ss_hot.csv")
    assert first.startswith(
        "# generator: obelune/record_noise.py (benches/records/noise_spectrum.sp); revision: abc1234; "
        f"command: {COMMAND}; view: front end extracted, the rest schematic; date of the run: "
    )
    assert rows[0] == ["frequency_hz", "in_c100p_pa_rthz", "in_sipm_pa_rthz", "out_c100p_nv_rthz", "out_sipm_nv_rthz"]
    assert len(rows) == 102
    assert float(rows[1][0]) == pytest.approx(1e4)
    assert float(rows[-1][0]) == pytest.approx(1e9)
    assert [float(value) for value in rows[1][1:]] == pytest.approx([15, 11, 120, 70])

    first, rows = read_record(records / "enc_ss_hot.csv")
    assert first.startswith("# generator: obelune/record_noise.py") and "revision: abc1234;" in first
    header = rows[0]
    assert header[:7] == ["source", "code", "band", "vn_out_rms_uv", "peak_per_pc_mv", "enc_electrons", "enc_fc"]
    assert len(rows) == 3
    first_source = dict(zip(header, rows[1]))
    assert first_source["source"] == "plain 100 pF"
    assert first_source["code"] == "2"
    assert dict(zip(header, rows[2]))["code"] == "2"
    assert first_source["band"] == "10 kHz to 1 GHz"
    assert float(first_source["enc_fc"]) == pytest.approx(white_rms(120e-9) / 1.1e11 * 1e15, rel=2e-3)


def test_write_plot(tmp_path):
    pytest.importorskip("matplotlib")
    image = tmp_path / "noise.png"
    folder = write_run(tmp_path / "run")
    assert record_noise.main(["write", "--run", str(folder), "--records", str(tmp_path), "--image", str(image)] + STAMP) == 0
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("fault", ["missing", "empty", "status"])
def test_failed_record_says_why(tmp_path, capsys, fault):
    folder = write_run(tmp_path / "run")
    records = tmp_path / "records"
    image = tmp_path / "noise.png"
    image.write_bytes(b"an older plot")
    arguments = ["write", "--run", str(folder), "--records", str(records), "--image", str(image)] + STAMP
    if fault == "missing":
        (folder / "noise_sipm.txt").unlink()
    elif fault == "empty":
        (folder / "noise_events.txt").write_text("")
    else:
        arguments += ["--sim-status", "1"]
    assert record_noise.main(arguments) == 1
    error = capsys.readouterr().err
    for name in ("noise_ss_hot.csv", "enc_ss_hot.csv"):
        first, rows = read_record(records / name)
        assert first.startswith("# generator: obelune/record_noise.py") and f"command: {COMMAND};" in first
        assert rows[0] == ["status", "reason"]
        assert rows[1][0] == "failed"
        assert rows[1][1] in error
    assert not image.exists()


def test_write_needs_a_revision(tmp_path):
    folder = write_run(tmp_path / "run")
    records = tmp_path / "records"
    arguments = ["write", "--run", str(folder), "--records", str(records), "--command", COMMAND, "--revision", " "]
    assert record_noise.main(arguments) == 1
    assert not (records / "noise_ss_hot.csv").exists()


def test_figures_need_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert record_noise.main(["figures"]) == 1
    assert "no run folder" in capsys.readouterr().err
