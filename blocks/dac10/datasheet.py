"""Datasheet of dac10, written from one sign-off run.

Every row of the locked limits is given with its worst figure over the run's corners and samples, the corner
that gave it and its margin, read from sign-off's spec/values.csv and checked against report.json. A row that
stands in signoff/pending says so with the reason that report.json gives. The plots show the INL and DNL of
each corner's worst sample, from the static bench's linearity.csv, and the sine bench's spectrum, from its
spectrum.csv.
"""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

from dacsizer.current_steering import compare
from dacsizer.files import read_text

NAME = "dac10"
SIGNOFF = Path("build/signoff") / NAME
LIMITS = Path("signoff") / f"{NAME}.limits.toml"
DESIGN = Path("doc/design.rst")
PENDING = Path("signoff/pending")
PLOTS = f"{NAME}_datasheet"
SAMPLE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>\d+))?$")
NETLIST = "schematic"


class DatasheetError(ValueError):
    pass


# inputs

def read_limits(path):
    """The spec rows of the locked limits in the file's order, each with its bounds, unit, description and
    corners."""
    text = read_text(path, DatasheetError, "a limits file")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not a TOML file ({error})") from None
    rows = []
    for entry in table.get("spec", []):
        name = entry.get("name")
        low, high = entry.get("min"), entry.get("max")
        if not isinstance(name, str) or (low is None and high is None):
            raise DatasheetError(f"{path}: a spec row without a name or a bound")
        corners = entry.get("corners") or [corner["name"] for corner in table.get("corner", [])]
        rows.append({"row": name, "min": low, "max": high, "unit": entry.get("unit", ""),
                     "about": entry.get("about", ""), "corners": corners})
    if not rows:
        raise DatasheetError(f"{path}: no spec rows")
    return rows


def read_report(path):
    """report.json's verdict, its spec items by name and its figures."""
    report, spec = compare.load_report(path, DatasheetError)
    items = {item["name"]: item for item in spec["items"] if isinstance(item, dict) and "name" in item}
    verdict, figures = report.get("verdict"), report.get("figures")
    if not isinstance(verdict, str) or not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no verdict or no figures")
    return {"verdict": verdict, "items": items, "figures": figures}


def read_table(path):
    """{row's description: status} of sign-off's spec/table.md."""
    text = read_text(path, DatasheetError, "sign-off's table", "no such file; sign-off wrote no table")
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or "Status" not in lines[0]:
        raise DatasheetError(f"{path}: not sign-off's table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line of {len(cells)} cells under a header of {len(header)}")
        entry = dict(zip(header, cells))
        found[entry["Row"]] = entry["Status"]
    return found


def read_values(path):
    """{row: [(corner, sample or None, value)]} of the schematic's figures in sign-off's values.csv."""
    found = {}
    for number, line, value in compare.value_lines(path, error=DatasheetError):
        where = SAMPLE.match(line["where"] or "")
        if not where or not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} can't be read ({line['where']!r}, {line['value']!r})")
        if line["netlist"] != NETLIST:
            continue
        sample = int(where["sample"]) if where["sample"] else None
        found.setdefault(line["row"], []).append((where["corner"], sample, value))
    return found


def read_pending(path, name=NAME):
    """{row: reason} of the pending rows of the block's specification and of the plan's rows that signoff
    prints but does not judge."""
    text = read_text(path, DatasheetError, "the pending list")
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] in (name, "plan") and parts[1] == "spec":
            found[parts[2]] = reason.strip()
    return found


def read_ports(path):
    """[(port, direction, description)] of the Ports table of the design document."""
    text = read_text(path, DatasheetError, "the design document")
    lines = text.splitlines()
    try:
        start = lines.index("Ports")
    except ValueError:
        raise DatasheetError(f"{path}: no Ports section") from None
    rows, current = [], None
    for line in lines[start + 2:]:
        if line.startswith(".. list-table::"):
            continue
        if line and not line.startswith(" "):
            break
        stripped = line.strip()
        if stripped.startswith("* - "):
            current = [stripped[4:]]
            rows.append(current)
        elif stripped.startswith("- ") and current is not None:
            current.append(stripped[2:])
        elif stripped and current is not None and not stripped.startswith(":"):
            current[-1] += " " + stripped
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        raise DatasheetError(f"{path}: the Ports table is not three columns")
    return [tuple(row) for row in rows[1:]]


