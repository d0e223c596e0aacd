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

The rows below come from one run of ``time .ci/run`` on a clean clone of commit 6c78272, with an
empty HOME and PDK_ROOT unset, and each sign-off row from the seconds that its check printed in
that run. It is the CI run that the figures of this document and of "Design of dac10" come from.
The machine was not idle: the direct transient of the sine cross-check ran on one core throughout,
and two runs of ``budget/switch_timing.py`` on two more for the first ten minutes.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
   * - unit tests, 667 passed and 4 expected failures
     - 201 s
   * - sign-off drc of the three drawn cells
     - 11 s
   * - sign-off lvs of the three drawn cells
     - 2 s
   * - sign-off pex of the three drawn cells
     - 2 s
   * - sign-off spec: 123 runs of the static bench, 3 of the dynamic bench and 1 of the sine
       bench on the whole schematic
     - 890 s
   * - sign-off faults, 120 runs of the static bench with the planted fault
     - 88 s
   * - ``.ci/run`` in all, Python packages included
     - 20 min 6 s

Each bench's own log line gives its ngspice wall time in the same run, where sign-off ran up to
eight benches at once.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - ngspice wall time a run (s)
   * - static, tt samples
     - 40
     - 7.1 on average, 9.5 at most
   * - static, ss_hot samples
     - 40
     - 10.3 on average, 13.8 at most
   * - static, ff_cold samples
     - 40
     - 7.5 on average, 12.2 at most
   * - dynamic, tt
     - 1
     - 522.5
   * - dynamic, ss_hot
     - 1
     - 559.8
   * - dynamic, ff_cold
     - 1
     - 607.3
   * - sine, tt (two operating points and 27 updates)
     - 1
     - 751.6

The whole CI run is well inside the 60 minutes on 8 cores of "alr-dac-sizer architecture", section
"Budgets". The sine bench is the longest single run and sets the spec check's length once the
static samples are done. On a machine of 2 cores the same runs add up to about 3,460 s of ngspice
for the spec check and 960 s for the faults, about 37 minutes on two cores, and with the unit
tests and the build about 42 minutes, inside the 60 minutes too. That projection adds up the times
above, which ran eight at once and so read long.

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

Dynamic bench
-------------

The dynamic bench, ``blocks/dac10/benches/dynamic.py``, runs one transient of the whole schematic
at each corner, without mismatch. CLK runs at 50 MHz with 100 ps edges and is high at the start,
because an operating point with CLK low leaves the level latches undecided. Each data bit changes
in the middle of the low phase before its edge, so the latches pass each code on the rising edge.
The bench latches full scale at the first three edges, zero at the next three, and then ten codes
drawn once from Python's ``random.Random(50)``, 509, 272, 652, 248, 484, 993, 87, 324, 692 and 87,
16 updates in all. Each output carries 1 pF to ground beside its on-chip load.

ngspice writes v(OUTN) - v(OUTP), the currents of the VDD and VLOAD sources and CLK at each of its
own time points. IREF's source hangs from VDD, so the VDD current includes it. A latching edge is
where CLK rises through half VDD. Each full-scale code's held level is the mean of its third cycle,
and half an LSB is the difference of the two held levels over 2046, so the band follows the loads
at each corner. Settling runs from the latching edge to the last exit of that band, interpolated
on the side that the output crosses, and is judged up to 19.5 ns, before the next edge couples in.
An output still outside the band at 19.5 ns is reported as the code's whole hold of 60 ns, so it
fails the 20 ns limit. settle_ns is the slower of the step up and the step down. idd_over_fs_ma
is the mean current of both supplies over the ten cycles of the sequence, less the VLOAD current of
the held full-scale code.

``tests/test_dynamic_bench.py`` runs the bench's figures on waveforms built by hand, among them an
output RC three times too slow and outputs that settle at 19.4 and 19.6 ns, and runs the whole
bench on the 4-bit stand-in at tt and ff_cold, where the band must equal the loads' resistance
times the full scale over 15 within 2 %.

The figures below are the ones ``signoff run signoff/dac10.toml`` printed in the CI run named in
"Rates on this machine". The step figures come from the bench's own log line.

.. list-table::
   :header-rows: 1

   * - corner
     - step up (ns)
     - step down (ns)
     - half LSB (uV)
     - supply current beyond full scale (mA)
   * - tt
     - 3.099
     - 2.423
     - 99.18
     - 0.300
   * - ss_hot
     - 4.886
     - 3.952
     - 124.39
     - 0.283
   * - ff_cold
     - 2.283
     - 1.830
     - 81.75
     - 0.323

Each band equals its corner's load times the run's own full scale over 1023 within 0.02 %. Against
the 97.8, 124.5 and 82.0 uV of a full scale of exactly 2 mA they lie 1.4 % above, 0.1 % below
and 0.3 % below. The
step up is the slower one at every corner, by 0.5 to 0.9 ns, which also sets the sine bench's
largest spur (section "Sine bench").

