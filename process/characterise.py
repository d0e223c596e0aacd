"""Characterises the kit's 5 V transistors into the process table that dacsizer sizes from."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dacsizer import spice  # noqa: E402

KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
MODEL_FOLDER = "libs.tech/combined/continuous"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "low", "high")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUNS_AT_ONCE = 2

DRAIN_W_UM = [0.84, 2, 5]
DRAIN_L_UM = [0.5, 1, 2, 4, 8, 20]
DRAIN_VSB_V = [0, 0.4, 1.2, 2.4]
DRAIN_THRESHOLD_A = 1e-7
DRAIN_OVERDRIVE_V = [-0.1, 0.2, 0.5, 0.8, 1.1, 1.5, 2]
DRAIN_VDS_V = [0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0, 2.5]
DRAIN_VDS_STEP_V = 0.1

DEVICES = {
    "nfet_g5v0d10v5": {
        "model": "sky130_fd_pr__nfet_g5v0d10v5", "polarity": "n",
        "w_um": [0.42, 0.6, 0.84, 1, 2, 3, 5], "l_um": [0.5, 0.6, 0.8, 1, 2, 3, 4, 8, 20], "vsb_v": [0, 0.4, 0.8, 1.2, 1.8, 2.4],
        "drain": {"w_um": DRAIN_W_UM, "l_um": DRAIN_L_UM, "vsb_v": DRAIN_VSB_V},
    },
    "pfet_g5v0d10v5": {
        "model": "sky130_fd_pr__pfet_g5v0d10v5", "polarity": "p",
        "w_um": [0.42, 1, 2, 5], "l_um": [0.5, 0.8, 1, 2, 4, 8, 20], "vsb_v": [0, 1.2],
    },
}
VDS_V = 1.0
VGS_STEP_V = 0.1
VGS_MAX_V = 3.6
TABLE_VGS_V = [0, 0.4, *[round(0.6 + 0.1 * step, 1) for step in range(9)],
               *[round(1.6 + 0.2 * step, 1) for step in range(11)]]
OUTPUT_W_UM = 2
OUTPUT_L_UM = [0.5, 1, 4, 16]
OUTPUT_VGS_V = [1.2, 1.8, 2.4]
OUTPUT_VDS_STEP_V = 0.2
QUANTITIES = ("id", "gm", "gds", "vdsat")
LOAD_RESISTOR = "sky130_fd_pr__res_generic_po"
# Two widths at one length give the sheet resistance and the electrical width offset
LOAD_RESISTOR_W_UM = (5, 20)
LOAD_RESISTOR_L_UM = 20
CAPACITANCE_W_UM = 2
CAPACITANCE_L_UM = [0.5, 1, 2, 4, 8]
CAPACITANCE_VDS_OVER_VDD = 0.5
# Drawn drain diffusion of the layout templates: ad = W x this, pd = 2 (W + this)
DIFFUSION_UM = 0.33
INVERTER = {"n": {"device": "nfet_g5v0d10v5", "w_um": 0.84, "l_um": 0.5},
            "p": {"device": "pfet_g5v0d10v5", "w_um": 1.68, "l_um": 0.5}}
LOADS_FF = [0, 5, 10, 20, 40]
FANOUTS = [1, 2, 4, 8]
EDGE_PS = 100
EDGE_START_NS = 1
EDGE_GAP_NS = 5
TRANSIENT_STEP_PS = 1


class CharacteriseError(Exception):
    pass


# kit model files

def matching_terms(text, source):
    """{name: value} of the matching constants (sw_mm_*) defined in a model file; an expression gives None."""
    terms = {}
    for number, line in enumerate(text.split("\n"), 1):
        if "sw_mm_" not in line or line.lstrip().startswith("*"):
            continue
        match = re.fullmatch(rf"\s*(?:\+|\.param)\s*(sw_mm_\w+)\s*=\s*({NUMBER}|\{{[^{{}}]*\}})\s*(;.*)?", line)
        if not match:
            raise CharacteriseError(f"{source} line {number}: cannot read matching constant: {line.strip()[:80]}")
        if match[1] in terms:
            raise CharacteriseError(f"{source} line {number}: {match[1]} is defined twice")
        terms[match[1]] = None if match[2].startswith("{") else float(match[2])
    return terms


def threshold_coefficient(terms, model, source):
    name = f"sw_mm_vth0_{model}"
    if name not in terms:
        raise CharacteriseError(f"{source}: no {name}")
    if terms[name] is None:
        raise CharacteriseError(f"{source}: {name} is an expression, not a number")
    return terms[name]


def resistor_terms(terms, source):
    found = {name: value for name, value in terms.items() if name.startswith("sw_mm_sky130_fd_pr__res_")}
    if not found or None in found.values():
        raise CharacteriseError(f"{source}: no poly resistor matching constants given as numbers")
    return found


def mismatch_scaling(text, name, source):
    """The size expression under the square root that divides a matching constant where a model uses it."""
    match = re.search(rf"\b{name}\*[^{{}}\n]*?AGAUSS\([^()]*\)/sqrt\(([^()]*)\)", text)
    if not match:
        raise CharacteriseError(f"{source}: {name} is not used as constant*AGAUSS(...)/sqrt(size)")
    return match[1]


def subcircuit(text, model, source):
    match = re.search(rf"(?ims)^\.subckt\s+{model}\s(.*?)^\.ends\s+{model}\s*$", text)
    if not match:
        raise CharacteriseError(f"{source}: no subcircuit {model}")
    return match[1]


def bin_family(body, model, source):
    """The model name that the subcircuit's transistor card uses, whose numbered cards are the bins."""
    match = re.search(rf"(?im)^M{model}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)\s", body)
    if not match:
        raise CharacteriseError(f"{source}: subcircuit {model} has no transistor card")
    return match[1]


