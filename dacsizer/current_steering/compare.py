"""The tool's predicted worst-of-samples INL and DNL against sign-off's Monte Carlo, and its predicted settling
against the dynamic bench, corner by corner.

Sign-off writes report.json and, beside it, spec/values.csv with one line for each figure of each run. For
every netlist that the values name (the schematic, and later the extracted block) and every corner of the
sizing, the worst of the seeded samples is set against the tool's median prediction, and the settling of the
bench's one run a corner against the tool's. The planted fault scales each sample's INL by the ratio of the
half-width unit's sigma to the unit's, so a clean worst above the INL limit divided by that ratio is what lets
the fault be caught.
"""

import csv
import io
import json
import math
import re
from pathlib import Path

from ..files import read_text
from ..spec import SpecError
from .sizing_json import positive

LIMIT_RATIO = 1.5
SETTLING_TOLERANCE = 0.25
ROWS = {"inl": "median_worst_inl_lsb", "dnl": "median_worst_dnl_lsb"}
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")


class CompareError(SpecError):
    pass


def load_report(path, error=CompareError):
    """report.json and its spec check, which must hold a list of items; error is raised with one line."""
    path = Path(path)
    text = read_text(path, error, "a sign-off report", "no such file; run 'signoff run' first")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f"{path}: not JSON ({failure})") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise error(f"{path}: no spec section, so the Monte Carlo did not run")
    return report, spec


def read_report(path):
    """report.json, which must hold the spec check and its inl and dnl items."""
    path = Path(path)
    report, spec = load_report(path)
    names = {item.get("name") for item in spec["items"] if isinstance(item, dict)}
    missing = [row for row in ROWS if row not in names]
    if missing:
        raise CompareError(f"{path}: the spec section has no {' and no '.join(missing)} row")
    return report


def value_lines(path, rows=None, error=CompareError):
    """(line number, line, value) of each line of sign-off's values.csv that gives one of rows, or every line
    where rows is None; error is raised with one line."""
    text = read_text(path, error, "sign-off's values", "no such file; sign-off wrote no figures")
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise error(f"{path}: not sign-off's values (columns {reader.fieldnames})")
    for number, line in enumerate(reader, 2):
        if rows is not None and line["row"] not in rows:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise error(f"{path}: line {number} holds {line['value']!r}, which is not a number") from None
        yield number, line, value


def read_values(path, rows=tuple(ROWS)):
    """{(netlist, corner): {row: {sample: value}}} of the seeded samples in sign-off's values.csv."""
    path = Path(path)
    found = {}
    for number, line, value in value_lines(path, rows):
        where = SAMPLE.match(line["where"] or "")
        if not where:
            raise CompareError(f"{path}: line {number} gives {line['row']} at {line['where']!r}, not at a sample")
        if not (math.isfinite(value) and value >= 0):
            raise CompareError(f"{path}: line {number} holds {value}, which is not a magnitude")
        samples = found.setdefault((line["netlist"], where["corner"]), {}).setdefault(line["row"], {})
        sample = int(where["sample"])
        if sample in samples:
            raise CompareError(f"{path}: line {number} repeats {line['row']} of {line['where']}")
        samples[sample] = value
    if not found:
        raise CompareError(f"{path}: no seeded samples of {' or '.join(rows)}")
    return found


def read_corner_values(path, row):
    """{(netlist, corner): value} of a row that sign-off measures once a corner."""
    path = Path(path)
    found = {}
    for number, line, value in value_lines(path, (row,)):
        if not (math.isfinite(value) and value > 0):
            raise CompareError(f"{path}: line {number} holds {value}, which is not a positive figure")
        key = (line["netlist"], line["where"])
        if key in found:
            raise CompareError(f"{path}: line {number} repeats {row} of {line['where']}")
        found[key] = value
    if not found:
        raise CompareError(f"{path}: no {row} figures")
    return found


