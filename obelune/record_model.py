"""Records of the channel model at each corner, too long for the sign-off run."""

import argparse
import csv
import datetime
import io
import json
import os
import sys
from pathlib import Path

import numpy as np

from obelune import measure, model_bench, model_fit, post, wave

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "records"

CONFIG = "benches/records/records.toml"
BENCH = "model_records"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_bcs")
OUT = "build/signoff/records.sim.model_records"
JOBS = 2

CHARGE_STEP_PC = 0.05
CHARGE_MAX_PC = 6.0
FIT_RANGE_PC = (0.25, 4.0)
FULL_SCALE_MV = 300.0
SWING_PC = 4.0

RATES_MCPS = (0.1, 0.2, 0.5, 1.0, 2.0, 5.0)
SEEDS = (101, 102, 103, 104, 105, 106)
EVENTS = 200
TRAIN_START = 200e-9
TRAIN_TAIL = 1e-6
TRAIN_STEP = 1e-9
TRAIN_MAX_STEP = 5e-9
PEAK_WINDOW = 40e-9
WITHIN_PCT = 5.0

# held-input current of one event, resampled after its start
TEMPLATE_START = 10e-9
TEMPLATE_GRID = np.concatenate((
    np.arange(0, 2e-9, 0.1e-9),
    np.arange(2e-9, 20e-9, 0.5e-9),
    np.arange(20e-9, 100e-9, 2e-9),
    np.arange(100e-9, 800e-9 + 1e-12, 20e-9),
))

PIECES = ("linearity.csv", "rate.csv", "trim.csv")
FAILURE = "failure.txt"
COLUMNS = {
    "linearity.csv": ["corner", "code", "gain_mv_per_pc", "offset_mv", "charge_pc", "vpk_mv", "deviation_pct"],
    "rate.csv": [
        "corner", "code", "rate_mcps", "seed", "events", "baseline_mv", "vpk_isolated_mv",
        "mean_error_pct", "rms_error_pct", "worst_error_pct", "within_5pct_share",
    ],
    "trim.csv": ["corner", "code", "tp_ns", "vpk_mv", "base_mv", "chosen"],
}


class RecordError(RuntimeError):
    """A record that cannot be made or gathered."""


# computations

def charge_steps(step=CHARGE_STEP_PC, high=CHARGE_MAX_PC):
    """Charges from one step up to high, in pC, rounded to the step's grid."""
    count = int(round(high / step))
    if count < 3 or not np.isclose(count * step, high):
        raise RecordError(f"{high} pC is not a whole number of {step} pC steps")
    return np.round(np.arange(1, count + 1) * step, 6)


