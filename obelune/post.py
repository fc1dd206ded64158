"""Figures from the files that a bench deck writes, printed as name = value.

Run as python3 -m obelune.post KIND [options] after the deck. Relative file
names are looked up in $SIGNOFF_DIR when it is set. Any missing or garbled
input ends the run with a message on stderr, a non-zero exit and no figures.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from obelune import measure, wave

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

BASELINE_WINDOW = "50n"


class PostError(ValueError):
    """An input that the post-processing cannot use."""


def number(text):
    """A float, with an optional SPICE scale suffix (20n, 1.5u, 2meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix and suffix not in SUFFIXES:
        raise argparse.ArgumentTypeError(f"unknown scale suffix in {text!r}")
    return value * SUFFIXES.get(suffix, 1.0)


def numbers(text):
    values = [number(part) for part in text.split(",") if part.strip()]
    if not values:
        raise argparse.ArgumentTypeError(f"empty list: {text!r}")
    return values


def locate(name):
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def load(name, *vectors):
    path = locate(name)
    columns = wave.read(path)
    return wave.scale(columns), [np.real(wave.column(columns, vector, path)) for vector in vectors]


def pulse(t, v, t_event, t_end, window):
    """Baseline, upward amplitude and peak time of one pulse.

    A pulse that goes further below its baseline than above it has the wrong
    sign, which the channel must never give, so it is an error.
    """
    base = measure.baseline(t, v, t_event, window)
    amplitude, t_peak = measure.peak(t, v, t_event, t_end, base)
    depth, _ = measure.trough(t, v, t_event, t_end, base)
    if depth > amplitude:
        raise PostError(
            f"pulse after {t_event:g} s goes {depth * 1e3:.4g} mV below its baseline "
            f"and only {amplitude * 1e3:.4g} mV above: wrong sign"
        )
    return base, amplitude, t_peak


def event(args):
    t, (vout, vy, iin) = load(args.file, "vout", "vy", "iin")
    window = args.window
    t_end = args.t_event2 if args.t_event2 is not None else t[-1]
    if args.t_event2 is not None and not args.t_event2 > args.t_event:
        raise PostError("the second event must come after the first")

    base, amplitude, t_peak = pulse(t, vout, args.t_event, t_end, window)
    _, swing, _ = pulse(t, vy, args.t_event, t_end, window)
    current, _ = measure.peak(t, iin, args.t_event, t_end, refine=False)
    figures = {
        "vpk_fs_mv": amplitude * 1e3,
        "baseline_mv": base * 1e3,
        "tp_ns": (t_peak - args.t_event) * 1e9,
        "iin_pk_ua": current * 1e6,
        "vy_swing_mv": swing * 1e3,
        "follower_gain": amplitude / swing,
    }
    if args.t_event2 is not None:
        # the second pulse rides on the tail of the first, so it is measured
        # from the baseline before the first event
        second, _ = measure.peak(t, vout, args.t_event2, t[-1], base)
        current2, _ = measure.peak(t, iin, args.t_event2, t[-1], refine=False)
        figures["vpk_second_mv"] = second * 1e3
        figures["iin_pk_pair_ua"] = max(current, current2) * 1e6
    return figures


def linearity(args):
    if len(args.t_events) != len(args.charges):
        raise PostError(f"{len(args.t_events)} event times for {len(args.charges)} charges")
    if any(np.diff(args.t_events) <= 0):
        raise PostError("event times must increase")
    t, (vout,) = load(args.file, "vout")
    ends = list(args.t_events[1:]) + [t[-1]]
    peaks = [pulse(t, vout, start, end, args.window)[1] for start, end in zip(args.t_events, ends)]
    charges = np.array(args.charges)
    full_scale = float(charges.max())
    slope, _ = measure.line_fit(charges, peaks)
    return {
        "inl_pct": measure.inl_pct(charges, peaks, full_scale),
        "vfs_mv": peaks[int(np.argmax(charges))] * 1e3,
        "gain_mv_pc": slope * 1e3,
    }


def trim(args):
    if "{code}" not in args.pattern:
        raise PostError("the pattern must contain {code}")
    times = {}
    for code in range(8):
        t, (vout,) = load(args.pattern.format(code=code), "vout")
        _, _, t_peak = pulse(t, vout, args.t_event, t[-1], args.window)
        times[code] = (t_peak - args.t_event) * 1e9
    code, tp, span_down, span_up = measure.choose_trim(times, args.target)
    figures = {
        "tp_untrimmed_ns": times[3],
        "tp_trimmed_ns": tp,
        "code": code,
        "span_down_pct": span_down,
        "span_up_pct": span_up,
    }
    figures.update({f"tp_code{index}_ns": times[index] for index in range(8)})
    return figures


def loop(args):
    path = locate(args.file)
    columns = wave.read(path)
    gain = wave.column(columns, args.vector, path)
    if not np.iscomplexobj(gain):
        raise PostError(f"{path}: loop gain {args.vector!r} is not complex")
    margin, ugf = measure.phase_margin(wave.scale(columns), gain)
    return {args.name: margin, f"{args.name}_ugf_mhz": ugf / 1e6}


def parser():
    main = argparse.ArgumentParser(prog="python3 -m obelune.post")
    kinds = main.add_subparsers(dest="kind", required=True)

    one = kinds.add_parser("event", help="one full-scale event, optionally a second")
    one.add_argument("--file", required=True)
    one.add_argument("--t-event", type=number, required=True)
    one.add_argument("--t-event2", type=number)
    one.add_argument("--window", type=number, default=number(BASELINE_WINDOW))
    one.set_defaults(run=event)

    line = kinds.add_parser("linearity", help="events of rising charge in one transient")
    line.add_argument("--file", required=True)
    line.add_argument("--t-events", type=numbers, required=True)
    line.add_argument("--charges", type=numbers, required=True, help="pC")
    line.add_argument("--window", type=number, default=number(BASELINE_WINDOW))
    line.set_defaults(run=linearity)

    search = kinds.add_parser("trim", help="peaking time of each trim code")
    search.add_argument("--pattern", required=True)
    search.add_argument("--t-event", type=number, required=True)
    search.add_argument("--target", type=number, required=True, help="ns")
    search.add_argument("--window", type=number, default=number(BASELINE_WINDOW))
    search.set_defaults(run=trim)

    stability = kinds.add_parser("loop", help="phase margin of a complex loop gain")
    stability.add_argument("--file", required=True)
    stability.add_argument("--name", required=True)
    stability.add_argument("--vector", default="T")
    stability.set_defaults(run=loop)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
    except (PostError, wave.WaveError, measure.MeasureError) as error:
        print(f"obelune.post {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"obelune.post {args.kind}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