def settling_predictions(sizing):
    """{corner: predicted settling in ns} of sizing.json, each checked."""
    corners = sizing.get("settling", {}).get("corners") if isinstance(sizing, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise CompareError("sizing.json has no settling corners")
    found = {}
    for name, corner in corners.items():
        value = corner.get("total_ns") if isinstance(corner, dict) else None
        if not positive(value):
            raise CompareError(f"sizing.json: settling.corners.{name}.total_ns must be a positive number, "
                               f"got {value!r}")
        found[name] = value
    return found


def compare_settling(sizing, measured):
    """Rows of (netlist, corner, predicted, measured, difference over measured), and the lines that fail."""
    predicted = settling_predictions(sizing)
    table, failures = [], []
    for netlist in sorted({netlist for netlist, _ in measured}):
        for corner, prediction in predicted.items():
            value = measured.get((netlist, corner))
            if value is None:
                failures.append(f"{netlist} {corner} settling: no figure")
                continue
            difference = prediction / value - 1
            table.append((netlist, corner, prediction, value, difference))
            if abs(difference) > SETTLING_TOLERANCE:
                failures.append(f"{netlist} {corner} settling: the bench's {value:.4g} ns against predicted "
                                f"{prediction:.4g} ns, {100 * difference:+.1f} %, past "
                                f"{100 * SETTLING_TOLERANCE:g} %")
    return table, failures


def predictions(sizing):
    """{corner: (INL, DNL, fault sigma ratio)} of sizing.json, each checked."""
    corners = sizing.get("corners") if isinstance(sizing, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise CompareError("sizing.json has no corners")
    found = {}
    for name, corner in corners.items():
        figures = []
        for key in (*ROWS.values(), "half_width_sigma_ratio"):
            value = corner.get(key) if isinstance(corner, dict) else None
            if not positive(value):
                raise CompareError(f"sizing.json: corners.{name}.{key} must be a positive number, got {value!r}")
            figures.append(value)
        found[name] = tuple(figures)
    return found


def compare(sizing, values, samples, inl_limit):
    """Rows of (netlist, corner, {row: (predicted, worst, ratio)}, clean INL worst, catch threshold), and the
    lines that fail."""
    predicted = predictions(sizing)
    netlists = sorted({netlist for netlist, _ in values})
    table, failures = [], []
    for netlist in netlists:
        for corner, (inl, dnl, fault_ratio) in predicted.items():
            runs = values.get((netlist, corner))
            if runs is None:
                failures.append(f"{netlist} {corner}: no seeded samples")
                continue
            row = {}
            for name, prediction in zip(ROWS, (inl, dnl)):
                drawn = runs.get(name, {})
                if sorted(drawn) != list(range(1, samples + 1)):
                    failures.append(f"{netlist} {corner} {name}: {len(drawn)} samples numbered "
                                    f"{min(drawn, default=0)} to {max(drawn, default=0)}, expected 1 to {samples}")
                    continue
                worst = max(drawn.values())
                ratio = worst / prediction
                row[name] = (prediction, worst, ratio)
                if not 1 / LIMIT_RATIO <= ratio <= LIMIT_RATIO:
                    failures.append(f"{netlist} {corner} {name}: Monte Carlo {worst:.4g} LSB against predicted "
                                    f"{prediction:.4g} LSB, a ratio of {ratio:.3f}, outside 1/{LIMIT_RATIO:g} to "
                                    f"{LIMIT_RATIO:g}")
            clean = row["inl"][1] if "inl" in row else None
            table.append((netlist, corner, row, clean, inl_limit / fault_ratio))
    return table, failures


def text(table, failures, samples):
    lines = [f"Worst of {samples} seeded samples against the tool's median prediction, in LSB", "",
             "| netlist | corner | INL predicted | INL Monte Carlo | ratio | DNL predicted | DNL Monte Carlo | ratio "
             "| fault catch threshold | clean INL above it |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for netlist, corner, row, clean, threshold in table:
        cells = []
        for name in ROWS:
            cells += [f"{value:.3f}" for value in row[name]] if name in row else ["-"] * 3
        above = "-" if clean is None else ("yes" if clean > threshold else "no")
        lines.append(f"| {netlist} | {corner} | {' | '.join(cells)} | {threshold:.3f} | {above} |")
    lines.append("")
    lines += [f"fail: {line}" for line in failures] or [f"every ratio lies within 1/{LIMIT_RATIO:g} to {LIMIT_RATIO:g}"]
    return "\n".join(lines)


def settling_text(table):
    lines = ["", "Settling from the latching edge, the tool's prediction against the dynamic bench", "",
             "| netlist | corner | predicted (ns) | bench (ns) | difference |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {netlist} | {corner} | {predicted:.3f} | {measured:.3f} | {100 * difference:+.1f} % |"
              for netlist, corner, predicted, measured, difference in table]
    return "\n".join(lines)


def run(report_path, sizing):
    """The comparison's text and whether it failed."""
    read_report(report_path)
    path = Path(report_path).parent / "spec" / "values.csv"
    values = read_values(path)
    settling = read_corner_values(path, "settling")
    samples = sizing.get("yield", {}).get("samples")
    inl_limit = sizing.get("error", {}).get("inl_lsb")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise CompareError(f"sizing.json: yield.samples must be a whole number of at least 1, got {samples!r}")
    if not positive(inl_limit):
        raise CompareError(f"sizing.json: error.inl_lsb must be a positive number, got {inl_limit!r}")
    table, failures = compare(sizing, values, samples, inl_limit)
    settled, late = compare_settling(sizing, settling)
    failures += late
    return text(table, failures, samples) + "\n" + settling_text(settled), bool(failures)