Tolerance
~~~~~~~~~

The transient uses gear integration with a largest step of 100 ps, reltol 1e-6 and the KLU
solver. reltol 1e-6 holds a node near 3.2 V to about 3.2 uV, a 25th of the smallest band. The
second review found trap at a 100 ps step ringing by about 5 LSB, so we kept gear and did not try
trap again.

``python3 budget/settle_tolerance.py`` reran the whole bench at ss_hot, the corner of the slowest
step, once with each setting below, while other runs shared the machine. With reltol at 1e-7 and
the truncation bound with it (trtol 7), ngspice stops at the first data edge with "Timestep too
small". We therefore tightened reltol ten times with trtol raised to 70, which keeps the
truncation bound where it was, shortened the step ten times, and did both.

.. list-table::
   :header-rows: 1

   * - setting
     - options of the bench
     - settle_ns
     - moved (ns)
     - idd_over_fs_ma
     - wall time (s)
   * - the bench's own
     - \-
     - 4.88575
     - 0
     - 0.28281
     - 526.6
   * - reltol ten times tighter
     - ``--reltol 1e-07 --trtol 70``
     - 4.88577
     - +0.00002
     - 0.28281
     - 552.0
   * - largest step ten times shorter
     - ``--step-ps 10``
     - 4.88296
     - -0.00279
     - 0.28282
     - 1118.0
   * - both
     - ``--reltol 1e-07 --trtol 70 --step-ps 10``
     - 4.88296
     - -0.00279
     - 0.28282
     - 1159.7
   * - reltol and the truncation bound ten times tighter
     - ``--reltol 1e-07``
     - "Timestep too small" at 14.95 ns
     -
     -
     - 30.3
   * - Sparse solver in place of KLU
     - ``--no-klu``
     - 4.88509
     - -0.00066
     - 0.28281
     - 871.6

settle_ns must move less than 0.5 ns, and it moves by at most 0.003 ns. KLU took 0.60 of the
Sparse solver's time on the same run.

Sine bench
----------

The sine bench, ``blocks/dac10/benches/sine.py``, judges the stretch row at tt. A direct
transient of the 500-sample record takes hours on the whole schematic, so the bench builds the
record instead. It runs the static bench's two operating points for every segment's current, and
one transient of 27 updates. From code 256, and then from code 768, it holds the code for an
update in which nothing switches, and then switches the next unary segment and each binary bit on
and back off. Each step's period average, against the quiet period of its own code at the same
offsets, gives the share of the step that the period misses, its loss. The settled step is read
from the second half of its period, and the loss is placed at the middle of the two codes.

The period average of the output at update n is then the static transfer at code n, less the step
of each segment that switches times its class's loss for that direction, taken as linear in the
middle code of the transition. The record is the 500 period averages of codes
round(511.5 + 511.5 sin(2 pi 19 n / 500)), with the code before the first taken as the last, so
that the record repeats. sfdr_dbc is the tone over the largest other bin of its DFT from bin 1 to
250.

.. list-table::
   :header-rows: 1

   * - segment class
     - loss switching on, from 256
     - loss switching on, from 768
     - loss switching off, to 256
     - loss switching off, to 768
   * - unary
     - 0.1148
     - 0.1061
     - 0.0709
     - 0.0695
   * - B4
     - 0.1149
     - 0.1062
     - 0.0708
     - 0.0694
   * - B3
     - 0.1176
     - 0.1089
     - 0.0708
     - 0.0694
   * - B2
     - 0.1249
     - 0.1162
     - 0.0761
     - 0.0748
   * - B1
     - 0.1397
     - 0.1310
     - 0.0901
     - 0.0889
   * - B0
     - 0.1688
     - 0.1602
     - 0.1183
     - 0.1171

The losses come from the bench's log line in the CI run. The record gives 52.53 dBc, with the
largest spur in bin 38, the second harmonic, against the stretch row's 60 dBc. A step that
switches on misses about 0.04 of a period more than one that switches off, so each period average
misses (l_on - l_off) / 2 of the magnitude of the code step. The code step of the sine is
2 A sin(pi 19 / 500) times a cosine, and the magnitude of a cosine has a second harmonic of
4 / (3 pi), so the spur lies 20 log10(1 / (0.1191 x 0.4244 x 0.0201)) = 53.8 dB below the tone.
``tests/test_spectrum.py`` checks the record against this within 0.1 dB with unary segments
alone. The loss switching on also falls by 0.009 from code 256 to 768, which adds a second
harmonic in quadrature, and the binary classes lose more in both directions. Together they take
the bench 1.3 dB lower. ``tests/test_spectrum.py`` checks a loss linear in the code against its
own hand calculation too.

