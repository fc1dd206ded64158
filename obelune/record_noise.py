"""Noise spectrum and equivalent noise charge records from the noise_spectrum bench.

Run as python3 -m obelune.record_noise figures (the bench's post, which reads
$SIGNOFF_DIR) or python3 -m obelune.record_noise write --run FOLDER, which
writes the records and their plot. A run that cannot be read leaves records
that say so, and a non-zero exit.
"""

import argparse
import contextlib
import csv
import datetime
import os
import re
import sys
from pathlib import Path

import numpy as np

from obelune import measure, wave

ELECTRON = 1.602176634e-19
BAND = (10e3, 1e9)
PER_DECADE = 20
LIMIT_FREQUENCY = 10e6
LIMIT_PA = 20.0

BASELINE_WINDOW = 50e-9
SLOPE_WINDOW = 500e-9
MAX_SLOPE_MV_US = 0.1
LINEARITY_TOLERANCE = 0.01
CHARGE_TOLERANCE = 0.05
NGSPICE_TOLERANCE = 0.02

# key, source in the records, legend, spectrum file, event columns
SOURCES = (
    ("c100p", "plain 100 pF", "plain 100 pF", "noise_c100p.txt", "vout1", "iin1"),
    ("sipm", "SiPM model of 3600 pixels and 10 pF Cs (100 pF at low frequency, 10.4 pF well above 3.5 MHz), "
     "resistors silent", "SiPM model, resistors silent", "noise_sipm.txt", "vout2", "iin2"),
)

GENERATOR = "obelune/record_noise.py (benches/records/noise_spectrum.sp)"
FRONT_END = {"obl_rcg", "obl_regamp", "obl_mirror"}


class RecordError(ValueError):
    """A run folder or a spectrum that the record cannot be made from."""


def _power_law(f1, f2, s1, s2):
    """Integral of a PSD that follows a power law between two points."""
    ratio = f2 / f1
    exponent = np.log(s2 / s1) / np.log(ratio)
    grow = exponent + 1
    flat = np.abs(grow) < 1e-9
    safe = np.where(flat, 1.0, grow)
    general = s1 * f1 * (ratio**safe - 1) / safe
    return np.where(flat, s1 * f1 * np.log(ratio), general)


def _at(frequency, psd, point):
    """PSD at a frequency inside the data, on the power law between neighbours."""
    index = int(np.searchsorted(frequency, point))
    if frequency[min(index, len(frequency) - 1)] == point:
        return float(psd[index])
    f1, f2 = frequency[index - 1], frequency[index]
    s1, s2 = psd[index - 1], psd[index]
    return float(s1 * np.exp(np.log(s2 / s1) * np.log(point / f1) / np.log(f2 / f1)))


