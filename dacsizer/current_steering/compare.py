"""The tool's predicted worst-of-samples INL and DNL against sign-off's Monte Carlo, corner by corner.

Sign-off writes report.json and, beside it, spec/values.csv with one line for each figure of each run. For
every netlist that the values name (the schematic, and later the extracted block) and every corner of the
sizing, the worst of the seeded samples is set against the tool's median prediction. The planted fault
scales each sample's INL by the ratio of the half-width unit's sigma to the unit's, so a clean worst above
the INL limit divided by that ratio is what lets the fault be caught.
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
ROWS = {"inl": "median_worst_inl_lsb", "dnl": "median_worst_dnl_lsb"}
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")


class CompareError(SpecError):
    pass


def read_report(path):
    """report.json, which must hold the spec check and its inl and dnl items."""
    path = Path(path)
    text = read_text(path, CompareError, "a sign-off report", "no such file; run 'signoff run' first")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: not JSON ({error})") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise CompareError(f"{path}: no spec section, so the Monte Carlo did not run")
    names = {item.get("name") for item in spec["items"] if isinstance(item, dict)}
    missing = [row for row in ROWS if row not in names]
    if missing:
        raise CompareError(f"{path}: the spec section has no {' and no '.join(missing)} row")
    return report


def read_values(path, rows=tuple(ROWS)):
    """{(netlist, corner): {row: {sample: value}}} of the seeded samples in sign-off's values.csv."""
    path = Path(path)
    text = read_text(path, CompareError, "sign-off's values", "no such file; sign-off wrote no figures")
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise CompareError(f"{path}: not sign-off's values (columns {reader.fieldnames})")
    found = {}
    for number, line in enumerate(reader, 2):
        if line["row"] not in rows:
            continue
        where = SAMPLE.match(line["where"] or "")
        if not where:
            raise CompareError(f"{path}: line {number} gives {line['row']} at {line['where']!r}, not at a sample")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise CompareError(f"{path}: line {number} holds {line['value']!r}, which is not a number") from None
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


def run(report_path, sizing):
    """The comparison's text and whether it failed."""
    read_report(report_path)
    values = read_values(Path(report_path).parent / "spec" / "values.csv")
    samples = sizing.get("yield", {}).get("samples")
    inl_limit = sizing.get("error", {}).get("inl_lsb")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise CompareError(f"sizing.json: yield.samples must be a whole number of at least 1, got {samples!r}")
    if not positive(inl_limit):
        raise CompareError(f"sizing.json: error.inl_lsb must be a positive number, got {inl_limit!r}")
    table, failures = compare(sizing, values, samples, inl_limit)
    return text(table, failures, samples), bool(failures)
