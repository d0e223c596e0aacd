"""Wall time and operating point count of the sizing of a fixed set of specs, at every split of their bits, on
one core."""

import dataclasses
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
from dacsizer.current_steering import mismatch, sizing  # noqa: E402
from dacsizer.process import Process, ProcessError  # noqa: E402

SPECS = (
    "specs/dac10.toml",
    "tests/cases/spec_8bit_1ma.toml",
    "tests/cases/spec_10ma.toml",
    "tests/cases/spec_12bit_8ma.toml",
    "tests/cases/spec_12bit.toml",
    "tests/cases/spec_all_binary_6bit.toml",
    "tests/cases/spec_9bit_1500ua.toml",
    "tests/cases/spec_11bit_3ma.toml",
    "tests/cases/spec_settling_tight.toml",
)
BUDGET_S = 10.0


def measure(path):
    """Seconds that the segmentation search spends on every split, how many splits sized, the seconds that
    finishing the chosen split takes (reference, Monte Carlo and corner figures), and the operating points that
    the search and the finishing solved and the table crossings they took. The search tries every split even
    where the spec pins one, and the pinned split is the one finished."""
    block = spec.load(path)
    process = Process.load(block.process)
    if any(process.counts().values()):
        raise RuntimeError(f"{block.process}: a freshly loaded process table has counted solves already")

    # cold caches, as in a run of its own
    for cached in (mismatch.sigma_for_yield, mismatch._critical_bound):
        cached.cache_clear()

    start = time.perf_counter()
    candidates = sizing.search(dataclasses.replace(block, binary_bits=None), process)
    splits = time.perf_counter() - start
    start = time.perf_counter()
    try:
        sizing.size(block, process, candidates)
        finished = "sized"
    except (spec.SpecError, ProcessError):
        finished = "refused"
    sized = sum(candidate.sized for candidate in candidates)
    return block, splits, sized, time.perf_counter() - start, finished, process.counts()


def main():
    # An operating point answered from memory, for arguments asked before, is not a solve
    print("| spec | bits | splits sized | all splits (s) | finishing the chosen split (s) | whole search (s) "
          "| operating points solved, not those answered from memory | table crossings |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    over = []
    for path in SPECS:
        block, splits, sized, finishing, finished, counts = measure(path)
        whole = splits + finishing
        print(f"| {path} | {block.bits} | {sized} of {block.bits + 1} | {splits:.1f} | {finishing:.1f} ({finished}) "
              f"| {whole:.1f} | {counts['solves']} | {counts['crossings']} |")
        if whole > BUDGET_S:
            over.append(path)
    if over:
        print(f"over the {BUDGET_S:g} s budget: {', '.join(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