def read_column(path, column):
    """{code or bin: value} of one column of a bench's CSV; empty cells are left out."""
    text = read_text(path, DatasheetError, "a bench's table", "no such file; its bench wrote no table")
    reader = csv.DictReader(io.StringIO(text))
    key = reader.fieldnames[0] if reader.fieldnames else None
    if key is None or column not in reader.fieldnames:
        raise DatasheetError(f"{path}: no {column} column")
    found = {}
    for number, line in enumerate(reader, 2):
        try:
            if line[column] not in ("", None):
                found[float(line[key])] = float(line[column])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: line {number} can't be read") from None
    if not found:
        raise DatasheetError(f"{path}: no {column} figures")
    return found


# rows

def margin(value, low, high):
    """How far value lies inside its bounds, negative outside; the nearer bound counts."""
    margins = []
    if high is not None:
        margins.append(high - value)
    if low is not None:
        margins.append(value - low)
    return min(margins)


def worst(figures, low, high):
    """The figure with the least margin, as (corner, sample, value); of equal margins the first."""
    if not figures:
        raise DatasheetError("no figures to take the worst of")
    return min(figures, key=lambda figure: margin(figure[2], low, high))


def rows(limits, report, table, values, pending):
    """One entry for each row of the limits, with its worst figure or the reason it has none."""
    found = []
    for limit in limits:
        name = limit["row"]
        item = report["items"].get(name)
        reported = report["figures"].get(f"spec.{name}.{NETLIST}")
        if item is None and reported is None:
            raise DatasheetError(f"report.json: the spec section has no {name} row")
        if limit["about"] not in table:
            raise DatasheetError(f"table.md: no line for the {name} row")
        entry = dict(limit, pending=(item or {}).get("pending") or pending.get(name), status=table[limit["about"]])
        figures = values.get(name)
        if figures:
            missing = sorted(set(limit["corners"]) - {corner for corner, _, _ in figures})
            if missing:
                raise DatasheetError(f"values.csv: the {name} row has no figure at {', '.join(missing)}")
            corner, sample, value = worst(figures, limit["min"], limit["max"])
            if reported is None or not math.isclose(value, reported, rel_tol=1e-9):
                raise DatasheetError(f"values.csv: the worst {name} figure, {value:g}, is not report.json's "
                                     f"{reported}")
            entry.update(corner=corner, sample=sample, value=value,
                         margin=margin(value, limit["min"], limit["max"]))
        elif reported is not None:
            raise DatasheetError(f"values.csv: no {name} figures, where report.json gives {reported:g}")
        elif entry["pending"] is None:
            raise DatasheetError(f"values.csv: the {name} row has no figures and is not pending")
        found.append(entry)
    return found


def worst_samples(values, row):
    """{corner: sample} of the sample with the largest figure of row at each corner."""
    found = {}
    for corner, sample, value in values.get(row, []):
        if sample is not None and (corner not in found or value > found[corner][1]):
            found[corner] = (sample, value)
    if not found:
        raise DatasheetError(f"values.csv: no samples of the {row} row")
    return {corner: sample for corner, (sample, _) in found.items()}


# plots

def _png(figure):
    from matplotlib import pyplot

    figure.tight_layout()
    data = io.BytesIO()
    figure.savefig(data, format="png", dpi=90, metadata={"Software": None})
    pyplot.close(figure)
    return data.getvalue()


