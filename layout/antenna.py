import argparse
import glob
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

CELLS = ["obl_rcg", "obl_regamp", "obl_mirror"]


class ReportError(Exception):
    pass


def kit_deck():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")


def violations(path, cell=None):
    """Count of violations by rule in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a report database")
    if cell is not None and root.findtext("top-cell") != cell:
        raise ReportError(f"{path}: report of {root.findtext('top-cell')!r}, not {cell!r}")
    found = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        try:
            count = int(item.findtext("multiplicity") or "1")
        except ValueError as error:
            raise ReportError(f"{path}: {error}") from error
        if not rule or count < 1:
            raise ReportError(f"{path}: an item without its rule or count")
        found[rule] = found.get(rule, 0) + count
    return found


def check(cell, gds, run_dir, deck=None):
    """Run the antenna deck on one cell, on one thread. Returns a list of failures, empty when clean."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    if not os.path.isfile(gds):
        return [f"{gds}: no layout"]
    command = [sys.executable, deck or kit_deck(), f"--path={gds}", f"--topcell={cell}",
               "--antenna_only", "--mp=1", f"--run_dir={run_dir}"]
    with open(os.path.join(run_dir, "antenna.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode

    reports = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if len(reports) != 1:
        return [f"{run_dir}: {len(reports)} reports where one was expected (deck exit status {status})"]
    try:
        found = violations(reports[0], cell)
    except ReportError as error:
        return [str(error)]
    failures = [f"{rule}: {count}" for rule, count in sorted(found.items())]
    # the deck exits non-zero on violations too, so a bad status alone means it broke
    if status != 0 and not failures:
        failures.append(f"deck exit status {status} with a clean report")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/antenna")
    parser.add_argument("--deck")
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        failures = check(cell, os.path.join(args.gds, f"{cell}.gds"), os.path.join(args.out, cell), args.deck)
        print(f"antenna {cell}: " + ("clean" if not failures else "FAIL " + "; ".join(failures)))
        failed = failed or bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