``python3 budget/switch_timing.py`` runs the same steps with the nodes of unary segment U8 written
out, once at tt and once with ``--corner ss_hot``. Each node's time is where it crosses half VDD,
in ns after the latching edge, and the table shows where the difference comes from.

.. list-table::
   :header-rows: 1

   * - corner
     - step
     - CLKB
     - CLKI
     - QB
     - Q
     - SWP
     - SWN
     - switch gates cross
     - output at half its step
   * - tt
     - on
     - 0.585
     - 1.755
     - 2.026
     - 2.129
     - 2.174
     - 2.392
     - 2.233
     - 2.282
   * - tt
     - off
     - 0.590
     - 1.735
     - 1.115
     - 1.246
     - 1.501
     - 1.227
     - 1.362
     - 1.410
   * - ss_hot
     - on
     - 0.817
     - 2.438
     - 2.865
     - 3.021
     - 3.084
     - 3.469
     - 3.195
     - 3.265
   * - ss_hot
     - off
     - 0.824
     - 2.411
     - 1.561
     - 1.739
     - 2.175
     - 1.726
     - 1.934
     - 1.998

The latch's input gate opens for a high through its PMOS, on CLKB, and for a low through its
NMOS, on CLKI. CLKI comes one more inverter after CLKB, and both clock inverters are the logic's
smallest devices driving all 36 latches, so the two phases lie 1.2 ns apart at tt and 1.6 ns at
ss_hot. A segment switching off (its decode output high) passes 0.9 ns sooner than one switching
on at tt, and 1.3 ns sooner at ss_hot. Sizing the clock buffer for its fan-out, with matched
phases, is the cure. It belongs to the sizing of the clock path, so the stretch row stays in
``signoff/pending`` with its figure.

Cross-check against a direct transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 budget/sine_crosscheck.py --updates 120`` runs the first 120 updates of the record as
one transient of the whole schematic at tt, starting from the record's last code, with the sine
bench's own settings, and sets the period averages beside the bench's record after a fit of gain
and offset. The transient took 3,828 s of ngspice while other runs shared the machine. The fitted
gain is 50.02 ohm, the tt load, and the LSB 198.4 uV.

The first version of the bench measured its steps from code 512 alone. Against it, the period
averages differed by 0.28 LSB rms and 0.70 LSB at most, and the difference followed
(code - 511.5) times the code step, a second harmonic that the record missed. The steps switch on
more slowly at low codes than at high ones. The bench now measures them at 256 and 768, and
``python3 budget/sine_crosscheck.py --updates 120 --reuse`` set the same transient against it:
0.15 LSB rms, and 0.47 LSB at most after the first update, which follows the operating point
(0.52 LSB). A fit of what is left on the magnitude of the code step gives 0.0018 of it, a second
harmonic of 0.09 LSB against the 1.2 LSB of the record's own, so the direct transient's range
should lie about 0.7 dB below the bench's.

A transient of all 500 updates, which would give the direct range itself, was started with
``--updates 500`` in the same way and had not finished when this was written, so no figure of it
is recorded here.

Prediction against Monte Carlo
------------------------------

``dacsizer compare`` reads sign-off's report and the values beside it, and sets each corner's
worst of 40 INL and DNL against the tool's predicted median, failing outside a factor of 1.5
either way. ``make test`` runs it after sign-off. The planted fault halves every unit's width on
the reference's gate, so each unit runs at its own current density and half its current. Its
sigma is then sqrt(2) times the unit's at about the same gm/ID, and the tool gives the ratio at
each corner from the process table as ``half_width_sigma_ratio``, 1.379, 1.304 and 1.445 at tt,
ss_hot and ff_cold. The fault scales a sample's INL by that ratio, so a clean worst of 40 above
1 LSB over the ratio lets it be caught. In the CI run the fault's ff_cold sample 16 read
1.041 LSB against 0.749 LSB clean, a ratio of 1.39 against the tool's 1.445.

The CI run's comparison, on the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - INL predicted (LSB)
     - INL worst of 40 (LSB)
     - ratio
     - DNL predicted (LSB)
     - DNL worst of 40 (LSB)
     - ratio
     - fault catch threshold (LSB)
   * - tt
     - 0.580
     - 0.610
     - 1.051
     - 0.312
     - 0.331
     - 1.060
     - 0.725
   * - ss_hot
     - 0.439
     - 0.539
     - 1.230
     - 0.236
     - 0.300
     - 1.271
     - 0.767
   * - ff_cold
     - 0.719
     - 0.749
     - 1.041
     - 0.387
     - 0.420
     - 1.085
     - 0.692

Every ratio lies between 1.04 and 1.27, inside the factor of 1.5. Only ff_cold's clean worst lies
above its catch threshold, so the fault is caught there alone, as row R3 of the design review
foresaw.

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