def plot_linearity(signoff, values):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(7.5, 6.0), sharex=True)
    for axis, row, column in ((axes[0], "inl", "inl_lsb"), (axes[1], "dnl", "dnl_lsb")):
        for corner, sample in sorted(worst_samples(values, row).items()):
            table = read_column(signoff / "spec" / "static" / f"{corner}_sample_{sample}" / "linearity.csv", column)
            axis.plot(list(table), list(table.values()), linewidth=0.7, label=f"{corner}, sample {sample}")
        axis.set_ylabel(f"{row.upper()} (LSB)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    axes[1].set_xlabel("code")
    return _png(figure)


def plot_spectrum(signoff, corner, limit):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = read_column(signoff / "spec" / "sine" / corner / "spectrum.csv", "dbc")
    frequencies = read_column(signoff / "spec" / "sine" / corner / "spectrum.csv", "frequency_mhz")
    figure, axis = pyplot.subplots(figsize=(7.5, 3.5))
    axis.vlines([frequencies[index] for index in table], -150, list(table.values()), linewidth=0.8)
    axis.axhline(-limit, color="tab:red", linestyle="--", linewidth=0.8, label=f"limit, {limit:g} dBc")
    axis.legend(fontsize=8, loc="upper right")
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.grid(True, linewidth=0.3)
    return _png(figure)


# document

def _number(value):
    return "" if value is None else f"{value:g}"


def _limit(entry):
    if entry["min"] is not None and entry["max"] is not None:
        return f"{_number(entry['min'])} to {_number(entry['max'])} {entry['unit']}"
    if entry["max"] is not None:
        return f"at most {_number(entry['max'])} {entry['unit']}"
    return f"at least {_number(entry['min'])} {entry['unit']}"


def markdown(ports, entries, report, run, spectrum_corner):
    lines = [f"# {NAME} datasheet", "",
             f"Generated by `python3 -m blocks.{NAME}.datasheet` (`make datasheet`) from sign-off's figures {run}, "
             f"whose verdict was SIGNOFF {report['verdict']}. Do not edit it by hand.", "",
             f"{NAME} is the 10-bit transmit-baseband DAC of the test radio, a segmented NMOS current-steering DAC "
             f"that steers 2 mA into two 50 ohm poly loads at 50 MS/s on SKY130's 5 V devices at 3.3 V.", "",
             "## Ports", "", "| port | direction | description |", "| --- | --- | --- |"]
    lines += [f"| {port} | {direction} | {description} |" for port, direction, description in ports]
    lines += ["", "## Specification", "",
              "Each figure is the worst over the corners and mismatch samples that the row names, on the "
              "schematic netlist, and the margin is its distance to the nearer bound.", "",
              "| row | limit | worst | corner | margin | state |", "| --- | --- | --- | --- | --- | --- |"]
    for entry in entries:
        where = "" if "corner" not in entry else entry["corner"] + (
            f", sample {entry['sample']}" if entry["sample"] is not None else "")
        worst_text = "" if "value" not in entry else f"{entry['value']:.5g} {entry['unit']}"
        margin_text = "" if "margin" not in entry else f"{entry['margin']:.4g} {entry['unit']}"
        state = entry["status"] + (f"; pending: {entry['pending']}" if entry["pending"] else "")
        lines.append(f"| {entry['row']} | {_limit(entry)} | {worst_text} | {where} | {margin_text} | {state} |")
    lines += ["", "## Linearity", "",
              "INL and DNL of the sample with the largest figure at each corner.", "",
              f"![INL and DNL of the worst sample at each corner]({PLOTS}/linearity.png)", "",
              "## Spectrum", "",
              f"The sine bench's record of 19 cycles in 500 samples at {spectrum_corner}, every bin against the "
              f"tone.", "", f"![Spectrum of the sine bench]({PLOTS}/spectrum.png)", ""]
    return "\n".join(lines)


def write(signoff, output, run, limits=LIMITS, design=DESIGN, pending=PENDING):
    """Read everything first, then write the document and its plots."""
    signoff, output = Path(signoff), Path(output)
    report = read_report(signoff / "report.json")
    table = read_table(signoff / "spec" / "table.md")
    values = read_values(signoff / "spec" / "values.csv")
    entries = rows(read_limits(limits), report, table, values, read_pending(pending))
    ports = read_ports(design)
    sine = next((entry for entry in entries if entry["row"] == "sfdr"), None)
    if sine is None or sine["min"] is None:
        raise DatasheetError(f"{limits}: no sfdr row with a least value")
    spectrum_corner = sine["corners"][0]
    text = markdown(ports, entries, report, run, spectrum_corner)
    images = {"linearity.png": plot_linearity(signoff, values),
              "spectrum.png": plot_spectrum(signoff, spectrum_corner, sine["min"])}
    plots = output / PLOTS
    plots.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        (plots / name).write_bytes(data)
    (output / f"{NAME}_datasheet.md").write_text(text)
    return output / f"{NAME}_datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("output", help="folder that receives dac10_datasheet.md and its plots")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="sign-off's folder of the block")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    arguments = parser.parse_args(argv)
    try:
        path = write(arguments.signoff, arguments.output, arguments.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