def check_spectrum(frequency, density, name="spectrum"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise RecordError(f"{name}: frequency and density differ in shape")
    if frequency.size < 2:
        raise RecordError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise RecordError(f"{name}: non-finite value")
    if not np.all(frequency > 0) or not np.all(np.diff(frequency) > 0):
        raise RecordError(f"{name}: frequencies must be positive and rising")
    if not np.all(density > 0):
        raise RecordError(f"{name}: a noise density must be positive")
    return frequency, density


def band_rms(frequency, density, low, high):
    """Root of the integral of density squared from low to high.

    The PSD is taken as a power law between neighbouring points, which is
    exact for white and 1/f noise and for the slopes of a filter far from its
    corners, where a trapezoid on a log grid overestimates a falling spectrum.
    """
    frequency, density = check_spectrum(frequency, density)
    if not 0 < low < high:
        raise RecordError(f"band {low:g} to {high:g} Hz is empty")
    slack = 1e-9
    if low < frequency[0] * (1 - slack) or high > frequency[-1] * (1 + slack):
        raise RecordError(
            f"band {low:g} to {high:g} Hz reaches outside the spectrum, "
            f"{frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    psd = density**2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.array([_at(frequency, psd, low), *psd[inside], _at(frequency, psd, high)])
    return float(np.sqrt(np.sum(_power_law(points[:-1], points[1:], values[:-1], values[1:]))))


def density_at(frequency, density, point):
    """Noise density at one frequency inside the spectrum, log-log between points."""
    frequency, density = check_spectrum(frequency, density)
    if not frequency[0] <= point <= frequency[-1]:
        raise RecordError(f"{point:g} Hz lies outside the spectrum")
    return float(np.sqrt(_at(frequency, density**2, point)))


def thin(frequency, per_decade=PER_DECADE):
    """Indices of the points nearest to a grid of per_decade points a decade.

    The grid holds the decades themselves. A grid point with no sample within
    a quarter of a grid step is an error, since the spectrum would then be
    recorded sparser than stated.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or not np.all(frequency > 0) or not np.all(np.diff(frequency) > 0):
        raise RecordError("thinning needs at least two positive, rising frequencies")
    if per_decade < 1:
        raise RecordError("thinning needs at least one point a decade")
    logs = np.log10(frequency)
    first = int(np.ceil(logs[0] * per_decade - 1e-6))
    last = int(np.floor(logs[-1] * per_decade + 1e-6))
    chosen = []
    for step in range(first, last + 1):
        target = step / per_decade
        index = int(np.argmin(np.abs(logs - target)))
        if abs(logs[index] - target) > 0.25 / per_decade:
            raise RecordError(f"no sample near {10**target:.4g} Hz for {per_decade} points a decade")
        chosen.append(index)
    if not chosen:
        raise RecordError("the spectrum spans no grid point")
    return np.array(sorted(set(chosen)))


def enc(vn_rms, gain):
    """Equivalent noise charge in coulombs, from an rms output noise in volts
    and a peak output per coulomb in volts."""
    if not (np.isfinite(vn_rms) and vn_rms > 0):
        raise RecordError(f"output noise {vn_rms!r} V rms must be positive")
    if not (np.isfinite(gain) and gain > 0):
        raise RecordError(f"peak per charge {gain!r} V/C must be positive")
    return vn_rms / gain


def read_spectrum(path):
    try:
        columns = wave.read(path)
        frequency = wave.scale(columns)
        inoise = np.real(wave.column(columns, "inoise_spectrum", path))
        onoise = np.real(wave.column(columns, "onoise_spectrum", path))
    except wave.WaveError as error:
        raise RecordError(str(error)) from None
    if next(iter(columns)) != "frequency":
        raise RecordError(f"{path}: the first column is not frequency")
    check_spectrum(frequency, inoise, f"{path}, input noise")
    check_spectrum(frequency, onoise, f"{path}, output noise")
    return frequency, inoise, onoise


def read_pairs(path):
    """Name and value on each line of a small file that the deck writes."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    pairs = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: expected a name and a number, read {line.strip()!r}") from None
        if not np.isfinite(value):
            raise RecordError(f"{path}:{number}: non-finite value")
        pairs[fields[0].lower()] = value
    if not pairs:
        raise RecordError(f"{path}: empty file")
    return pairs


def need(pairs, name, path):
    if name not in pairs:
        raise RecordError(f"{path}: no {name}")
    return pairs[name]


def event_peak(t, vout, iin, t_event, t_end):
    """Peak output of one event above its baseline, and the charge that entered the pin.

    The output must be flat before the event, since a drifting baseline would
    enter the peak of a small event, and the pulse must rise.
    """
    drift = measure.slope(t, vout, t_event, SLOPE_WINDOW) * 1e-3
    if abs(drift) > MAX_SLOPE_MV_US:
        raise RecordError(
            f"output drifts {drift:.3g} mV/us before the event at {t_event:g} s, "
            f"more than {MAX_SLOPE_MV_US:g} mV/us"
        )
    base = measure.baseline(t, vout, t_event, BASELINE_WINDOW)
    amplitude, _ = measure.peak(t, vout, t_event, t_end, base)
    depth, _ = measure.trough(t, vout, t_event, t_end, base)
    if not amplitude > depth:
        raise RecordError(f"event at {t_event:g} s falls {depth * 1e3:.3g} mV and rises {amplitude * 1e3:.3g} mV")
    idle = measure.baseline(t, iin, t_event, BASELINE_WINDOW)
    delivered = measure.charge(t, iin, t_event, t_end, idle)
    if not delivered > 0:
        raise RecordError(f"event at {t_event:g} s delivers {delivered:.3g} C into the pin")
    return amplitude, delivered


def run_view(folder):
    """Which blocks the run simulated from their extracted layout, in words."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RecordError(f"{path}: no such file, so the view of the run is unknown")
    extracted = set(re.findall(r"^\*\s*(\w+), extracted", path.read_text(), flags=re.MULTILINE))
    if extracted == FRONT_END:
        return "front end extracted, the rest schematic"
    if not extracted:
        return "schematic"
    return f"{', '.join(sorted(extracted))} extracted, the rest schematic"


def evaluate(folder):
    """Spectra, band noise, gains and ENC of both sources from one run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run folder")
    setup_path = folder / "setup.txt"
    setup = read_pairs(setup_path)
    code = need(setup, "code", setup_path)
    if code not in range(8):
        raise RecordError(f"{setup_path}: trim code {code:g} is not one of 0 to 7")
    charge = need(setup, "charge", setup_path)
    t_first = need(setup, "tevent1", setup_path)
    t_second = need(setup, "tevent2", setup_path)
    if not 0 < t_first < t_second:
        raise RecordError(f"{setup_path}: events must come in order after zero")
    totals_path = folder / "noise_totals.txt"
    totals = read_pairs(totals_path)

    events_path = folder / "noise_events.txt"
    try:
        columns = wave.read(events_path)
        t = wave.scale(columns)
    except wave.WaveError as error:
        raise RecordError(str(error)) from None

    result = {"frequency": None, "code": int(code), "sources": {}}
    for key, label, legend, name, vout_name, iin_name in SOURCES:
        path = folder / name
        frequency, inoise, onoise = read_spectrum(path)
        if result["frequency"] is None:
            result["frequency"] = frequency
        elif not np.array_equal(frequency, result["frequency"]):
            raise RecordError(f"{path}: frequencies differ from the other source's")
        result["kept"] = thin(frequency)
        vn = band_rms(frequency, onoise, *BAND)
        reference = need(totals, key, totals_path)
        if not abs(vn / reference - 1) < NGSPICE_TOLERANCE:
            raise RecordError(
                f"{key}: band noise {vn * 1e6:.4g} uV rms against ngspice's {reference * 1e6:.4g} uV rms"
            )

        try:
            vout = np.real(wave.column(columns, vout_name, events_path))
            iin = np.real(wave.column(columns, iin_name, events_path))
        except wave.WaveError as error:
            raise RecordError(str(error)) from None
        # The fixture's quench current adds a few percent to the set charge,
        # so the gain is taken per charge that entered the pin.
        try:
            peak, delivered = event_peak(t, vout, iin, t_first, t_second)
            peak_double, delivered_double = event_peak(t, vout, iin, t_second, t[-1])
        except measure.MeasureError as error:
            raise RecordError(f"{events_path}, {key}: {error}") from None
        for expected, measured in ((charge, delivered), (2 * charge, delivered_double)):
            if not abs(measured / expected - 1) < CHARGE_TOLERANCE:
                raise RecordError(
                    f"{key}: {measured * 1e12:.4g} pC entered the pin for an event of {expected * 1e12:.4g} pC"
                )
        gain = peak / delivered
        ratio = (peak_double / delivered_double) / gain
        if not abs(ratio - 1) < LINEARITY_TOLERANCE:
            raise RecordError(
                f"{key}: peak per charge at {2 * charge * 1e12:g} pC is {ratio:.4f} times that at "
                f"{charge * 1e12:g} pC, outside the linear range"
            )

        noise_charge = enc(vn, gain)
        result["sources"][key] = {
            "label": label,
            "legend": legend,
            "inoise": inoise,
            "onoise": onoise,
            "in_10meg_pa": density_at(frequency, inoise, LIMIT_FREQUENCY) * 1e12,
            "vn_out_rms_uv": vn * 1e6,
            "vn_ngspice_uv": reference * 1e6,
            "charge_pc": charge * 1e12,
            "q_in_pc": delivered * 1e12,
            "gain_ratio": ratio,
            "peak_per_pc_mv": gain * 1e-12 * 1e3,
            "enc_electrons": noise_charge / ELECTRON,
            "enc_fc": noise_charge * 1e15,
        }
    return result


FIGURES = {
    "in_10meg_pa": "in_10meg_{key}_pa",
    "vn_out_rms_uv": "vn_{key}_uv",
    "q_in_pc": "q_in_{key}_pc",
    "peak_per_pc_mv": "gain_{key}_mv_pc",
    "gain_ratio": "gain_ratio_{key}",
    "enc_electrons": "enc_{key}_electrons",
    "enc_fc": "enc_{key}_fc",
}


def figures(result):
    return {
        template.format(key=key): source[name]
        for key, source in result["sources"].items()
        for name, template in FIGURES.items()
    }


def header(command, revision, view, date):
    """First line of both records: generator, revision, the exact command, view and date."""
    if not command.strip() or not revision.strip():
        raise RecordError("a record needs the command that ran it and the revision it ran on")
    return f"# generator: {GENERATOR}; revision: {revision}; command: {command}; view: {view}; date of the run: {date}"


def run_date(folder):
    path = Path(folder) / "noise_c100p.txt"
    stamp = path.stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write_spectrum(path, result, first_line):
    frequency = result["frequency"]
    sources = result["sources"]
    with open(path, "w", newline="") as handle:
        handle.write(first_line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["frequency_hz"] + [f"in_{key}_pa_rthz" for key in sources] + [f"out_{key}_nv_rthz" for key in sources])
        for index in result["kept"]:
            row = [f"{frequency[index]:.6g}"]
            row += [f"{source['inoise'][index] * 1e12:.5g}" for source in sources.values()]
            row += [f"{source['onoise'][index] * 1e9:.5g}" for source in sources.values()]
            writer.writerow(row)


def write_enc(path, result, first_line):
    band = f"{BAND[0] / 1e3:g} kHz to {BAND[1] / 1e9:g} GHz"
    with open(path, "w", newline="") as handle:
        handle.write(first_line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["source", "code", "band", "vn_out_rms_uv", "peak_per_pc_mv", "enc_electrons", "enc_fc",
                         "event_pc", "q_in_pc", "gain_ratio_double", "in_10meg_pa_rthz"])
        for source in result["sources"].values():
            writer.writerow([
                source["label"], result["code"], band,
                f"{source['vn_out_rms_uv']:.4g}", f"{source['peak_per_pc_mv']:.4g}",
                f"{source['enc_electrons']:.0f}", f"{source['enc_fc']:.4g}",
                f"{source['charge_pc']:g}", f"{source['q_in_pc']:.4g}", f"{source['gain_ratio']:.4f}",
                f"{source['in_10meg_pa']:.4g}",
            ])


def write_failure(path, first_line, reason):
    with open(path, "w", newline="") as handle:
        handle.write(first_line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["status", "reason"])
        writer.writerow(["failed", reason])


def draw(path, result, corner):
    try:
        import matplotlib

        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        raise RecordError(f"plot not drawn: {error}") from None

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    frequency = result["frequency"]
    for source in result["sources"].values():
        axes.loglog(frequency, source["inoise"] * 1e12, label=source["legend"])
    axes.plot([LIMIT_FREQUENCY], [LIMIT_PA], marker="v", color="black", linestyle="none",
              label=f"limit, {LIMIT_PA:g} pA/rtHz at {LIMIT_FREQUENCY / 1e6:g} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (pA/rtHz)")
    axes.set_title(f"input-referred noise, {corner}, code {result['code']}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def run_folder(text):
    if text:
        return Path(text)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("no run folder: give --run or set SIGNOFF_DIR")
    return Path(folder)


def print_figures(args):
    result = evaluate(run_folder(args.run))
    for name, value in figures(result).items():
        if not np.isfinite(value):
            raise RecordError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


def write_records(args):
    records = Path(args.records)
    records.mkdir(parents=True, exist_ok=True)
    spectrum_path = records / f"noise_{args.corner}.csv"
    enc_path = records / f"enc_{args.corner}.csv"
    image = Path(args.image) if args.image else None
    view, date = "unknown", "unknown"
    try:
        folder = run_folder(args.run)
        if args.sim_status != 0:
            with contextlib.suppress(RecordError):
                view = run_view(folder)
            raise RecordError(f"the simulation ended with status {args.sim_status}, see run.log in {folder}")
        view = run_view(folder)
        result = evaluate(folder)
        date = run_date(folder)
    except RecordError as error:
        for path in (spectrum_path, enc_path):
            write_failure(path, header(args.command, args.revision, view, date), str(error))
        # a plot beside a failed record would show an older run
        if image and image.exists():
            image.unlink()
        raise

    first_line = header(args.command, args.revision, view, date)
    write_spectrum(spectrum_path, result, first_line)
    write_enc(enc_path, result, first_line)
    if image:
        image.parent.mkdir(parents=True, exist_ok=True)
        try:
            draw(image, result, args.corner)
        except RecordError:
            if image.exists():
                image.unlink()
            raise
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


def parser():
    main = argparse.ArgumentParser(prog="python3 -m obelune.record_noise")
    kinds = main.add_subparsers(dest="kind", required=True)
    show = kinds.add_parser("figures", help="print the figures of one run")
    show.add_argument("--run", help="run folder, $SIGNOFF_DIR by default")
    show.set_defaults(action=print_figures)
    write = kinds.add_parser("write", help="write the records and their plot")
    write.add_argument("--run", help="run folder, $SIGNOFF_DIR by default")
    write.add_argument("--corner", default="ss_hot")
    write.add_argument("--records", default="doc/records")
    write.add_argument("--image", help="plot of the input-referred noise")
    write.add_argument("--sim-status", type=int, default=0, help="exit status of the simulation")
    write.add_argument("--command", required=True, help="the exact command that made the run")
    write.add_argument("--revision", required=True, help="the revision the run was made on")
    write.set_defaults(action=write_records)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.action(args)
    except RecordError as error:
        print(f"obelune.record_noise {args.kind}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
