"""Reruns of dac10's dynamic bench at tighter tolerances, run once outside CI from the project's root.

It starts the whole bench command, as sign-off starts it, at one corner with the bench's own settings and
with each tighter setting below, one ngspice run a worker, and prints how far settle_ns moved. A setting
that ngspice can't finish is printed with the reason it gave.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks.dac10.benches import common, dynamic  # noqa: E402
from budget.static_crosscheck import (CrossCheckError, corners, printed_once, run_bench,  # noqa: E402
                                     write_header)
from dacsizer import spice  # noqa: E402

FIGURES = ("settle_ns", "idd_over_fs_ma")
BASE = "the bench's own"
SETTINGS = {
    BASE: [],
    "reltol ten times tighter": ["--reltol", f"{dynamic.RELTOL / 10:g}", "--trtol", f"{dynamic.TRTOL * 10:g}"],
    "largest step ten times shorter": ["--step-ps", f"{dynamic.STEP_PS / 10:g}"],
    "both": ["--reltol", f"{dynamic.RELTOL / 10:g}", "--trtol", f"{dynamic.TRTOL * 10:g}",
             "--step-ps", f"{dynamic.STEP_PS / 10:g}"],
    "reltol ten times tighter, truncation bound with it": ["--reltol", f"{dynamic.RELTOL / 10:g}"],
    "Sparse solver in place of KLU": ["--no-klu"],
    "trap in place of gear": ["--method", "trap"],
    "trap at a step ten times shorter": ["--method", "trap", "--step-ps", f"{dynamic.STEP_PS / 10:g}"],
}


def bench(header, netlist, folder, sizing, vdd, arguments):
    """What the bench printed, its wall time and peak memory, or the reason it failed."""
    code, output, seconds, peak = run_bench("dynamic", header, netlist, folder, sizing, vdd, arguments)
    if code != 0:
        return None, seconds, peak, output.strip().split("\n")[-1][:200]
    return printed_once(output, FIGURES, folder), seconds, peak, ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default="build/dac10/dac10.spice")
    parser.add_argument("--sizing", default=common.SIZING)
    parser.add_argument("--limits", default="signoff/dac10.limits.toml")
    parser.add_argument("--folder", default="build/settle_tolerance")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--jobs", type=int, default=len(SETTINGS))
    parser.add_argument("--settings", nargs="+", choices=list(SETTINGS), default=list(SETTINGS),
                        help="the settings to run besides the bench's own")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    try:
        corner = corners(arguments.limits)[arguments.corner]
        header = write_header(corner, None, folder)
        netlist, sizing = Path(arguments.netlist).resolve(), Path(arguments.sizing).resolve()
        with ThreadPoolExecutor(arguments.jobs) as pool:
            runs = {name: pool.submit(bench, header, netlist, folder / f"run_{index}", sizing, corner["vdd"], extra)
                    for index, (name, extra) in enumerate(SETTINGS.items())
                    if name == BASE or name in arguments.settings}
            found = {name: run.result() for name, run in runs.items()}
    except (CrossCheckError, spice.SpiceError, OSError, KeyError) as error:
        print(f"settle_tolerance: {error}", file=sys.stderr)
        return 1
    base = found[BASE][0]
    if base is None:
        print(f"settle_tolerance: the bench failed at its own settings: {found[BASE][3]}", file=sys.stderr)
        return 1

    print(f"dac10 dynamic bench at {arguments.corner}, {netlist}")
    print("| settings | options | settle_ns | moved (ns) | idd_over_fs_ma | wall time (s) | peak memory (GB) |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for name, (printed, seconds, peak, reason) in found.items():
        options = " ".join(SETTINGS[name]) or "-"
        if printed is None:
            print(f"| {name} | {options} | failed: {reason} | | | {seconds:.1f} | {peak / 1e9:.2f} |")
            continue
        moved = printed["settle_ns"] - base["settle_ns"]
        print(f"| {name} | {options} | {printed['settle_ns']:.5f} | {moved:+.5f} | {printed['idd_over_fs_ma']:.5f} "
              f"| {seconds:.1f} | {peak / 1e9:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
