"""Wall time of the sizing of a fixed set of specs, at every split of their bits, on one core."""

import os
import sys
import time
from pathlib import Path

# one core, before numpy loads
if __name__ == "__main__":
    for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[variable] = "1"
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dacsizer import spec  # noqa: E402
from dacsizer.current_steering import sizing  # noqa: E402
from dacsizer.process import Process, ProcessError  # noqa: E402

SPECS = (
    "specs/dac10.toml",
    "tests/cases/spec_8bit_1ma.toml",
    "tests/cases/spec_10ma.toml",
    "tests/cases/spec_12bit_8ma.toml",
    "tests/cases/spec_12bit.toml",
    "tests/cases/spec_all_binary_6bit.toml",
)
BUDGET_S = 10.0


def measure(path):
    """Seconds spent on every split, how many splits sized, and the seconds that finishing the spec's own split
    takes (reference, Monte Carlo and corner figures)."""
    block = spec.load(path)
    process = Process.load(block.process)
    start = time.perf_counter()
    found, known = {}, {}
    for binary_bits in range(block.bits + 1):
        try:
            found[binary_bits] = sizing.size_split(block, process, binary_bits, known)
        except (spec.SpecError, ProcessError):
            pass
    splits = time.perf_counter() - start
    start = time.perf_counter()
    try:
        sizing.size(block, process, found.get(block.binary_bits))
        finished = "sized"
    except (spec.SpecError, ProcessError):
        finished = "refused"
    return block, splits, len(found), time.perf_counter() - start, finished


def main():
    print("| spec | bits | splits sized | all splits (s) | finishing its own split (s) | whole search (s) |")
    print("| --- | --- | --- | --- | --- | --- |")
    over = []
    for path in SPECS:
        block, splits, sized, finishing, finished = measure(path)
        whole = splits + finishing
        print(f"| {path} | {block.bits} | {sized} of {block.bits + 1} | {splits:.1f} | {finishing:.1f} ({finished}) "
              f"| {whole:.1f} |")
        if whole > BUDGET_S:
            over.append(path)
    if over:
        print(f"over the {BUDGET_S:g} s budget: {', '.join(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
