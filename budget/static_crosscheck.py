"""Cross-check of dac10's static bench, run once outside CI from the project's root.

On one mismatch sample at tt it runs the bench's two points, a sweep of the codes that add one segment each
and a sweep of every code, and compares their INL, DNL and transfers. It then times one whole bench sample,
as sign-off starts it, at each corner.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks.dac10.benches import static  # noqa: E402
from dacsizer import spice  # noqa: E402
from dacsizer.current_steering import sizing_json, transfer  # noqa: E402

FIGURES = ("inl_lsb", "dnl_lsb", "ifs_ma")


class CrossCheckError(RuntimeError):
    pass


def corners(limits):
    try:
        return {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CrossCheckError(f"{limits}: no corners ({error})") from None


def write_header(corner, seed, folder):
    path = Path(folder) / f"header_{corner['name']}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice.header(corner, seed))
    return path


def sweep(header, netlist, folder, sizing, method, vdd):
    """One method's transfer in LSB from its first code, linearity, full scale, ngspice wall time and peak
    memory. The two points give currents and the sweeps voltages across the loads."""
    if method == "currents":
        whole, found, full_scale, seconds, peak = static.simulate_currents(header, netlist, folder, sizing, vdd)
        points = 2
    else:
        codes, table, seconds, peak = static.simulate(header, netlist, folder, sizing, method == "direct")
        whole, found, full_scale = static.figures(sizing, table, method == "direct")
        points = len(codes)
    in_lsb = [(value - whole[0]) / found.lsb for value in whole]
    return {"points": points, "transfer": in_lsb, "linearity": found, "full_scale": full_scale,
            "seconds": seconds, "peak": peak}


def run_bench(bench, header, netlist, folder, sizing_path, vdd, extra=()):
    """Run a bench command of dac10 as sign-off starts it. Returns its exit code, what it printed, its wall
    time and its peak memory."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(vdd))
    command = [sys.executable, "-m", f"blocks.dac10.benches.{bench}", "--sizing", str(sizing_path), *extra]
    return spice.measure(command, ROOT, environment)


def printed_once(output, figures, folder):
    """{figure: value} of a bench's output, each figure printed exactly once."""
    printed = {name: spice.values(output, name) for name in figures}
    if any(len(values) != 1 for values in printed.values()):
        raise CrossCheckError(f"the bench in {folder} did not print each of {', '.join(figures)} once")
    return {name: values[0] for name, values in printed.items()}


def bench_sample(header, netlist, folder, sizing_path, vdd):
    """Wall time and peak memory of the whole static bench command, and what it printed."""
    code, output, seconds, peak = run_bench("static", header, netlist, folder, sizing_path, vdd)
    if code != 0:
        raise CrossCheckError(f"the bench failed in {folder}: {output.strip()[-300:]}")
    return seconds, peak, printed_once(output, FIGURES, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default="build/dac10/dac10.spice")
    parser.add_argument("--sizing", default=static.SIZING)
    parser.add_argument("--limits", default="signoff/dac10.limits.toml")
    parser.add_argument("--folder", default="build/static_crosscheck")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    folder, netlist = Path(arguments.folder).resolve(), Path(arguments.netlist).resolve()
    try:
        sizing = sizing_json.read(arguments.sizing)
        found = corners(arguments.limits)
        header = write_header(found["tt"], arguments.seed, folder)

        # sweeps at tt
        runs = {}
        for name, method in (("two points, KLU", "currents"), ("segment codes, Sparse", "sweep"),
                             ("every code, Sparse", "direct")):
            runs[name] = sweep(header, netlist, folder / method, sizing, method, found["tt"]["vdd"])
        direct = runs["every code, Sparse"]
        differences = {name: transfer.largest_difference(run["transfer"], direct["transfer"], 1.0)
                       for name, run in runs.items() if run is not direct}

        # one bench sample at each corner
        samples = {}
        for name, corner in found.items():
            samples[name] = bench_sample(write_header(corner, arguments.seed, folder), netlist,
                                         folder / f"bench_{name}", Path(arguments.sizing).resolve(), corner["vdd"])
    except (CrossCheckError, static.BenchError, transfer.TransferError, sizing_json.SizingError, spice.SpiceError,
            OSError, KeyError) as error:
        print(f"static_crosscheck: {error}", file=sys.stderr)
        return 1

    print(f"dac10 static bench at tt, seed {arguments.seed}, {netlist}")
    print("| sweep | points | ngspice wall time (s) | peak memory (GB) | max abs INL (LSB) at code "
          "| max abs DNL (LSB) at code | full scale (mA) |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for name, run in runs.items():
        line = run["linearity"]
        print(f"| {name} | {run['points']} | {run['seconds']:.2f} | {run['peak'] / 1e9:.2f} "
              f"| {line.inl:.4f} at {line.inl_code} | {line.dnl:.4f} at {line.dnl_code} | {run['full_scale']:.4f} |")
    print()
    for name, (largest, code) in differences.items():
        print(f"{name} against every code: largest difference of the transfers {largest:.5f} LSB at code {code}")
    print()
    print(f"whole bench command, seed {arguments.seed}")
    print("| corner | wall time (s) | peak memory (GB) | inl_lsb | dnl_lsb | ifs_ma |")
    print("| --- | --- | --- | --- | --- | --- |")
    for name, (seconds, peak, printed) in samples.items():
        print(f"| {name} | {seconds:.2f} | {peak / 1e9:.2f} | {printed['inl_lsb']:.4f} | {printed['dnl_lsb']:.4f} "
              f"| {printed['ifs_ma']:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