def model_bins(text, family, source):
    """[(name, lmin, lmax, wmin, wmax)] in um of the numbered model cards family.N, read from their + lines."""
    bins, card, lines = [], None, text.split("\n")
    for number, line in enumerate(lines + [""], 1):
        if card and line.startswith("+"):
            card[2].append((number, line))
            continue
        if card:
            bins.append(bin_limits(*card, source))
            card = None
        match = re.match(rf"(?i)\.model\s+({family}\.\S+)\s", line)
        if match:
            if not re.fullmatch(rf"{family}\.\d+", match[1]):
                raise CharacteriseError(f"{source} line {number}: cannot read model name {match[1]}")
            card = (match[1], number, [])
    if not bins:
        raise CharacteriseError(f"{source}: no model cards {family}.N")
    return bins


def bin_limits(name, start, lines, source):
    found = {}
    for number, line in lines:
        for key, value in re.findall(r"(?i)\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", line):
            if not re.fullmatch(NUMBER, value):
                raise CharacteriseError(f"{source} line {number}: {name} {key} = {value} is not a number")
            found[key.lower()] = float(value) * 1e6
    missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in found]
    if missing:
        raise CharacteriseError(f"{source} line {start}: {name} has no {', '.join(missing)}")
    if not (0 < found["lmin"] < found["lmax"] and 0 < found["wmin"] < found["wmax"]):
        raise CharacteriseError(f"{source} line {start}: {name} has empty limits")
    return (name, *(round(found[key], 6) for key in ("lmin", "lmax", "wmin", "wmax")))


# corners and models