def linearity(charges, peaks_mv, fit_range=FIT_RANGE_PC, full_scale_mv=FULL_SCALE_MV):
    """Line over fit_range and the deviation from it at every charge, in % of full scale.

    Returns (gain in mV/pC, offset in mV, deviations).
    """
    charges = np.asarray(charges, dtype=float)
    peaks_mv = np.asarray(peaks_mv, dtype=float)
    if charges.shape != peaks_mv.shape or charges.ndim != 1:
        raise RecordError("charges and peaks must be equal-length lists")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks_mv))):
        raise RecordError("non-finite charge or peak")
    inside = (charges >= fit_range[0] - 1e-9) & (charges <= fit_range[1] + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise RecordError(f"fewer than three charges between {fit_range[0]} and {fit_range[1]} pC")
    gain, offset = measure.line_fit(charges[inside], peaks_mv[inside])
    if not gain > 0:
        raise RecordError("output does not rise with the charge")
    deviation = (peaks_mv - (gain * charges + offset)) / full_scale_mv * 100
    return gain, offset, deviation


def poisson_train(rate, count, seed, start):
    """Event times of a Poisson train: the first at start, then exponential intervals."""
    if not rate > 0 or count < 1:
        raise RecordError("a train needs a positive rate and at least one event")
    intervals = np.random.default_rng(seed).exponential(1 / rate, count - 1)
    return start + np.concatenate(([0.0], np.cumsum(intervals)))


def error_statistics(peaks, reference, within_pct=WITHIN_PCT):
    """Errors of the peaks against the reference peak, in %.

    Returns mean, rms, the worst (the largest in size, with its sign) and the
    share of events within within_pct.
    """
    peaks = np.asarray(peaks, dtype=float)
    if peaks.ndim != 1 or peaks.size == 0:
        raise RecordError("no peaks")
    if not (np.all(np.isfinite(peaks)) and np.isfinite(reference) and reference > 0):
        raise RecordError("peaks and a positive reference are needed")
    errors = (peaks - reference) / reference * 100
    return {
        "mean_error_pct": float(np.mean(errors)),
        "rms_error_pct": float(np.sqrt(np.mean(errors**2))),
        "worst_error_pct": float(errors[np.argmax(np.abs(errors))]),
        "within_5pct_share": float(np.mean(np.abs(errors) <= within_pct)),
    }


def superpose(grid, template, times, resolution=1e-12):
    """Sum of copies of a sampled pulse, each starting at one of times.

    The result is exact between the returned points for linear interpolation
    of the pulse. Points are rounded to resolution so that no two breakpoints
    lie closer than that.
    """
    grid = np.asarray(grid, dtype=float)
    template = np.asarray(template, dtype=float)
    times = np.asarray(times, dtype=float)
    if grid.shape != template.shape or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise RecordError("the pulse needs increasing sample times")
    if grid[0] != 0:
        raise RecordError("the pulse must be sampled from its start")
    points = np.unique(np.round((times[:, None] + grid[None, :]).ravel() / resolution) * resolution)
    points = np.concatenate(([0.0], points[points > 0]))
    current = np.zeros_like(points)
    for start in times:
        current += np.interp(points - start, grid, template, left=0.0, right=0.0)
    return points, current


def event_peaks(t, vout, times, base, window=PEAK_WINDOW):
    """Peak above base within window after each event time.

    A pulse that still rises when the window closes, under a later event,
    peaks at the window's end, which is read there rather than at the last
    sample before it.
    """
    peaks = []
    for start in times:
        inside, _ = measure.peak(t, vout, start, start + window, base)
        peaks.append(max(inside, measure.value_at(t, vout, start + window) - base))
    return np.array(peaks)


# simulations

def simulate(folder, deck, setup, dut=None, extra=None):
    """One ngspice run of a deck of benches/records with the model, in its own folder."""
    model_bench.run(folder, deck, setup, dut, model=True, decks=DECKS, extra=extra)


def model_dut(params):
    return model_bench.model_card(params) + "ndut in outp outn trim0 trim1 trim2 vdd 0 obl_model\n"


def charge_event(env, folder, params, code, charge_pc):
    setup = model_bench.model_setup(env, code, params) + f".param charge = {charge_pc:.6g}p\n"
    simulate(folder, "model_charge.sp", setup, model_dut(params))
    t, data = model_bench.read(folder, "event.txt")
    vout = np.real(wave.column(data, "vout"))
    _, amplitude, _ = post.pulse(t, vout, model_bench.T_EVENT, t[-1], model_bench.BASELINE_WINDOW)
    return amplitude * 1e3


def held_current(env, folder):
    """The sensor's current of one full-scale event into a held input, on TEMPLATE_GRID."""
    setup = f".include {ROOT / 'benches' / 'sipm.sp'}\n.param charge = {SWING_PC:g}p\n"
    simulate(folder, "sipm_current.sp", setup)
    t, data = model_bench.read(folder, "current.txt")
    current = np.real(wave.column(data, "isc"))
    if t[-1] < TEMPLATE_START + TEMPLATE_GRID[-1]:
        raise RecordError("the held-input run ends before the pulse does")
    template = np.interp(TEMPLATE_START + TEMPLATE_GRID, t, current)
    template[0] = template[-1] = 0.0
    charge = float(np.trapezoid(template, TEMPLATE_GRID))
    if not 0.95 * SWING_PC < charge * 1e12 < 1.05 * SWING_PC:
        raise RecordError(f"the held-input pulse carries {charge * 1e12:.4g} pC, not {SWING_PC:g} pC")
    return template, charge


def pwl_source(points, current):
    pairs = [f"{time:.12g} {value:.6e}" for time, value in zip(points, current)]
    lines = ["itrain cathode anode pwl("]
    lines += ["+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def train_run(env, folder, params, code, template, times):
    """Model output over a train of events; returns (time, vout, idle baseline)."""
    points, current = superpose(TEMPLATE_GRID, template, times)
    stop = times[-1] + TRAIN_TAIL
    train = pwl_source(points, current)
    train += f".param train_stop = {stop:.9g}\n.param train_step = {TRAIN_STEP:.9g}\n"
    train += f".param train_max_step = {TRAIN_MAX_STEP:.9g}\n"
    simulate(folder, "model_train.sp", model_bench.model_setup(env, code, params), model_dut(params),
             {"train.inc": train})
    t, data = model_bench.read(folder, "train.txt")
    vout = np.real(wave.column(data, "vout"))
    base = measure.baseline(t, vout, times[0], model_bench.BASELINE_WINDOW)
    return t, vout, base


def piece(rows, name):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS[name])
    writer.writerows(rows)
    return text.getvalue()


def number(value):
    return f"{value:.6g}"


def records(env, work, corner):
    """Every record at one corner; returns (pieces by name, figures)."""
    blocks = work / "blocks"
    model_bench.run(blocks, "blocks.sp", model_bench.transistor_setup(env, model_bench.FIT_CODE))
    params, quality, problems = model_bench.fit_blocks(blocks)
    problems += model_bench.check_quality(quality)
    if problems:
        raise model_bench.BenchError("; ".join(problems))
    (work / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

    # trim table
    trim, _, code = model_bench.model_trim(env, work, params)
    tp = trim[code]["tp_ns"]
    trim_rows = [
        [corner, index, number(trim[index]["tp_ns"]), number(trim[index]["vpk_mv"]),
         number(trim[index]["base_mv"]), int(index == code)]
        for index in range(8)
    ]

    # linearity at the chosen code
    charges = charge_steps()
    peaks = np.array([
        charge_event(env, work / "linearity" / f"q{index:03d}", params, code, charge)
        for index, charge in enumerate(charges, start=1)
    ])
    gain, offset, deviation = linearity(charges, peaks)
    linearity_rows = [
        [corner, code, number(gain), number(offset), f"{charge:.2f}", number(peak), number(dev)]
        for charge, peak, dev in zip(charges, peaks, deviation)
    ]
    inside = (charges >= FIT_RANGE_PC[0]) & (charges <= FIT_RANGE_PC[1])

    # event rate at the chosen code
    template, template_charge = held_current(env, work / "held_current")
    single = np.array([TRAIN_START])
    t, vout, base = train_run(env, work / "train_isolated", params, code, template, single)
    reference = event_peaks(t, vout, single, base)[0]
    rate_rows = []
    rate_figures = {}
    for rate, seed in zip(RATES_MCPS, SEEDS):
        times = poisson_train(rate * 1e6, EVENTS, seed, TRAIN_START)
        label = f"{rate:g}".replace(".", "p")
        t, vout, base = train_run(env, work / f"train_{label}mcps", params, code, template, times)
        statistics = error_statistics(event_peaks(t, vout, times, base), reference)
        rate_rows.append([
            corner, code, f"{rate:g}", seed, EVENTS, number(base * 1e3), number(reference * 1e3),
            *(number(statistics[name]) for name in COLUMNS["rate.csv"][7:]),
        ])
        rate_figures[f"rate_{label}_mean_err_pct"] = statistics["mean_error_pct"]
        rate_figures[f"rate_{label}_worst_err_pct"] = statistics["worst_error_pct"]

    figures = {
        "code": code, "tp_ns": tp, "vpk_4pc_mv": trim[code]["vpk_mv"],
        "gain_mv_per_pc": gain,
        "lin_dev_max_pct": float(np.max(np.abs(deviation[inside]))),
        "lin_dev_max_to_6pc_pct": float(np.max(np.abs(deviation))),
        "vpk_train_isolated_mv": reference * 1e3,
        "held_pulse_charge_pc": template_charge * 1e12,
        **rate_figures,
    }
    pieces = {
        "linearity.csv": piece(linearity_rows, "linearity.csv"),
        "rate.csv": piece(rate_rows, "rate.csv"),
        "trim.csv": piece(trim_rows, "trim.csv"),
    }
    return pieces, figures


def run():
    work = None
    try:
        env = model_bench.environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise RecordError("not set: SIGNOFF_CORNER")
        work = Path(env["SIGNOFF_DIR"])
        pieces, figures = records(env, work, corner)
    except (RecordError, model_bench.BenchError, model_fit.FitError, measure.MeasureError,
            post.PostError, wave.WaveError, OSError) as error:
        # the write step reads the reason from here
        if work is not None:
            (work / FAILURE).write_text(f"{type(error).__name__}: {error}\n")
        print(f"model records: {error}", file=sys.stderr)
        return 1
    for name, text in pieces.items():
        (work / name).write_text(text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# gathering

def read_piece(folder, corner, name):
    path = folder / name
    if not path.is_file():
        raise RecordError(f"no {name} in {folder}")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != COLUMNS[name]:
        raise RecordError(f"{path}: header is not {','.join(COLUMNS[name])}")
    if len(rows) < 2:
        raise RecordError(f"{path}: no rows")
    for row in rows[1:]:
        if len(row) != len(COLUMNS[name]) or row[0] != corner:
            raise RecordError(f"{path}: row {','.join(row)!r} does not belong to {corner}")
        try:
            values = [float(value) for value in row[1:]]
        except ValueError:
            raise RecordError(f"{path}: non-numeric field in {','.join(row)!r}") from None
        if not np.all(np.isfinite(values)):
            raise RecordError(f"{path}: non-finite field in {','.join(row)!r}")
    return rows[1:]


def gather(out, corners):
    """Rows of every piece by name, and the failures by corner."""
    rows = {name: [] for name in PIECES}
    failures = {}
    for corner in corners:
        folder = out / "spec" / BENCH / corner
        if (folder / FAILURE).is_file():
            failures[corner] = (folder / FAILURE).read_text().strip() or "failed without a reason"
            continue
        try:
            found = {name: read_piece(folder, corner, name) for name in PIECES}
        except RecordError as error:
            failures[corner] = str(error)
            continue
        for name in PIECES:
            rows[name] += found[name]
    return rows, failures


def title(command, revision, today):
    """First line of every model record: generator, revision, the exact command and the view."""
    if not command.strip() or not revision.strip():
        raise RecordError("a record needs the command that ran it and the revision it ran on")
    return (
        f"# generator: obelune/record_model.py ({CONFIG} {BENCH}); revision: {revision}; command: {command}; "
        "view: model fitted at each corner from block runs (front end extracted, the rest schematic); "
        f"date: {today}"
    )


NOTES = {
    "model_linearity.csv": [
        "# peak output above the idle baseline of one event per charge, at the code chosen by the model's trim search",
        f"# line fitted over {FIT_RANGE_PC[0]:g} to {FIT_RANGE_PC[1]:g} pC, deviation in % of {FULL_SCALE_MV:g} mV",
        f"# the model's limits were fitted over the swing of a {SWING_PC:g} pC event, "
        f"so rows above {SWING_PC:g} pC extrapolate the model",
    ],
    "model_rate.csv": [
        f"# Poisson trains of {EVENTS} events of {SWING_PC:g} pC from numpy default_rng(seed), "
        f"the first event {TRAIN_START * 1e9:g} ns into the run",
        "# the events are the held-input current of one isolated event, shifted and summed, "
        "driven into the pin beside the unfired array (the sensor's Norton equivalent)",
        f"# error of each event's peak within {PEAK_WINDOW * 1e9:g} ns of its start, above the idle baseline "
        "before the train, against the peak of one event alone through the same source",
        "# at the code chosen by the model's trim search",
        f"# piled-up events take the output beyond the swing of a {SWING_PC:g} pC event, where the model extrapolates",
    ],
    "model_trim.csv": [
        f"# peaking time and peak output of a {SWING_PC:g} pC event at every code, "
        f"chosen is the code nearest {model_bench.TARGET_NS:g} ns",
    ],
}


def write_records(out, corners, folder, today, command, revision):
    first_line = title(command, revision, today)
    rows, failures = gather(out, corners)
    folder.mkdir(parents=True, exist_ok=True)
    for piece_name, name in zip(PIECES, NOTES):
        lines = [first_line] + NOTES[name]
        lines += [f"# failed: {corner}: {reason}" for corner, reason in failures.items()]
        text = io.StringIO()
        writer = csv.writer(text, lineterminator="\n")
        writer.writerow(COLUMNS[piece_name])
        writer.writerows(rows[piece_name])
        (folder / name).write_text("\n".join(lines) + "\n" + text.getvalue())
    return rows, failures


def plots(rows, folder, corners):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in corners:
        mine = [row for row in rows["linearity.csv"] if row[0] == corner]
        if mine:
            axis.plot([float(row[4]) for row in mine], [float(row[6]) for row in mine],
                      label=f"{corner} (code {mine[0][1]})")
    axis.axvspan(*FIT_RANGE_PC, color="0.92", zorder=0)
    axis.axvline(SWING_PC, color="0.5", linestyle=":")
    axis.set_xlabel("charge (pC)")
    axis.set_ylabel(f"deviation from the line (% of {FULL_SCALE_MV:g} mV)")
    axis.set_title("model linearity at the chosen code, line over 0.25 to 4 pC")
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_linearity.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in corners:
        mine = [row for row in rows["rate.csv"] if row[0] == corner]
        if mine:
            axis.plot([float(row[2]) for row in mine], [float(row[7]) for row in mine], marker="o", label=corner)
    axis.set_xscale("log")
    axis.set_xticks(RATES_MCPS, [f"{rate:g}" for rate in RATES_MCPS])
    axis.minorticks_off()
    axis.set_xlabel("event rate (Mcps)")
    axis.set_ylabel("mean error of the peak (%)")
    axis.set_title(f"model output error, Poisson trains of {EVENTS} events of {SWING_PC:g} pC")
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(folder / "model_rate.png")
    plt.close(figure)


def write(args):
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners:
        print("model records: no corners", file=sys.stderr)
        return 1
    try:
        rows, failures = write_records(
            Path(args.out), corners, Path(args.records), datetime.date.today().isoformat(), args.command, args.revision
        )
    except RecordError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    plots(rows, Path(args.img), corners)
    for corner in corners:
        if corner in failures:
            print(f"model records: {corner} failed: {failures[corner]}", file=sys.stderr)
            continue
        linearity_rows = [row for row in rows["linearity.csv"] if row[0] == corner]
        inside = [abs(float(row[6])) for row in linearity_rows if FIT_RANGE_PC[0] <= float(row[4]) <= FIT_RANGE_PC[1]]
        print(f"{corner}_code = {linearity_rows[0][1]}")
        if inside:
            print(f"{corner}_lin_dev_max_pct = {max(inside):.3g}")
        for row in rows["rate.csv"]:
            if row[0] == corner:
                print(f"{corner}_rate_{row[2]}_mean_err_pct = {float(row[7]):.3g}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelune.record_model")
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("run", help="the records at one corner, as the command bench")
    gathering = steps.add_parser("write", help="gather every corner's pieces into doc/records")
    gathering.add_argument("--out", default=OUT, help="the signoff sim --out folder")
    gathering.add_argument("--corners", default=",".join(CORNERS))
    gathering.add_argument("--records", default="doc/records")
    gathering.add_argument("--img", default="doc/img")
    gathering.add_argument("--command", required=True, help="the exact command that made the runs")
    gathering.add_argument("--revision", required=True, help="the revision the runs were made on")
    args = parser.parse_args(argv)
    if args.step == "run":
        return run()
    return write(args)


if __name__ == "__main__":
    sys.exit(main())
