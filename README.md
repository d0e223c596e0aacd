# alr-dac-sizer

`dacsizer` sizes segmented current-steering DACs on one process point of SKY130, the 5 V
transistors `nfet_g5v0d10v5` and `pfet_g5v0d10v5` at 3.3 V. From a block specification it tries
every split of unary and binary bits and keeps the one of least area that builds. For each split
it picks the unit current source from Pelgrom mismatch at the corner where it matters most, for
the INL and the DNL, and sizes the cascode and the switch pair for headroom with mismatch, for
output impedance and for settling at the update rate. It sizes the clock buffer for its fan-out
and predicts the settling from the clock edge at every corner. It chooses the reference mirror
from IREF and sizes the cascode bias and a cascode for each binary segment, all for every split.
For the split it keeps it sizes the logic and the poly loads, and writes `sizing.json`, a
readable `sizing.md` and the ngspice netlists, among them the whole block at transistor level.
The layout generators read the same `sizing.json` and draw the cells with
laygo2 on our own SKY130 technology. Resistive DACs, the R-2R trim DAC and the string DAC of phase
2, are not sized yet.

The first block is dac10, the transmit-baseband DAC of our SKY130 test radio: 10 bits, 50 MS/s,
2 mA into 2 x 50 ohm. Its specification is `specs/dac10.toml`, and its locked limits are in
`signoff/dac10.limits.toml`.

## Use

| command | what it does |
| --- | --- |
| `make` | builds `.venv` from `requirements.txt` where it is missing or older, sizes `specs/dac10.toml`, writes the netlists under `build/dac10/`, draws the cells into `build/gds/` and checks the array's guard ring |
| `make test` | runs the unit tests, builds as `make` does, counts the unit sources of the extracted array, prints `signoff/pending`, runs `signoff run signoff/dac10.toml`, then `dacsizer compare` on its report, prints the chain budget and writes the datasheet of that run into `build/datasheet` |
| `make datasheet` | writes `doc/dac10_datasheet.md` and its plots from the last sign-off run; `RUN="..."` names that run in the datasheet |

Other targets are `make process`, which regenerates the committed process table
`process/sky130_g5v0d10v5.json` from ngspice sweeps, `make rates`, which measures what a bench
run costs on this machine, `make sizing-rates`, which times the sizing of a fixed set of specs
at every split of their bits and counts the operating points it solves, and `make compare`, which
reads the last sign-off report. `make chain` prints the error and power budget of the transmit chain in
`specs/tx_chain.toml`, which "Chain budget of the transmit baseband" (`doc/chain_budget.rst`) explains.
After `pip install .` the tool runs as `dacsizer size specs/dac10.toml`,
`dacsizer netlist build/dac10/sizing.json`, `dacsizer count-units NETLIST SIZING_JSON`,
`dacsizer chain specs/tx_chain.toml` and `dacsizer compare REPORT_JSON SIZING_JSON`. The last sets the tool's predicted worst-of-40 INL and
DNL at each corner against sign-off's Monte Carlo and fails where they differ by more than a factor
of 1.5 either way. It sets the tool's predicted settling against the dynamic bench's and fails
where they differ by more than 25 %. It also prints each corner's clean worst-of-40 INL beside
the INL at which the planted fault is caught.

## Files

| folder | what it holds |
| --- | --- |
| `dacsizer/` | the tool's command line, the specification and process-table readers, the ngspice runner and the chain budget |
| `dacsizer/current_steering/` | the current-steering architecture: sizing, segmentation, mismatch laws, the cascode bias and periphery, the sizing.json reader, the netlists of the cells and of the whole block, the extracted-array count, the static transfer with its INL and DNL, the waveform and spectrum measurements of the dynamic and sine benches, and the comparison with sign-off's Monte Carlo |
| `layout/` | our SKY130 technology for laygo2 (`layout/sky130_tech`), drawing helpers and the command that draws a block's cells |
| `blocks/dac10/` | dac10's own layout generators, one a cell, under `layout/`, the static, dynamic and sine benches that sign-off runs as commands, under `benches/`, and the datasheet's generator |
| `checks/` | our own layout checks, today the guard-ring check |
| `budget/` | the scripts that measure run and sizing rates, and the one-off cross-checks of the static and sine benches |
| `specs/`, `signoff/`, `process/` | block specifications and the transmit chain, sign-off configuration with the locked limits and the pending list, and the committed process table with its generator |
| `doc/`, `tests/` | design documents and dac10's generated datasheet, and unit tests with their inputs in `tests/cases/` and the planted faults of sign-off in `tests/faults/` |

A new architecture, such as the R-2R DAC of phase 2, gets its own module beside
`dacsizer/current_steering/`, and a new block gets its own folder under `blocks/` with its
generators and benches.

## Tools the project needs

ngspice 45, Magic, Netgen and KLayout with its Python module, the SKY130A kit under `$PDK_ROOT`
(`/opt/pdk` where it is not set), Python 3.11 or newer as `python3` with its venv module, and the
Python packages in `requirements.txt` (laygo2 among them). `make` installs those packages into `.venv`
on its first run, and again whenever `requirements.txt` is newer, so `make` and `make test` work on a
fresh clone. `.ci/run` checks that the tools are there and runs `make test`.

The sign-off is `signoff`, the machine's sign-off command. `signoff run signoff/dac10.toml` runs
DRC, LVS and extraction of the drawn cells and the benches of every row of the specification.
Only a last line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, which also lists every part of the block that is not built yet.

The time of a CI run and of each bench is in "Budgets and rates of dac10", section "Rates on this
machine".
