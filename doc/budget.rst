Budgets and rates of dac10
==========================

Rates on this machine
---------------------

This machine has 8 cores. The first table comes from one run of ``make rates``. It starts each
ngspice run as a child and takes the run's whole wall time and its peak resident memory (GB of
10^9 bytes) from the child's rusage. Each deck loads the kit's mismatch models at tt, runs one
operating point and then 20 more, and the last column is the mean of those 20 from ngspice's
``rusage``. The wall time holds all 21 points. The whole array is the 1023 unit sources on a
32 x 32 grid, with the grid's spare cell and one ring as dummies, every device its own instance
of the kit's transistor at the unit's W and L. The 4,000-device deck of the same transistor stands
for the whole block.

.. list-table::
   :header-rows: 1

   * - run
     - devices
     - wall time (s)
     - peak memory (GB)
     - DC point (ms)
   * - extracted unit array
     - 36
     - 0.30
     - 0.04
     - 1.2
   * - the same through ``.lib`` of the whole library
     - 36
     - 5.56
     - 0.08
     - 1.1
   * - whole array, 1023 units and 133 dummies
     - 1156
     - 7.66
     - 0.53
     - 256
   * - whole block
     - 4000
     - 205.51
     - 1.80
     - 9171

The rows below come from one run of ``time .ci/run`` on a clean clone of commit c0e0ab3, with an
empty HOME and PDK_ROOT unset, on an otherwise idle machine, and each sign-off row from the
seconds that its check printed in that run.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
   * - unit tests, 541 passed and 4 expected failures
     - 229 s
   * - sign-off drc of the three drawn cells
     - 8 s
   * - sign-off lvs of the three drawn cells
     - 1 s
   * - sign-off pex of the three drawn cells
     - 1 s
   * - sign-off spec, 123 runs of the static bench on the whole schematic
     - 115 s
   * - sign-off faults, 120 runs of the static bench with the planted fault
     - 105 s
   * - ``.ci/run`` in all, Python packages included
     - 8 min 8 s

The whole CI run is well inside the 60 minutes on 8 cores of "alr-dac-sizer architecture", section
"Budgets". The dynamic and
sine benches are not built yet.

What the first table shows, with ngspice's own timings from the same run of ``make rates`` under
``build/rates/``:

- The fixed cost of a run is ngspice expanding the kit's model bins for every instance, not
  reading the netlist. ngspice's "Netlist loading time" is 0.21 s for the extracted array, but
  before the first operating point it spends 2.2 s on the whole array and 12.4 s on the
  4,000-device deck, of which its "Subckt and Param expansion" is 1.9 s and 11.8 s. Wall time and
  memory therefore grow with the instance count.
- Through ``.lib`` of the kit's combined library ngspice reads the files of every section, which
  costs 5.6 s on 36 devices. Sign-off and our own decks write out the one section they need.
- The DC point grows faster than the instance count, because every unit shares the drain and gate
  nodes and ngspice's Sparse 1.3 solver reorders the matrix at each ``op``. Reordering took 165 s
  of the 183 s of the 4,000-device deck's 20 points.
- The section "Budgets" of the architecture document counted 10 s a run for loading the models.
  A run of the whole block costs about 12 s and 1.8 GB before its first point, and about 9 s for
  each further ``op``.

Headroom with mismatch
----------------------

The tool keeps each device of the stack 0.1 V above its vdsat beyond a 3-sigma threshold shift.
``pytest tests/test_ngspice.py -k mismatch -s`` runs one segment's stack (32 units, cascode and
switch pair) at ss_hot with the kit's mismatch on seeds 1 to 10, at the tool's bias voltages and
with the output at its lowest. The least VDS less vdsat over the ten seeds was 0.111 V for the
unit with the largest vdsat, 0.125 V for the cascode and 1.156 V for the on switch, so every
device kept the 0.1 V rule. The unit's figure is that close to 0.1 V because the tool spends the
stack's room down to the 3-sigma allowance at ss_hot.

Static bench
------------

The static bench, ``blocks/dac10/benches/static.py``, runs two operating points of the whole
schematic a sample, every segment off and every segment on, and reads each segment's current at
the switch that carries it. The transfer of every code is then the sum over its segments, those
on into OUTP less those off into OUTN. Superposition from each segment alone, as "alr-dac-sizer
architecture", section "Verification", words it, would take one operating point a segment, 38 for
the 5 + 5 split, with the data passing through the decoder at each.
We measured both on the same sample and kept the two points, because the sweep of 38 codes costs
far more than the 24 s a sample of the design review's row R4.
The bench finds each switch by its instance name in the schematic's hierarchy. An extracted
netlist renumbers its devices, so once the top cell is drawn the bench will need another way to
reach the switch currents, such as the sweep of the segment codes.

