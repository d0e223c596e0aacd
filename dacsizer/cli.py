"""Command line of the sizing tool."""

import argparse
import json
import sys
from pathlib import Path

from . import chain, spec
from .current_steering import block, compare, extracted, netlist, report, sizing, sizing_json
from .process import Process, ProcessError
from .publish import check_writable, write_texts


def command_size(arguments):
    block = spec.load(arguments.spec)
    check_writable(Path(arguments.build) / block.name)
    process = Process.load(block.process)
    result = sizing.size(block, process)
    try:
        text = json.dumps(result, indent=1, allow_nan=False) + "\n"
    except ValueError:
        raise spec.SpecError(f"{block.path}: the sizing holds a figure that is not a finite number") from None
    write_texts({"sizing.json": text, "sizing.md": report.markdown(result)}, Path(arguments.build) / block.name)
    unit, split = result["unit"], result["segmentation"]
    print(f"{block.name}: {split['unary_bits']} unary and {split['binary_bits']} binary bits by "
          f"{split['chosen_by']}, unit W {unit['w_um']:g} um L {unit['l_um']:g} um, sigma "
          f"{result['corners'][result['governing_corner']]['sigma_unit_pct']:.3f} % at {result['governing_corner']}")


def command_netlist(arguments):
    path = Path(arguments.sizing)
    result = sizing_json.read(path)
    texts = {f"cells/{cell}.spice": text for cell, text in netlist.texts(result).items()}
    texts[f"{result['name']}.spice"] = block.text(result)
    write_texts(texts, path.parent)
    print(f"{result['name']}: wrote {len(texts)} netlists under {path.parent}")


def command_count_units(arguments):
    faults, summary = extracted.check(arguments.netlist, sizing_json.read(arguments.sizing))
    if faults:
        raise netlist.NetlistError(f"{arguments.netlist}: " + "; ".join(faults))
    print(f"{arguments.netlist}: {summary}")


def command_compare(arguments):
    found, failed = compare.run(arguments.report, sizing_json.read(arguments.sizing))
    print(found)
    if failed:
        raise compare.CompareError("a prediction and its Monte Carlo differ by more than the allowed ratio")


def command_chain(arguments):
    print(chain.markdown(chain.study(chain.load(arguments.chain))), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dacsizer", description="Sizing tool for current-steering DACs on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size a block from its specification")
    size.add_argument("spec")
    size.add_argument("--build", default="build", help="folder that receives NAME/sizing.json and sizing.md")
    size.set_defaults(run=command_size)
    net = commands.add_parser("netlist", help="write the schematics beside sizing.json")
    net.add_argument("sizing")
    net.set_defaults(run=command_netlist)
    count = commands.add_parser("count-units", help="count the unit sources of an extracted unit array")
    count.add_argument("netlist")
    count.add_argument("sizing")
    count.set_defaults(run=command_count_units)
    against = commands.add_parser("compare", help="set the predicted worst-of-samples INL and DNL against sign-off's "
                                                  "Monte Carlo")
    against.add_argument("report", help="build/signoff/NAME/report.json, with spec/values.csv beside it")
    against.add_argument("sizing")
    against.set_defaults(run=command_compare)
    budget = commands.add_parser("chain", help="the error and power budget of a transmit chain")
    budget.add_argument("chain", help="the chain's TOML file under specs/")
    budget.set_defaults(run=command_chain)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (spec.SpecError, ProcessError, netlist.NetlistError) as error:
        print(f"dacsizer: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"dacsizer: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    return 0
