# alr-dac-sizer

`dacsizer` sizes current-steering and resistive DACs on one process point of SKY130: the 5 V
transistors `nfet_g5v0d10v5` and `pfet_g5v0d10v5` at 3.3 V, with the kit's poly resistors. From a
block specification it picks the unit current source from Pelgrom mismatch at the corner where it
matters most, for the INL and the DNL, sizes the cascode and the switch pair for headroom with
mismatch and for output impedance, chooses the reference mirror from IREF, and writes
`sizing.json`, a readable `sizing.md` and the ngspice netlists. The layout generator reads the same
`sizing.json` and draws the cells with laygo2 on our own SKY130 technology.

The first block is dac10, the transmit-baseband DAC of our SKY130 test radio: 10 bits, 50 MS/s,
2 mA into 2 x 50 ohm. Its specification is `specs/dac10.toml`, and its locked limits are in
`signoff/dac10.limits.toml`.

## Use

| command | what it does |
| --- | --- |
| `make` | sizes `specs/dac10.toml`, writes the netlists under `build/dac10/`, draws the cells into `build/gds/` and checks the array's guard ring |
| `make test` | runs the unit tests, builds as `make` does, counts the unit sources of the extracted array, prints `signoff/pending` and runs `signoff run signoff/dac10.toml` |

Other targets are `make process`, which regenerates the committed process table
`process/sky130_g5v0d10v5.json` from ngspice sweeps, `make rates`, which measures what a bench
run costs on this machine, and `make sizing-rates`, which times the sizing of a fixed set of specs
at every split of their bits. After `pip install .` the tool runs as `dacsizer size specs/dac10.toml`,
`dacsizer netlist` and `dacsizer count-units`.

## Tools the project needs

ngspice 45, Magic, Netgen and KLayout with its Python module, the SKY130A kit under `$PDK_ROOT`,
and the Python packages in `requirements.txt` (laygo2 among them). `.ci/run` installs the Python
packages into `.venv` and runs `make test`.

The sign-off is `signoff`, the machine's sign-off command. `signoff run signoff/dac10.toml` runs
DRC, LVS and extraction of the drawn cells and the benches of every row of the specification.
Only a last line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, which also lists every part of the block that is not built yet.

## Run time

`time .ci/run` on a clean clone with an empty HOME took 80 s on 8 cores, the Python installation included. On a 2-core
machine the same run takes about three times as long.