``python3 budget/static_crosscheck.py`` ran the three methods on tt sample 1, with the header
that sign-off gives that sample, while another sign-off run used the other cores.

.. list-table::
   :header-rows: 1

   * - method
     - operating points
     - ngspice wall time (s)
     - peak memory (GB)
     - max abs INL (LSB)
     - max abs DNL (LSB)
     - full scale (mA)
   * - two points, KLU
     - 2
     - 11.5
     - 0.98
     - 0.4444 at code 464
     - 0.1537 at code 128
     - 2.0188
   * - each segment alone, a ``.dc`` of 38 codes, Sparse
     - 38
     - 78.4
     - 1.03
     - 0.4444 at code 464
     - 0.1537 at code 128
     - 2.0188
   * - every code, a ``.dc`` of 1024 codes, Sparse
     - 1024
     - 970.6
     - 1.03
     - 0.4444 at code 464
     - 0.1537 at code 128
     - 2.0188

Against the sweep of every code, the two points' transfer differs by at most 0.00007 LSB, at
code 31, and the 38 codes' by less than 0.000005 LSB. The sweeps read v(OUTN) - v(OUTP) and the
two points read currents. Each is taken in LSB from its first code, which an affine map leaves
alone. The same run timed the whole bench command, as sign-off starts it, once at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - wall time (s)
     - peak memory (GB)
     - inl_lsb
     - dnl_lsb
     - ifs_ma
   * - tt
     - 6.12
     - 0.98
     - 0.4444
     - 0.1537
     - 2.0188
   * - ss_hot
     - 9.60
     - 0.98
     - 0.3792
     - 0.1593
     - 2.0005
   * - ff_cold
     - 6.62
     - 0.98
     - 0.5407
     - 0.2019
     - 2.0207

In the CI run of the table above, where ``signoff run signoff/dac10.toml`` starts eight samples at
once, the bench's own log gave a mean ngspice time a sample of 5.97 s at tt, 8.42 s at ss_hot and
5.85 s at ff_cold, the longest 10.2 s, against the 24 s of row R4. An earlier sign-off run of the
same netlist, while the cross-check above and a second sign-off run shared the machine, gave a
mean of 13.9 to 20.6 s a corner and a longest sample of 23.8 s.

Sizing time
-----------

Any spec of up to 12 bits must size in under 10 s on one core, with every split of its bits tried
as the segmentation search tries them. ``make sizing-rates`` runs the search on a fixed set of
specs on one core, over every split even where a spec pins one, and then finishes the chosen
split, or the pinned one (reference, Monte Carlo and corner figures). It is a benchmark and gates
nothing.

.. list-table::
   :header-rows: 1

   * - spec
     - splits that size
     - all splits (s)
     - finishing the chosen split (s)
     - whole search (s)
   * - ``specs/dac10.toml``
     - 8 of 11
     - 3.7
     - 5.2
     - 8.9
   * - ``tests/cases/spec_8bit_1ma.toml``
     - 3 of 9
     - 2.8
     - 3.4
     - 6.2
   * - ``tests/cases/spec_10ma.toml``
     - 5 of 11
     - 4.1
     - 3.7
     - 7.9
   * - ``tests/cases/spec_12bit_8ma.toml``
     - 6 of 13
     - 6.1
     - 4.1
     - 10.2
   * - ``tests/cases/spec_12bit.toml``
     - 0 of 13
     - 0.7
     - 0.0, refused
     - 0.7
   * - ``tests/cases/spec_all_binary_6bit.toml``
     - 2 of 7
     - 1.9
     - 4.5
     - 6.4

Finishing the chosen split now also sizes the cascode bias, a cascode for each binary segment,
the logic devices and the loads. The 12-bit 8 mA spec took 10.2 s, past the 10 s target, and the
others stayed within it. The figures move from run to run on this machine. An earlier run of the
same tree gave 13.5 s for ``specs/dac10.toml`` and 12.8 s for the 12-bit 8 mA spec.
The 12-bit 2 mA spec is refused at every split, because its 0.49 uA unit sits so deep in weak
inversion that no unit of the widths tried reaches its sigma within 20 um of length.

Chain budget
------------

The derivation of the DAC's share of the chain's error budget, which the specification leaves
margin in, is not written yet. It stands in ``signoff/pending`` and must be written before phase 2
starts.
