"""Settings, port check, supplies and block instance that every bench of dac10 shares."""

import os
import re
from pathlib import Path

SIZING = "build/dac10/sizing.json"
IREF_UA = 20.0
RATE_MSPS = 50.0
EDGE_PS = 100.0
LOAD_PF = 1.0
LEVELS = ("0", "{vdd}")
PORTS = ["CLK", "IREF", "OUTP", "OUTN", "VLOAD", "VDD", "VSS"]


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; sign-off sets it for each run")
    return value


def supply():
    text = setting("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not 0 < vdd < 10:
        raise BenchError(f"SIGNOFF_VDD is {text}, not a supply in volts")
    return vdd


def check_ports(netlist, cell, bits):
    """Refuse a netlist whose block has other ports, or another order, than the bench connects."""
    text = Path(netlist).read_text(encoding="utf-8", errors="replace")
    text = re.sub(r"\n[ \t]*\+", " ", text)
    match = re.search(rf"(?im)^[ \t]*\.subckt[ \t]+{re.escape(cell)}[ \t]+(.*)$", text)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit {cell}")
    ports = [f"D{bit}" for bit in reversed(range(bits))] + PORTS
    found = match[1].split()
    if [port.upper() for port in found] != ports:
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(found)}, expected {' '.join(ports)}")


def opening(title, header, netlist, options):
    """Title, the corner's header and the netlist, the options, and the supplies and IREF. The IREF source
    hangs from VDD, so the current of the vdd source includes it."""
    return [
        title,
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        *(f".options {option}" for option in options),
        "",
        "* supplies, and IREF sunk by the block",
        "vdd vdd 0 {vdd}",
        "vload vload 0 {vdd}",
        f"iref vdd iref {IREF_UA:g}u",
    ]


def dut(cell, bits):
    nodes = " ".join(f"d{bit}" for bit in reversed(range(bits)))
    return f"xdut {nodes} clk iref outp outn vload vdd 0 {cell}"


def loads():
    """The bench's own capacitance on each output, beyond the block's loads."""
    return [f"cp outp 0 {LOAD_PF:g}p", f"cn outn 0 {LOAD_PF:g}p"]


# transients

def period_ns():
    return 1e3 / RATE_MSPS


def clock_and_data(bits, initial, schedule):
    """CLK and the data sources of a transient that latches schedule[k - 1] at the k-th rising edge, one a
    period, starting from initial. CLK is high from the start, so that the operating point finds the latches
    transparent, and rises through half VDD at every whole period. Each data bit changes in the middle of
    the low phase before its edge. Times are in ns."""
    period, edge = period_ns(), EDGE_PS / 1e3
    lines = ["* clock and data",
             f"vclk clk 0 pulse({{vdd}} 0 {period / 2 - edge / 2:.4f}n {edge:.4f}n {edge:.4f}n "
             f"{period / 2 - edge:.4f}n {period:.4f}n)"]
    for bit in range(bits):
        level = initial >> bit & 1
        points = [f"0 {LEVELS[level]}"]
        for update, code in enumerate(schedule, 1):
            wanted = code >> bit & 1
            if wanted != level:
                middle = update * period - period / 4
                points += [f"{middle - edge / 2:.4f}n {LEVELS[level]}", f"{middle + edge / 2:.4f}n {LEVELS[wanted]}"]
                level = wanted
        lines.append(f"vd{bit} d{bit} 0 pwl({' '.join(points)})")
    return lines


def options(settings):
    return [f"method={settings['method']} reltol={settings['reltol']:g} trtol={settings['trtol']:g}",
            *["klu"] * settings["klu"]]


def transient(updates, settings):
    """A transient through the last update's period and on past the following edge."""
    period = period_ns()
    stop = (updates + 1) * period + period / 4
    return f".tran {settings['step_ps']:g}p {stop:.4f}n 0 {settings['step_ps']:g}p"


def transient_deck(title, header, netlist, cell, bits, initial, schedule, settings, columns, written):
    """A transient of the block with the bench's loads, latching schedule from initial, that writes columns
    (name: expression) to the file written. A column named as its own expression is written as it is."""
    return "\n".join([
        *opening(title, header, netlist, options(settings)),
        *clock_and_data(bits, initial, schedule),
        "",
        dut(cell, bits),
        *loads(),
        transient(len(schedule), settings),
        "",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        *(f"let {name} = {expression}" for name, expression in columns.items() if name != expression),
        f"wrdata {written} {' '.join(columns)}",
        ".endc",
        ".end",
        "",
    ])