def corners(path):
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if not entries:
        raise CharacteriseError(f"{path}: no [[corner]] tables")
    found = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise CharacteriseError(f"{path}: cannot read corner {entry!r}")
        name = entry.get("name")
        if not name or name in found or "vdd" not in entry or "temp" not in entry:
            raise CharacteriseError(f"{path}: each corner needs a name of its own, vdd and temp")
        corner = {"process": entry.get("process", name), "vdd": entry["vdd"], "temp": entry["temp"],
                  "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
        if corner["process"] not in PROCESSES or {corner["res"], corner["cap"]} - set(PASSIVE_CORNERS):
            raise CharacteriseError(f"{path}: corner {name} has a process or res/cap the kit does not have")
        if (corner["res"] == "typ") != (corner["cap"] == "typ"):
            raise CharacteriseError(f"{path}: corner {name} moves only one of res and cap")
        found[name] = corner
    return found


# decks

def steps(stop, step, start=0.0):
    count = round((stop - start) / step)
    return [round(start + index * step, 6) for index in range(count + 1)]


def transfer_grid(device):
    return [(w, l, vsb) for w in device["w_um"] for l in device["l_um"] for vsb in device["vsb_v"]]


def probe(model, instance, quantity):
    return f"@m.{instance}.m{model}[{quantity}]"


def drain_grid(device):
    return [(w, l, vsb) for w in device["drain"]["w_um"] for l in device["drain"]["l_um"]
            for vsb in device["drain"]["vsb_v"]]


def header(name, corner):
    return [f"* {name} at {corner['process']} {corner['vdd']} V {corner['temp']} C", *spice.model_lines(corner),
            f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def saved(saves):
    return [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]


def deck(name, device, corner):
    """Transfer devices share gate g and drain d, with one bulk node per VSB; output devices share g2 and d2."""
    model, sign = device["model"], 1 if device["polarity"] == "n" else -1
    lines = [*header(name, corner),
             f"vd d 0 {sign * VDS_V}", "vg g 0 0", f"vd2 d2 0 {sign * VDS_V}", f"vg2 g2 0 {sign * OUTPUT_VGS_V[0]}"]
    for index, vsb in enumerate(device["vsb_v"]):
        lines.append(f"vb{index} b{index} 0 {-sign * vsb}")
    saves = []
    for index, (w, l, vsb) in enumerate(transfer_grid(device)):
        lines.append(f"xt{index} d g 0 b{device['vsb_v'].index(vsb)} {model} w={w} l={l}")
        saves += [probe(model, f"xt{index}", quantity) for quantity in QUANTITIES]
    for index, l in enumerate(OUTPUT_L_UM):
        lines.append(f"xo{index} d2 g2 0 0 {model} w={OUTPUT_W_UM} l={l}")
        saves += [probe(model, f"xo{index}", quantity) for quantity in ("id", "gds")]
    vgs_step = OUTPUT_VGS_V[1] - OUTPUT_VGS_V[0]
    lines += [*saved(saves), ".control", "set wr_vecnames", "set wr_singlescale",
              f"dc vg 0 {sign * VGS_MAX_V} {sign * VGS_STEP_V}", "wrdata transfer.txt all",
              f"dc vd2 {sign * OUTPUT_VDS_STEP_V} {sign * VGS_MAX_V} {sign * OUTPUT_VDS_STEP_V} "
              f"vg2 {sign * OUTPUT_VGS_V[0]} {sign * OUTPUT_VGS_V[-1]} {sign * vgs_step}",
              "wrdata output.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_deck(name, device, corner, rows):
    """Drain sweep devices share drain d, each with its own gate source stepped through its rows' VGS."""
    model, sign = device["model"], 1 if device["polarity"] == "n" else -1
    lines = [*header(name, corner), f"vd d 0 {sign * VDS_V}"]
    for index, vsb in enumerate(device["drain"]["vsb_v"]):
        lines.append(f"vb{index} b{index} 0 {-sign * vsb}")
    saves = []
    for index, (w, l, vsb) in enumerate(drain_grid(device)):
        lines += [f"vg{index} g{index} 0 {sign * rows[index][0]}",
                  f"xs{index} d g{index} 0 b{device['drain']['vsb_v'].index(vsb)} {model} w={w} l={l}"]
        saves += [probe(model, f"xs{index}", quantity) for quantity in ("id", "gds")]
    lines += [*saved(saves), ".control", "set wr_vecnames", "set wr_singlescale"]
    for row in range(len(DRAIN_OVERDRIVE_V)):
        lines += [f"alter vg{index} dc={sign * vgs[row]}" for index, vgs in enumerate(rows)]
        lines += [f"dc vd {sign * DRAIN_VDS_V[0]} {sign * DRAIN_VDS_V[-1]} {sign * DRAIN_VDS_STEP_V}",
                  f"wrdata drain{row}.txt all"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def resistor_deck(corner):
    """One volt across each width of the load resistor; the source currents give the resistances."""
    lines = [*header(LOAD_RESISTOR, corner)]
    for index, w in enumerate(LOAD_RESISTOR_W_UM):
        lines += [f"vr{index} r{index} 0 1", f"xr{index} r{index} 0 {LOAD_RESISTOR} w={w} l={LOAD_RESISTOR_L_UM}"]
    saves = [f"i(vr{index})" for index in range(len(LOAD_RESISTOR_W_UM))]
    return "\n".join([*lines, ".control", "set wr_vecnames", "set wr_singlescale", "op",
                      "wrdata resistor.txt " + " ".join(saves), ".endc", ".end"]) + "\n"


def capacitance_deck(name, device, corner):
    """Gate fingers on and off at each length, and one drain finger off with its diffusion, on a shared drain."""
    model, sign, vdd = device["model"], 1 if device["polarity"] == "n" else -1, corner["vdd"]
    w, diffusion = CAPACITANCE_W_UM, DIFFUSION_UM
    lines = [*header(name, corner), f"vd d 0 {sign * vdd * CAPACITANCE_VDS_OVER_VDD:g}", f"vg g 0 {sign * vdd:g}"]
    saves = []
    for index, l in enumerate(CAPACITANCE_L_UM):
        lines += [f"xon{index} d g 0 0 {model} w={w} l={l}", f"xoff{index} d 0 0 0 {model} w={w} l={l}"]
        saves += [probe(model, f"xon{index}", "cgg"), probe(model, f"xoff{index}", "cgg")]
    area, perimeter = f"{w * diffusion:g}", f"{2 * (w + diffusion):g}"
    lines.append(f"xdrain d 0 0 0 {model} w={w} l={CAPACITANCE_L_UM[0]} "
                 f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    saves.append(probe(model, "xdrain", "capbd"))
    return "\n".join([*lines, *saved(saves), ".control", "set wr_vecnames", "set wr_singlescale", "op",
                      "wrdata capacitance.txt " + " ".join(saves), ".endc", ".end"]) + "\n"


def capacitance_fit(name, device, table):
    """cgg = a W L + b W through the mean of on and off at each length, least squares on each length's error
    over its value, so that short fingers count as much as long ones; drain per um is a 2 um finger's capbd over
    its width, ends included."""
    model, w = device["model"], CAPACITANCE_W_UM
    gates = [sum(abs(vector(table, probe(model, f"{state}{index}", "cgg"), 1, name)[0]) for state in ("xon", "xoff"))
             / 2 * 1e15 for index in range(len(CAPACITANCE_L_UM))]
    drain = abs(vector(table, probe(model, "xdrain", "capbd"), 1, name)[0]) * 1e15
    if min(gates) <= 0 or drain <= 0:
        raise CharacteriseError(f"{name}: no gate or no drain capacitance")
    area, width = least_squares([(w * l / gate, w / gate) for l, gate in zip(CAPACITANCE_L_UM, gates)],
                                [1] * len(gates))
    if area <= 0 or min(area * w * l + width * w for l in CAPACITANCE_L_UM) <= 0:
        raise CharacteriseError(f"{name}: gate capacitance does not grow with the gate's area")
    return {"gate_ff_per_um2": significant(area), "gate_ff_per_um": significant(width),
            "drain_ff_per_um": significant(drain / w)}


def least_squares(rows, targets):
    """(x, y) that minimise the sum of (x row[0] + y row[1] - target) squared."""
    firsts = sum(first * first for first, _ in rows)
    crossed = sum(first * second for first, second in rows)
    seconds = sum(second * second for _, second in rows)
    first_target = sum(first * target for (first, _), target in zip(rows, targets))
    second_target = sum(second * target for (_, second), target in zip(rows, targets))
    determinant = firsts * seconds - crossed * crossed
    if not determinant:
        raise CharacteriseError("least squares on a singular system")
    return ((seconds * first_target - crossed * second_target) / determinant,
            (firsts * second_target - crossed * first_target) / determinant)


def logic_deck(corner):
    """Per load, a reference inverter driving the inverter under test, whose output carries the load. The
    shared input rises first, so the output under test rises first."""
    vdd, half = corner["vdd"], corner["vdd"] / 2
    n, p = INVERTER["n"], INVERTER["p"]
    lines = [*header("inverter", corner), ".subckt inverter a y vdd vss",
             f"xp y a vdd vdd {DEVICES[p['device']]['model']} w={p['w_um']} l={p['l_um']}",
             f"xn y a vss vss {DEVICES[n['device']]['model']} w={n['w_um']} l={n['l_um']}", ".ends",
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vin in 0 pulse(0 {vdd} {EDGE_START_NS}n {EDGE_PS}p {EDGE_PS}p {EDGE_GAP_NS}n {2 * EDGE_GAP_NS}n)"]
    measures = []
    for index, load in enumerate(LOADS_FF):
        lines += [f"xdrive{index} in a{index} vdd vss inverter", f"xtest{index} a{index} y{index} vdd vss inverter",
                  f"cload{index} y{index} 0 {load}f"]
        measures += [f"meas tran rise{index} trig v(a{index}) val={half:g} fall=1 targ v(y{index}) val={half:g} rise=1",
                     f"meas tran fall{index} trig v(a{index}) val={half:g} rise=1 targ v(y{index}) val={half:g} fall=1"]

    # the same into copies of itself, whose gates draw their switching charge
    for fanout in FANOUTS:
        lines += [f"xdrivef{fanout} in af{fanout} vdd vss inverter", f"xtestf{fanout} af{fanout} yf{fanout} vdd vss inverter"]
        lines += [f"xcopyf{fanout}_{copy} yf{fanout} zf{fanout}_{copy} vdd vss inverter" for copy in range(fanout)]
        measures += [f"meas tran risef{fanout} trig v(af{fanout}) val={half:g} fall=1 targ v(yf{fanout}) val={half:g} rise=1",
                     f"meas tran fallf{fanout} trig v(af{fanout}) val={half:g} rise=1 targ v(yf{fanout}) val={half:g} fall=1"]
    stop = EDGE_START_NS + 2 * EDGE_GAP_NS
    return "\n".join([*lines, ".control", f"tran {TRANSIENT_STEP_PS}p {stop}n 0 {TRANSIENT_STEP_PS}p", *measures,
                      ".endc", ".end"]) + "\n"


def logic_fit(name, output):
    """delay = intrinsic + slope x load by least squares, per edge of the output under test, and the slope per
    copy of itself that it drives."""
    def delays(label, count):
        found = []
        for index in range(count):
            value = spice.values(output, f"{label}{index}" if label in ("rise", "fall") else f"{label}{FANOUTS[index]}")
            if len(value) != 1 or not value[0] > 0:
                raise CharacteriseError(f"{name}: no positive {label} delay {index} among ngspice's measures")
            found.append(value[0] * 1e12)
        return found

    fits = {}
    for edge in ("rise", "fall"):
        slope, intrinsic = least_squares([(load, 1) for load in LOADS_FF], delays(edge, len(LOADS_FF)))
        per_copy, _ = least_squares([(fanout, 1) for fanout in FANOUTS], delays(f"{edge}f", len(FANOUTS)))
        if intrinsic <= 0 or slope <= 0 or per_copy <= 0:
            raise CharacteriseError(f"{name}: {edge} delay {intrinsic:.3g} ps + {slope:.3g} ps/fF, "
                                    f"{per_copy:.3g} ps a copy, is not positive")
        fits[edge] = {"intrinsic_ps": significant(intrinsic), "ps_per_ff": significant(slope),
                      "ps_per_fanout": significant(per_copy)}
    return fits


def resistor_fit(name, table):
    """Sheet resistance and width offset of R = sheet * l / (w + offset) through the two widths."""
    conductances = [-vector(table, f"i(vr{index})", 1, name)[0] for index in range(len(LOAD_RESISTOR_W_UM))]
    (narrow, wide), (g_narrow, g_wide) = LOAD_RESISTOR_W_UM, conductances
    if min(conductances) <= 0 or g_wide <= g_narrow:
        raise CharacteriseError(f"{name}: the load resistor's conductance does not grow with its width")
    sheet = (wide - narrow) / (LOAD_RESISTOR_L_UM * (g_wide - g_narrow))
    return {"sheet_ohm": significant(sheet, 6),
            "width_offset_um": significant(sheet * LOAD_RESISTOR_L_UM * g_narrow - narrow, 4)}


def run(folder, text, outputs):
    try:
        spice.run(text, folder)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    return [read_table(folder / output) for output in outputs]


def run_printed(folder, text):
    try:
        return spice.run(text, folder)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


def read_table(path):
    """{vector name: [values]} of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        rows = [line.split() for line in path.read_text().strip().split("\n")]
    except OSError:
        raise CharacteriseError(f"ngspice wrote no {path}") from None
    names, table = rows[0], {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names) or not all(re.fullmatch(NUMBER, word) for word in row):
            raise CharacteriseError(f"{path} line {number}: cannot read {' '.join(row)[:80]}")
        for column, (name, word) in enumerate(zip(names, row)):
            if names.index(name) == column:
                table.setdefault(name, []).append(float(word))
    return table


# results

def significant(value, digits=4):
    return float(f"{value:.{digits}g}")


def vector(table, name, count, path):
    values = table.get(name)
    if values is None or len(values) != count:
        raise CharacteriseError(f"{path}: {name} has {len(values or [])} points, not {count}")
    return values


def transfer_curves(name, device, table):
    """One curve per (W, L, VSB) at the table's VGS points, with gm and gds divided by ID."""
    sweep = steps(VGS_MAX_V, VGS_STEP_V)
    picks = [sweep.index(vgs) for vgs in TABLE_VGS_V]
    curves = []
    for index, (w, l, vsb) in enumerate(transfer_grid(device)):
        values = {quantity: [abs(value) for value in
                             vector(table, probe(device["model"], f"xt{index}", quantity), len(sweep), name)]
                  for quantity in QUANTITIES}
        if min(values["id"]) <= 0 or min(values["gds"]) <= 0:
            raise CharacteriseError(f"{name}: W {w} L {l} VSB {vsb} has no drain current or no gds at some VGS")
        curves.append({"w_um": w, "l_um": l, "vsb_v": vsb,
                       "id_a": [significant(values["id"][pick]) for pick in picks],
                       "gm_over_id": [significant(values["gm"][pick] / values["id"][pick]) for pick in picks],
                       "gds_over_id": [significant(values["gds"][pick] / values["id"][pick], 3) for pick in picks],
                       "vdsat_v": [round(values["vdsat"][pick], 3) for pick in picks]})
    return curves


def output_curves(name, device, table):
    vds, curves = steps(VGS_MAX_V, OUTPUT_VDS_STEP_V, OUTPUT_VDS_STEP_V), []
    for index, l in enumerate(OUTPUT_L_UM):
        count = len(vds) * len(OUTPUT_VGS_V)
        values = {quantity: vector(table, probe(device["model"], f"xo{index}", quantity), count, name)
                  for quantity in ("id", "gds")}
        for step, vgs in enumerate(OUTPUT_VGS_V):
            part = slice(step * len(vds), (step + 1) * len(vds))
            curves.append({"l_um": l, "vgs_v": vgs, "id_a": [significant(abs(value)) for value in values["id"][part]],
                           "gds_s": [significant(abs(value), 3) for value in values["gds"][part]]})
    return curves


def drain_rows(name, device, table):
    """Per drain sweep device, its threshold (the VGS that carries DRAIN_THRESHOLD_A per square at the fixed VDS,
    read off the transfer sweep on straight lines of log ID) plus each overdrive, rounded to 1 mV."""
    sweep, grid, rows = steps(VGS_MAX_V, VGS_STEP_V), transfer_grid(device), []
    target = math.log(DRAIN_THRESHOLD_A)
    for w, l, vsb in drain_grid(device):
        currents = vector(table, probe(device["model"], f"xt{grid.index((w, l, vsb))}", "id"), len(sweep), name)
        logarithms = [math.log(abs(current) * l / w) if current else -math.inf for current in currents]
        above = [index for index in range(1, len(sweep)) if logarithms[index - 1] < target <= logarithms[index]]
        if not above:
            raise CharacteriseError(f"{name}: W {w} L {l} VSB {vsb} does not reach {DRAIN_THRESHOLD_A:g} A per square")
        index = above[-1]
        fraction = (target - logarithms[index - 1]) / (logarithms[index] - logarithms[index - 1])
        threshold = sweep[index - 1] + fraction * VGS_STEP_V
        row = [round(threshold + overdrive, 3) for overdrive in DRAIN_OVERDRIVE_V]
        if row[0] < 0 or row[-1] > VGS_MAX_V:
            raise CharacteriseError(f"{name}: W {w} L {l} VSB {vsb} needs VGS {row[0]:g} to {row[-1]:g} V, outside "
                                    f"0 to {VGS_MAX_V:g} V")
        rows.append(row)
    return rows


def drain_curves(name, device, rows, tables):
    """One curve per (W, L, VSB): its rows' VGS and ID at the fixed VDS, and per row ID and gds over their values
    at the fixed VDS against the sweep's VDS."""
    vds = steps(DRAIN_VDS_V[-1], DRAIN_VDS_STEP_V, DRAIN_VDS_V[0])
    columns, reference = [vds.index(value) for value in DRAIN_VDS_V], vds.index(VDS_V)
    curves = []
    for index, (w, l, vsb) in enumerate(drain_grid(device)):
        values = [{quantity: [abs(value) for value in
                              vector(table, probe(device["model"], f"xs{index}", quantity), len(vds), name)]
                   for quantity in ("id", "gds")} for table in tables]
        if min(min(row["id"] + row["gds"]) for row in values) <= 0:
            raise CharacteriseError(f"{name}: W {w} L {l} VSB {vsb} has no drain current or no gds in the drain sweep")
        curves.append({"w_um": w, "l_um": l, "vsb_v": vsb, "vgs_v": rows[index],
                       "id_a": [significant(row["id"][reference]) for row in values],
                       "id_ratio": [[round(row["id"][column] / row["id"][reference], 3) for column in columns]
                                    for row in values],
                       "gds_ratio": [[significant(row["gds"][column] / row["gds"][reference], 3)
                                      for column in columns] for row in values]})
    return curves


def simulator():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode or not match:
        raise CharacteriseError("ngspice --version does not name its version")
    return f"ngspice-{match[1]}"


def kit_versions(root):
    path = root / ".config/nodeinfo.json"
    try:
        info = json.loads(path.read_text())
        return {"open_pdks": info["build"]["open_pdks"], "sky130_fd_pr": info["reference"]["sky130_fd_pr"]}
    except (OSError, ValueError, KeyError) as error:
        raise CharacteriseError(f"{path}: cannot read the kit's versions ({error})") from None


def device_facts(device, texts, shown, terms):
    """What the kit's model files say of one device: its threshold mismatch and its model bins."""
    body = subcircuit(texts["models_fet.spice"], device["model"], shown["models_fet.spice"])
    bins = model_bins(body, bin_family(body, device["model"], shown["models_fet.spice"]), shown["models_fet.spice"])
    parameter = f"sw_mm_vth0_{device['model']}"
    return {
        "model": device["model"], "polarity": device["polarity"],
        "mismatch": {"parameter": parameter, "source": shown["models_global.spice"],
                     "avt_v_um": threshold_coefficient(terms, device["model"], shown["models_global.spice"]),
                     "divided_by": f"sqrt({mismatch_scaling(body, parameter, shown['models_fet.spice'])})"},
        "wmin_um": min(row[3] for row in bins), "lmin_um": min(row[1] for row in bins),
        "lmax_um": max(row[2] for row in bins),
        "bins": {"columns": ["name", "lmin_um", "lmax_um", "wmin_um", "wmax_um"], "rows": [list(row) for row in bins]},
    }


def characterise(limits, command):
    if "PDK_ROOT" not in os.environ:
        raise CharacteriseError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"], KIT)
    models = root / MODEL_FOLDER
    texts = {}
    for file in ("models_global.spice", "models_fet.spice", "models_resistors.spice"):
        try:
            texts[file] = (models / file).read_text()
        except OSError as error:
            raise CharacteriseError(f"{models / file}: {error.strerror}") from None
    shown = {file: f"$PDK_ROOT/{KIT}/{MODEL_FOLDER}/{file}" for file in texts}
    terms = matching_terms(texts["models_global.spice"], shown["models_global.spice"])
    devices = {name: device_facts(device, texts, shown, terms) for name, device in DEVICES.items()}
    found = corners(limits)

    # A failed run keeps its folder, with the deck and the log.
    scratch = Path(tempfile.mkdtemp(prefix="characterise."))
    with concurrent.futures.ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        jobs = {(name, corner_name): pool.submit(run, scratch / f"{name}.{corner_name}",
                                                 deck(name, device, corner), ["transfer.txt", "output.txt"])
                for name, device in DEVICES.items() for corner_name, corner in found.items()}
        results = {key: job.result() for key, job in jobs.items()}

        # drain sweeps
        rows = {(name, corner_name): drain_rows(f"{name} at {corner_name}", device, results[name, corner_name][0])
                for name, device in DEVICES.items() if "drain" in device for corner_name in found}
        jobs = {key: pool.submit(run, scratch / f"{key[0]}.{key[1]}.drain",
                                 drain_deck(key[0], DEVICES[key[0]], found[key[1]], rows[key]),
                                 [f"drain{row}.txt" for row in range(len(DRAIN_OVERDRIVE_V))])
                for key in rows}
        drains = {key: job.result() for key, job in jobs.items()}
        jobs = {corner_name: pool.submit(run, scratch / f"resistor.{corner_name}", resistor_deck(corner),
                                         ["resistor.txt"])
                for corner_name, corner in found.items()}
        loads = {corner_name: resistor_fit(f"{LOAD_RESISTOR} at {corner_name}", job.result()[0])
                 for corner_name, job in jobs.items()}
        jobs = {(name, corner_name): pool.submit(run, scratch / f"{name}.{corner_name}.capacitance",
                                                 capacitance_deck(name, device, corner), ["capacitance.txt"])
                for name, device in DEVICES.items() for corner_name, corner in found.items()}
        capacitances = {key: capacitance_fit(f"{key[0]} at {key[1]}", DEVICES[key[0]], job.result()[0])
                        for key, job in jobs.items()}
        jobs = {corner_name: pool.submit(run_printed, scratch / f"inverter.{corner_name}", logic_deck(corner))
                for corner_name, corner in found.items()}
        delays = {corner_name: logic_fit(f"inverter at {corner_name}", job.result())
                  for corner_name, job in jobs.items()}
    shutil.rmtree(scratch)

    for name, device in DEVICES.items():
        devices[name]["capacitance"] = {
            "diffusion_um": DIFFUSION_UM, "w_um": CAPACITANCE_W_UM, "vds_over_vdd": CAPACITANCE_VDS_OVER_VDD,
            "l_um": CAPACITANCE_L_UM,
            "corners": {corner: capacitances[name, corner] for corner in found}}
        devices[name]["transfer"] = {
            "vds_v": VDS_V, "vgs_v": TABLE_VGS_V, "w_um": device["w_um"], "l_um": device["l_um"],
            "vsb_v": device["vsb_v"],
            "corners": {corner: transfer_curves(f"{name} at {corner}", device, results[name, corner][0])
                        for corner in found}}
        devices[name]["output"] = {
            "w_um": OUTPUT_W_UM, "vsb_v": 0, "vds_v": steps(VGS_MAX_V, OUTPUT_VDS_STEP_V, OUTPUT_VDS_STEP_V),
            "l_um": OUTPUT_L_UM, "vgs_v": OUTPUT_VGS_V,
            "corners": {corner: output_curves(f"{name} at {corner}", device, results[name, corner][1])
                        for corner in found}}
        if "drain" in device:
            devices[name]["drain"] = {
                "w_um": device["drain"]["w_um"], "l_um": device["drain"]["l_um"], "vsb_v": device["drain"]["vsb_v"],
                "vds_v": DRAIN_VDS_V, "reference_vds_v": VDS_V, "threshold_a_per_square": DRAIN_THRESHOLD_A,
                "overdrive_v": DRAIN_OVERDRIVE_V,
                "corners": {corner: drain_curves(f"{name} at {corner}", device, rows[name, corner],
                                                 drains[name, corner])
                            for corner in found}}

    resistors = {}
    for name, value in resistor_terms(terms, shown["models_global.spice"]).items():
        size = mismatch_scaling(texts["models_resistors.spice"], name, shown["models_resistors.spice"])
        resistors[name.removeprefix("sw_mm_")] = {"coefficient": value, "divided_by": f"sqrt({size})"}
    return {
        "generated_by": command,
        "kit": {"name": KIT, **kit_versions(root)},
        "simulator": simulator(),
        "models": {"library": f"$PDK_ROOT/{KIT}/{LIBRARY}", "section": "the corner's process",
                   "passive_corners": "for res and cap not typical the section's res_nom, cap_nom and "
                                      "res_typical__cap_typical files are swapped for the corner's; "
                                      "the FETs do not depend on them"},
        "limits": str(limits),
        "corners": found,
        "conventions": "W and L are per finger in um. Voltages and currents are magnitudes: for the PMOS vgs is VSG, "
                       "vds is VSD and vsb is VBS. Each transfer curve holds ID, gm/ID, gds/ID and vdsat at the "
                       "table's vgs_v and vds_v, so at high VGS or long L at ss_hot the device is not saturated there. "
                       "Each drain curve has one row per overdrive_v, at the VGS that carries threshold_a_per_square "
                       "per square at reference_vds_v plus that overdrive; per row id_a is ID at reference_vds_v, and "
                       "id_ratio and gds_ratio are ID and gds at each vds_v over their values at reference_vds_v. "
                       "Mismatch enters each subcircuit as coefficient*AGAUSS/divided_by, with l and w in um, "
                       "so avt_v_um is the threshold's sigma times the root of the gate area. "
                       "Capacitances are in fF of a finger W x L. The gate's is a W L + b W, fitted at w_um over "
                       "l_um to the mean of cgg off (VGS 0) and on (VGS vdd) at VDS vds_over_vdd times vdd; the "
                       "drain's is c W, the junction of a drain off at that VDB with diffusion_um of drawn diffusion "
                       "(area W times diffusion_um, perimeter twice W plus diffusion_um). The logic delays are 50 % "
                       "to 50 % from input to output of the inverter under test, which an inverter of its own size "
                       "drives from input_edge_ps edges and loads_ff alone loads, without drawn diffusion, fitted as "
                       "intrinsic_ps plus ps_per_ff times the load; rise means the output rises. ps_per_fanout is the slope of "
                       "the same delay against the number of copies of the inverter that the one under test drives, "
                       "so ps_per_fanout over ps_per_ff is the charge of one switching inverter input in fF.",
        "resistor_matching": {"source": shown["models_global.spice"], "terms": resistors},
        "load_resistor": {"model": LOAD_RESISTOR, "length_um": LOAD_RESISTOR_L_UM,
                          "widths_um": list(LOAD_RESISTOR_W_UM), "corners": loads},
        "logic": {"input_edge_ps": EDGE_PS, "inverter": INVERTER, "loads_ff": LOADS_FF, "fanouts": FANOUTS,
                  "corners": delays},
        "devices": devices,
    }


# writing

def number(value):
    """The shorter of the plain and the exponent spelling of a number, four significant digits at most."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return json.dumps(value)
    if isinstance(value, int):
        return str(value)
    plain = f"{value:.4g}"
    mantissa, exponent = f"{value:.3e}".split("e")
    short = f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"
    return short if len(short) < len(plain) else plain


def scalar(value):
    return not isinstance(value, (dict, list))


def dump(value, indent=0):
    """JSON where each list of numbers, each small table of scalars and the scalars that open a table share a line."""
    if scalar(value):
        return number(value)
    if isinstance(value, list) and all(map(scalar, value)):
        return "[" + ("," if len(value) > 8 else ", ").join(map(number, value)) + "]"
    if isinstance(value, dict) and all(map(scalar, value.values())) and len(value) <= 6:
        return "{" + ", ".join(f"{json.dumps(key)}: {number(item)}" for key, item in value.items()) + "}"
    inner = " " * (indent + 1)
    if isinstance(value, list):
        return "[\n" + ",\n".join(inner + dump(item, indent + 1) for item in value) + "\n" + " " * indent + "]"
    items = list(value.items())
    lead = next(index for index, (_, item) in enumerate(items) if not scalar(item))
    opening = ", ".join(f"{json.dumps(key)}: {number(item)}" for key, item in items[:lead])
    rest = [f"{inner}{json.dumps(key)}: {dump(item, indent + 1)}" for key, item in items[lead:]]
    return "{" + (opening + ",\n" if opening else "\n") + ",\n".join(rest) + "\n" + " " * indent + "}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterise the kit's 5 V transistors into a process table.")
    parser.add_argument("limits", help="locked limits file with the [[corner]] tables")
    parser.add_argument("output", help="process table to write (JSON)")
    options = parser.parse_args(arguments)
    command = " ".join(["python3", *sys.argv]) if arguments is None else " ".join(["python3", __file__, *arguments])
    start = time.monotonic()
    try:
        table = characterise(Path(options.limits), command)
    except CharacteriseError as error:
        sys.exit(f"characterise: {error}")
    text = dump(table) + "\n"
    json.loads(text)
    Path(options.output).write_text(text)
    print(f"wrote {options.output}, {len(text) // 1000} kB, in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
