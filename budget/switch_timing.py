"""Timing of one unary segment's latch and switches in the sine bench's steps, run once outside CI.

It runs the sine bench's step transient of the whole schematic at one corner with the nodes of the unary
segment that the steps switch written out too, and prints when each node crosses half VDD after the
latching edge, switching on and switching off, and when the output reaches half its step.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks.dac10.benches import common, sine  # noqa: E402
from budget.static_crosscheck import CrossCheckError, corners, write_header  # noqa: E402
from dacsizer import spice  # noqa: E402
from dacsizer.current_steering import sizing_json, transfer, waveform  # noqa: E402

NODES = ("clkb", "clki", "qb", "q", "swp", "swn")


def crossing(times, values, level, start, stop):
    """The first time in [start, stop] at which the waveform crosses level, or None."""
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before * after < 0:
            return times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default="build/dac10/dac10.spice")
    parser.add_argument("--sizing", default=common.SIZING)
    parser.add_argument("--limits", default="signoff/dac10.limits.toml")
    parser.add_argument("--folder", default="build/switch_timing")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    folder, netlist = Path(arguments.folder).resolve(), Path(arguments.netlist).resolve()
    try:
        sizing = sizing_json.read(arguments.sizing)
        unary_bits, binary_bits = transfer.split(sizing)
        corner = corners(arguments.limits)[arguments.corner]
        if not unary_bits:
            raise CrossCheckError("the split has no unary segment")
        segment = f"u{sine.bases(unary_bits, binary_bits)[0] >> binary_bits}"
        probes = ["v(xdut.clkb)", "v(xdut.clki)", *(f"v(xdut.{node}_{segment})" for node in NODES[2:])]
        deck = sine.deck(write_header(corner, None, folder), netlist, sizing["name"], unary_bits, binary_bits,
                         probes=probes)
        spice.run(deck, folder, "switch_timing")
        table = waveform.read(folder / sine.WAVEFORM, [*sine.COLUMNS, *probes])
    except (CrossCheckError, sine.BenchError, transfer.TransferError, sizing_json.SizingError, spice.SpiceError,
            OSError, KeyError) as error:
        print(f"switch_timing: {error}", file=sys.stderr)
        return 1
    times, vdd = table["time"], corner["vdd"]
    edges = waveform.rising_edges(times, table["clock"], vdd / 2)

    print(f"unary segment {segment.upper()} of {sizing['name']} at {arguments.corner}, in ns after the latching edge")
    print("| step | " + " | ".join(NODES) + " | switch gates cross | output at half its step |")
    print("| --- |" + " --- |" * (len(NODES) + 2))

    # the first base's unary steps, which switch the probed segment
    updates = {}
    for index, (_, role) in enumerate(sine.plan(unary_bits, binary_bits)):
        if role in (("unary", "on"), ("unary", "off")):
            updates.setdefault(role[1], index)
    for name, update in updates.items():
        edge, window = edges[update], edges[update] + 10e-9
        found = [crossing(times, table[probe], vdd / 2, edge, window) for probe in probes]
        gates = [one - other for one, other in zip(table[probes[-2]], table[probes[-1]])]
        crossed = crossing(times, gates, 0.0, edge, window)
        before = waveform.mean(times, table["vout"], edge - 2e-9, edge)
        after = waveform.mean(times, table["vout"], edges[update] + 10e-9, edges[update + 1] - 1e-9)
        half = crossing(times, table["vout"], (before + after) / 2, edge, window)
        cells = [f"{(time - edge) * 1e9:.3f}" if time is not None else "-" for time in [*found, crossed, half]]
        print(f"| {name} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
