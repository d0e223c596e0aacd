"""Measures what a bench run costs on this machine: model load and one DC point on the extracted
unit array, and each sign-off check's wall time from the last sign-off report."""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dacsizer import spice  # noqa: E402

POINTS = 20
LOADING = re.compile(r"^Netlist loading time\s*=\s*([0-9.eE+-]+)\s*$", re.M)
SINCE = re.compile(r"^elapsed time since last call \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.M)


class RateError(ValueError):
    pass


def parse_rusage(output, points):
    """Model load time and the mean time of one DC point, from the deck's two rusage reports."""
    loading = LOADING.findall(output)
    since = SINCE.findall(output)
    if not loading or len(since) != 2:
        raise RateError("ngspice printed no complete rusage report")
    try:
        return float(loading[0]), float(since[1]) / points
    except ValueError:
        raise RateError("ngspice's rusage report holds a value that is not a number") from None


def deck(netlist, corner, sizing, whole_library=False):
    """The extracted array at the unit's bias, loaded with mismatch, then POINTS operating points.
    With whole_library the models come through .lib, which makes ngspice read every section's files."""
    figures = sizing["corners"]["tt"]
    models = [f".lib {spice.library_path()} {corner['process']}_mm"] if whole_library else spice.model_lines(corner, True)
    return "\n".join([
        "* rates on the extracted unit array",
        *models,
        ".option seed=1",
        f".include {Path(netlist).resolve()}",
        f"vbias vbias 0 {figures['vgs_v']}",
        f"vd d 0 {figures['headroom']['unit_drain_v']}",
        "xarray d vbias 0 dac10_unit_array",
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
    arguments = parser.parse_args(argv)
    try:
        if not Path(arguments.netlist).is_file():
            raise RateError(f"{arguments.netlist}: no such file; run signoff extract first")
        sizing = json.loads(Path(arguments.sizing).read_text())
        corner = json.loads(Path(arguments.process).read_text())["corners"]["tt"]
        output = spice.run(deck(arguments.netlist, corner, sizing), "build/rates", "rates")
        loading, point = parse_rusage(output, POINTS)
        output = spice.run(deck(arguments.netlist, corner, sizing, True), "build/rates", "whole_library")
        whole_loading, _ = parse_rusage(output, POINTS)
        times = check_times(arguments.report)
    except (RateError, spice.SpiceError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"rates: {error}", file=sys.stderr)
        return 1
    print("| step | wall time (s) |")
    print("| --- | --- |")
    print(f"| model load with mismatch, extracted unit array, tt | {loading:.2f} |")
    print(f"| the same through .lib of the whole library | {whole_loading:.2f} |")
    print(f"| one DC operating point, mean of {POINTS} | {point:.4f} |")
    for name, seconds in sorted(times.items()):
        print(f"| signoff check {name} | {seconds:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
