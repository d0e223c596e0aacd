"""Measures what a bench run of dac10 costs on this machine."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dacsizer import spice  # noqa: E402

POINTS = 20
BLOCK_DEVICES = 4000
LOADING = re.compile(r"^Netlist loading time\s*=\s*([0-9.eE+-]+)\s*$", re.M)
SINCE = re.compile(r"^elapsed time since last call \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.M)


class RateError(ValueError):
    pass


def parse_rusage(output, points):
    """ngspice's netlist loading time and the mean time of one DC point, from the deck's two rusage reports."""
    loading = LOADING.findall(output)
    since = SINCE.findall(output)
    if not loading or len(since) != 2:
        raise RateError("ngspice printed no complete rusage report")
    try:
        return float(loading[0]), float(since[1]) / points
    except ValueError:
        raise RateError("ngspice's rusage report holds a value that is not a number") from None


def extracted(netlist):
    """The extracted array as one instance, and its device count."""
    text = Path(netlist).read_text()
    count = len(re.findall(r"^X\S*\s.*\ssky130_fd_pr__\S+", text, re.M | re.I))
    if count == 0:
        raise RateError(f"{netlist}: no kit devices")
    return [f".include {Path(netlist).resolve()}", "xarray d vbias 0 dac10_unit_array"], count


def units(unit, active, dummies):
    """One kit instance per unit: active units share drain and gate, dummies are tied to ground."""
    size = f"{unit['device']} w={unit['w_um']} l={unit['l_um']}"
    return ([f"xu{index} d vbias 0 0 {size}" for index in range(active)]
            + [f"xdummy{index} 0 0 0 0 {size}" for index in range(dummies)])


def whole_array(sizing):
    """Every unit source of the block on a square grid, the grid's spare cells and the rings as dummies."""
    segmentation = sizing["segmentation"]
    active = 2 ** (segmentation["unary_bits"] + segmentation["binary_bits"]) - 1
    side = math.isqrt(active - 1) + 1
    outer = side + 2 * sizing["array"]["dummy_rings"]
    return active, outer * outer - active


def deck(circuit, corner, sizing, whole_library=False):
    """A circuit at the unit's bias, loaded with mismatch, then POINTS operating points.
    With whole_library the models come through .lib, which makes ngspice read every section's files."""
    figures = sizing["corners"]["tt"]
    models = [f".lib {spice.library_path()} {corner['process']}_mm"] if whole_library else spice.model_lines(corner, True)
    return "\n".join([
        "* rates of a bench run",
        *models,
        ".option seed=1",
        *circuit,
        f"vbias vbias 0 {figures['vgs_v']}",
        f"vd d 0 {figures['headroom']['unit_drain_v']}",
        ".control",
        "rusage everything",
        "op",
        "rusage everything",
        *["op"] * POINTS,
        "rusage everything",
        ".endc",
        ".end",
        "",
    ])


def measure(name, text, folder):
    """Wall time, peak memory in bytes and mean DC point of one ngspice run in its own folder."""
    output, seconds, peak = spice.run_measured(text, Path(folder) / name, name)
    _, point = parse_rusage(output, POINTS)
    return seconds, peak, point


def check_times(report):
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        return {name: float(result["seconds"]) for name, result in checks.items()}
    except FileNotFoundError:
        raise RateError(f"{report}: no such file; run signoff first") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RateError(f"{report}: no check times ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/dac10_unit_array.spice")
    parser.add_argument("--sizing", default="build/dac10/sizing.json")
    parser.add_argument("--process", default="process/sky130_g5v0d10v5.json")
    parser.add_argument("--report", default="build/signoff/dac10/report.json")
    parser.add_argument("--folder", default="build/rates")
    arguments = parser.parse_args(argv)
    rows = []
    try:
        if not Path(arguments.netlist).is_file():
            raise RateError(f"{arguments.netlist}: no such file; run signoff extract first")
        sizing = json.loads(Path(arguments.sizing).read_text())
        corner = json.loads(Path(arguments.process).read_text())["corners"]["tt"]
        times = check_times(arguments.report)

        # circuits
        array, array_devices = extracted(arguments.netlist)
        active, dummies = whole_array(sizing)
        runs = [
            ("extracted_array", "extracted unit array", array_devices, array, False),
            ("whole_library", "the same through .lib of the whole library", array_devices, array, True),
            ("whole_array", f"whole array, {active} units and {dummies} dummies", active + dummies,
             units(sizing["unit"], active, dummies), False),
            ("block", "whole block", BLOCK_DEVICES, units(sizing["unit"], BLOCK_DEVICES, 0), False),
        ]

        # runs, one at a time
        for name, label, devices, circuit, whole_library in runs:
            seconds, peak, point = measure(name, deck(circuit, corner, sizing, whole_library), arguments.folder)
            rows.append((label, devices, seconds, peak, point))
    except (RateError, spice.SpiceError, OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        print(f"rates: {error}", file=sys.stderr)
        return 1

    print(f"ngspice runs with mismatch at tt, one op then {POINTS} timed")
    print("| run | devices | wall time (s) | peak memory (GB) | DC point (ms) |")
    print("| --- | --- | --- | --- | --- |")
    for label, devices, seconds, peak, point in rows:
        print(f"| {label} | {devices} | {seconds:.2f} | {peak / 1e9:.2f} | {point * 1e3:.1f} |")
    print()
    print("| signoff check | wall time (s) |")
    print("| --- | --- |")
    for name, seconds in sorted(times.items()):
        print(f"| {name} | {seconds:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
