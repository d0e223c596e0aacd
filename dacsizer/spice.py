"""Runs ngspice on the kit's combined model library, loaded the way sign-off loads it."""

import os
import re
import subprocess
import sys
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|could not find|simulation interrupted|no such command|unable to open|"
                    r"too (few|many) parameters|undefined parameter|timestep too small|singular matrix|"
                    r"not converge|aborted")
SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# A child's ru_maxrss starts at the memory of the process that started it, so a small launcher starts
# the command and reports its exit code, wall time and peak memory; the peak is never under the
# launcher's own 6 MB
LAUNCHER = """
import os, sys, time
figures = int(sys.argv[1])
start = time.perf_counter()
pid = os.fork()
if pid == 0:
    os.close(figures)
    try:
        os.execvp(sys.argv[2], sys.argv[2:])
    except OSError as error:
        print(error, file=sys.stderr)
    os._exit(127)
_, status, usage = os.wait4(pid, 0)
seconds = time.perf_counter() - start
os.write(figures, f"{os.waitstatus_to_exitcode(status)} {seconds!r} {usage.ru_maxrss}".encode())
"""


class SpiceError(RuntimeError):
    pass


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root, LIBRARY)
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SpiceError(f"{path}: no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, mismatch=False, library=None):
    """Cards that load a corner's models. The kit pairs passive corners with typical transistors only,
    so the resistor and capacitor parameter files are swapped in by name."""
    path = Path(library) if library else library_path()
    text = "\n".join(_section(path, corner["process"] + ("_mm" if mismatch else "")))
    resistance, capacitance = corner.get("res", "typ"), corner.get("cap", "typ")
    if resistance != "typ" or capacitance != "typ":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise SpiceError(f"{path}: section {corner['process']} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{resistance}").replace("cap_nom", f"cap_{capacitance}")
        text = text.replace("res_typical__cap_typical", f"res_{resistance}__cap_{capacitance}")
    return text.split("\n")


def header(corner, seed=None, library=None):
    """The cards that sign-off's $SIGNOFF_HEADER gives a command bench: models, the mismatch sample of a seed,
    temperature and vdd."""
    lines = model_lines(corner, seed is not None, library)
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join([f"* models of {corner['process']} at {corner['temp']} C and {corner['vdd']} V", *lines, ""])


def _write(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path, dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), PDK="sky130A")


def _check(path, output, code):
    (path.parent / f"{path.stem}.out").write_text(output)
    problems = [line.strip() for line in output.split("\n") if ERRORS.search(line)]
    if code != 0 or problems:
        reason = "; ".join(problems[:2]) or f"exit code {code}"
        raise SpiceError(f"ngspice failed on {path}: {reason}")
    return output


def run(deck, folder, name="deck"):
    """Run a deck in batch mode on one thread in its own folder and return what it printed."""
    path, environment = _write(deck, folder, name)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment, capture_output=True,
                          text=True)
    return _check(path, done.stdout + done.stderr, done.returncode)


def measure(command, folder, environment=None):
    """Run a command as a grandchild and return its exit code, what it printed, its wall time in seconds
    and its peak resident memory in bytes."""
    read, write = os.pipe()
    with os.fdopen(read) as pipe:
        try:
            done = subprocess.run([sys.executable, "-I", "-S", "-c", LAUNCHER, str(write), *map(str, command)],
                                  cwd=folder, env=environment, capture_output=True, pass_fds=(write,))
        finally:
            os.close(write)
        figures = pipe.read()
    output = done.stdout.decode(errors="replace") + done.stderr.decode(errors="replace")
    try:
        code, seconds, peak = figures.split()

        # ru_maxrss is in KiB on Linux
        return int(code), output, float(seconds), int(peak) * 1024
    except ValueError:
        raise SpiceError(f"no wall time or memory for {command[0]}: {output.strip()[-300:]}") from None


def run_measured(deck, folder, name="deck"):
    """As run, and also the run's wall time in seconds and ngspice's peak resident memory in bytes."""
    path, environment = _write(deck, folder, name)
    code, output, seconds, peak = measure(["ngspice", "-b", path.name], path.parent, environment)
    return _check(path, output, code), seconds, peak


def values(output, name):
    """Every number printed as 'name = value' (or name[index] = value), in order."""
    pattern = re.compile(rf"(?im)^\s*{re.escape(name)}(?:\[\d+\])?\s*=\s*([-+0-9.eE]+)")
    return [float(match) for match in pattern.findall(output)]
