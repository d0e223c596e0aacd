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

The rows below come from one run of ``time .ci/run`` on a clean clone of commit 27c561e, with an
empty HOME and PDK_ROOT unset, and each sign-off row from the seconds that its check printed in that
run. It is the CI run that the sign-off figures of this document and of "Design of dac10" come from.
The machine was not idle: a run of ``make`` on another clean clone, the sizing of every spec in
``tests/cases`` twice and ``make sizing-rates`` shared it for its first minutes. The run ended in
SIGNOFF OPEN, with the escaped fault a row of ``signoff/pending``, and ``dacsizer compare`` passed.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
   * - unit tests, 829 passed and 5 expected failures
     - 240 s
   * - sign-off drc of the three drawn cells
     - 6 s
   * - sign-off lvs of the three drawn cells
     - 1 s
   * - sign-off pex of the three drawn cells
     - 1 s
   * - sign-off spec: 123 runs of the static bench, 3 of the dynamic bench and 1 of the sine
       bench on the whole schematic
     - 1133 s
   * - sign-off faults, 120 runs of the static bench with the planted fault
     - 91 s
   * - ``.ci/run`` in all, ``.venv`` built from ``requirements.txt`` included
     - 24 min 48 s

Each bench's own log line gives its ngspice wall time in the same run, where sign-off ran up to
eight benches at once.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - ngspice wall time a run (s)
   * - static, tt samples
     - 40
     - 5.4 on average, 7.8 at most
   * - static, ss_hot samples
     - 40
     - 4.7 on average, 5.5 at most
   * - static, ff_cold samples
     - 40
     - 7.4 on average, 8.7 at most
   * - dynamic, tt
     - 1
     - 772.7
   * - dynamic, ss_hot
     - 1
     - 745.3
   * - dynamic, ff_cold
     - 1
     - 819.9
   * - sine, tt (two operating points and 27 updates)
     - 1
     - 1036.7

The whole CI run is well inside the 60 minutes on 8 cores of "alr-dac-sizer architecture", section
"Budgets". The sine bench is the longest single run and sets the spec check's length once the
static samples are done. On a machine of 2 cores the same runs add up to about 4,090 s of ngspice
for the spec check and 650 s for the faults, about 40 minutes on two cores, and with the unit
tests and the build about 45 minutes, inside the 60 minutes too. That projection adds up the times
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
with the output at its lowest. In the CI run of commit 27c561e the least VDS less vdsat over the
ten seeds was 0.112 V for the unit with the largest vdsat, 0.124 V for the cascode and 1.196 V for
the on switch, so every device kept the 0.1 V rule. The unit's figure is that close to 0.1 V because the tool
spends the stack's room down to the 3-sigma allowance at ss_hot, where it leaves 20 mV.

Static bench
------------

The static bench, ``blocks/dac10/benches/static.py``, runs two operating points of the whole
schematic a sample, every segment off and every segment on, and reads each segment's current at
the switch that carries it. The transfer of every code is then the sum over its segments, those
on into OUTP less those off into OUTN. Superposition from each segment alone, as "alr-dac-sizer
architecture", section "Verification", words it, would take one operating point a segment, 38 for
the 5 + 5 split, with the data passing through the decoder at each.
We measured both on the same sample and kept the two points, because the sweep of 38 codes costs
about five times as much, 24.7 s, past the 24 s a sample of the design review's row R4.
The bench finds each switch by its instance name in the schematic's hierarchy. An extracted
netlist renumbers its devices, so once the top cell is drawn the bench will need another way to
reach the switch currents, such as the sweep of the segment codes.

``python3 budget/static_crosscheck.py`` ran the three methods on tt sample 1 of commit a707256,
with the header that sign-off gives that sample, while the sine cross-check used another core.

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
     - 5.1
     - 1.00
     - 0.2606 at code 394
     - 0.0978 at code 704
     - 2.0352
   * - each segment alone, a ``.dc`` of 38 codes, Sparse
     - 38
     - 24.7
     - 1.05
     - 0.2606 at code 394
     - 0.0977 at code 704
     - 2.0352
   * - every code, a ``.dc`` of 1024 codes, Sparse
     - 1024
     - 526.4
     - 1.05
     - 0.2606 at code 394
     - 0.0977 at code 704
     - 2.0352

Against the sweep of every code, the two points' transfer differs by at most 0.00008 LSB, at
code 800, and the 38 codes' by at most 0.00001 LSB. The sweeps read v(OUTN) - v(OUTP) and the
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
     - 5.64
     - 1.00
     - 0.2606
     - 0.0978
     - 2.0352
   * - ss_hot
     - 4.43
     - 1.00
     - 0.2052
     - 0.1426
     - 2.0175
   * - ff_cold
     - 4.53
     - 1.00
     - 0.3237
     - 0.1083
     - 2.0397

In the CI run named in "Rates on this machine", where ``signoff run signoff/dac10.toml`` starts
eight samples at once, the bench's own log gave a mean ngspice time a sample of 5.4 s at tt, 4.7 s
at ss_hot and 7.4 s at ff_cold, the longest 8.7 s, against the 24 s of row R4.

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
     - 1.398
     - 1.368
     - 98.22
     - 0.285
   * - ss_hot
     - 2.076
     - 1.990
     - 123.15
     - 0.270
   * - ff_cold
     - 1.034
     - 1.019
     - 81.05
     - 0.303

Against the 97.8, 124.5 and 82.0 uV of a full scale of exactly 2 mA the bands lie 0.4 % above, 1.1 %
below and 1.2 % below, where the run's own full scale lies 0.4 % above, 0.6 % below and 0.7 % above
2 mA. At ff_cold the band falls about 2 % short of the full scale, as it did on the earlier sizings.
The step up is the slower one at every corner, by 0.015 to 0.086 ns. The first runs of this sizing,
before the clock buffer closed the latches softly and before the cascode gate had its capacitor,
read 10.97 and then 3.15 ns at ss_hot (rows K1 and K2 of the design review).

Tolerance
~~~~~~~~~

Every transient of the benches takes the same settings, set in ``blocks/dac10/benches/dynamic.py``
and ``blocks/dac10/benches/sine.py``. reltol 1e-6 holds a node near 3.2 V to about 3.2 uV, a 25th
of the smallest band.

.. list-table::
   :header-rows: 1

   * - transient
     - method
     - largest step
     - reltol, trtol
     - solver
     - run that chose them
   * - dynamic bench, every corner
     - gear
     - 100 ps
     - 1e-6, 7
     - KLU
     - the reruns below at ss_hot on commit a707256 and at tt on commit c21d9bd
   * - sine bench, step transient at tt
     - gear
     - 100 ps
     - 1e-6, 7
     - KLU
     - the dynamic bench's runs, and the sine bench's cross-check against a direct transient
       (section "Sine bench")
   * - ``budget/sine_crosscheck.py`` and ``budget/switch_timing.py``
     - gear
     - 100 ps
     - 1e-6, 7
     - KLU
     - the sine bench's, so that they see the same waveforms

The second review found trap at a 100 ps step ringing by about 5 LSB in four updates at tt, and we
kept gear. The rerun at tt below found no ringing with trap on this netlist. Trap at 100 ps read
settle_ns within 0.002 ns of gear and took 0.78 of its time, and trap at 10 ps moved it by 0.0014 ns
at twice gear's time. We keep gear, which damps the ringing that trap can show at the switching
edges, at a cost of about 30 % more time in the dynamic bench.

``python3 budget/settle_tolerance.py --jobs 3``, before it had the trap settings, reran the whole
bench at ss_hot, the corner of the slowest step, once with each setting below, on the netlist of
commit a707256 and while its CI run shared the machine. With reltol at 1e-7 and the truncation bound
with it (trtol 7), ngspice stops at the first clock edge with "Timestep too small". We therefore
tightened reltol ten times with trtol raised to 70, which keeps the truncation bound where it was,
shortened the step ten times, and did both.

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
     - 2.18657
     - 0
     - 0.27176
     - 626.9
   * - reltol ten times tighter
     - ``--reltol 1e-07 --trtol 70``
     - 2.18664
     - +0.00007
     - 0.27176
     - 644.7
   * - largest step ten times shorter
     - ``--step-ps 10``
     - 2.18489
     - -0.00168
     - 0.27178
     - 1200.3
   * - both
     - ``--reltol 1e-07 --trtol 70 --step-ps 10``
     - 2.18491
     - -0.00166
     - 0.27178
     - 1169.8
   * - reltol and the truncation bound ten times tighter
     - ``--reltol 1e-07``
     - "Timestep too small" at 9.95 ns
     -
     -
     - 12.0
   * - Sparse solver in place of KLU
     - ``--no-klu``
     - 2.18638
     - -0.00019
     - 0.27176
     - 965.5

settle_ns must move less than 0.5 ns, and it moves by at most 0.002 ns. KLU took 0.65 of the
Sparse solver's time on the same run.

``python3 budget/settle_tolerance.py --corner tt --jobs 4 --settings "trap in place of gear" "trap at
a step ten times shorter" "Sparse solver in place of KLU"`` reran the whole bench at tt on the
netlist of commit c21d9bd, while that commit's CI run and a test run shared the machine.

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
     - 1.45761
     - 0
     - 0.28589
     - 619.2
   * - Sparse solver in place of KLU
     - ``--no-klu``
     - 1.45704
     - -0.00057
     - 0.28589
     - 1101.2
   * - trap in place of gear
     - ``--method trap``
     - 1.45954
     - +0.00193
     - 0.28593
     - 481.3
   * - trap at a step ten times shorter
     - ``--method trap --step-ps 10``
     - 1.45901
     - +0.00140
     - 0.28592
     - 1280.6

KLU took 0.56 of the Sparse solver's time here.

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
     - 0.0448
     - 0.0442
     - 0.0434
     - 0.0432
   * - B4
     - 0.0447
     - 0.0442
     - 0.0437
     - 0.0435
   * - B3
     - 0.0462
     - 0.0456
     - 0.0437
     - 0.0435
   * - B2
     - 0.0517
     - 0.0511
     - 0.0455
     - 0.0454
   * - B1
     - 0.0631
     - 0.0625
     - 0.0563
     - 0.0561
   * - B0
     - 0.0857
     - 0.0852
     - 0.0780
     - 0.0778

The losses come from the bench's log line in the CI run. The record gives 73.91 dBc, against the
stretch row's 60 dBc, with the largest spur in bin 229. The rounding of the codes puts its spur
there: the ideal codes of the record alone give 73.1 dBc in that bin. A unary step switching on
now loses 0.0010 to 0.0014 of a period more than one switching off, where it lost 0.044 more with
the clock inverters of the first schematic. By the hand calculation below, a second harmonic from
that difference alone lies 20 log10(1 / (2 x 0.1191 x 0.4244 x 0.0007)) = 83.0 dB below the tone.

The first schematic's record gave 52.53 dBc, with the largest spur in bin 38, the second
harmonic. A step that switched on missed about 0.04 of a period more than one that switched off,
so each period average missed (l_on - l_off) / 2 of the magnitude of the code step. The code step
of the sine is 2 A sin(pi 19 / 500) times a cosine, and the magnitude of a cosine has a second
harmonic of 4 / (3 pi), so that spur lay 20 log10(1 / (2 x 0.1191 x 0.4244 x 0.0201)) = 53.8 dB below
the tone. ``tests/test_spectrum.py`` checks the record against this within 0.1 dB with unary
segments alone, and checks a loss linear in the code against its own hand calculation too.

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
     - 0.293
     - 0.405
     - 0.630
     - 0.734
     - 0.779
     - 0.994
     - 0.838
     - 0.887
   * - tt
     - off
     - 0.293
     - 0.404
     - 0.563
     - 0.704
     - 0.953
     - 0.671
     - 0.821
     - 0.867
   * - ss_hot
     - on
     - 0.410
     - 0.566
     - 0.893
     - 1.047
     - 1.111
     - 1.493
     - 1.221
     - 1.291
   * - ss_hot
     - off
     - 0.410
     - 0.564
     - 0.799
     - 0.994
     - 1.418
     - 0.958
     - 1.188
     - 1.251

These runs were on the netlist of commit a707256. CLKI follows CLKB by about 0.11 ns at tt and
0.16 ns at ss_hot, and a segment switching off crosses 0.02 to 0.03 ns sooner than one switching
on. The first schematic's two smallest inverters drove all 36 latches, and there the phases lay
1.2 ns apart at tt and 1.6 ns at ss_hot, and a segment switched off 0.9 and 1.3 ns sooner.

The same runs check the parts of the tool's prediction. Against the tool's CLKB and CLKI of 0.294
and 0.391 ns at tt and 0.404 and 0.534 ns at ss_hot, the runs give 0.293 and 0.405 ns and 0.410
and 0.566 ns. The tool puts the switch crossing at 0.967 and 1.407 ns, 15 % after the runs' 0.838
and 1.221 ns, most of it in the latch and driver. From the crossing to the last exit of the band
the dynamic bench took 0.617 and 0.966 ns, against 0.616 and 0.864 ns predicted.

Cross-check against a direct transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 budget/sine_crosscheck.py --updates 120`` runs the first 120 updates of the record as
one transient of the whole schematic at tt, starting from the record's last code, with the sine
bench's own settings, and sets the period averages beside the bench's record after a fit of gain
and offset. The runs in this and the next paragraph were on the first schematic, with its two
smallest clock inverters and its 0.84/6.3 unit. The transient took 3,828 s of ngspice while other
runs shared the machine. The fitted gain is 50.02 ohm, the tt load, and the LSB 198.4 uV.

The first version of the bench measured its steps from code 512 alone. Against it, the period
averages differed by 0.28 LSB rms and 0.70 LSB at most, and the difference followed
(code - 511.5) times the code step, a second harmonic that the record missed. The steps switch on
more slowly at low codes than at high ones. The bench now measures them at 256 and 768, and
``python3 budget/sine_crosscheck.py --updates 120 --reuse`` set the same transient against it:
0.15 LSB rms, and 0.47 LSB at most after the first update, which follows the operating point
(0.52 LSB). A fit of what is left on the magnitude of the code step gives 0.0018 of it, a second
harmonic of 0.09 LSB against the 1.2 LSB of the record's own, so the direct transient's range
should lie about 0.7 dB below the bench's.

On the netlist of commit a707256, with the clock buffer sized for its fan-out,
``python3 budget/sine_crosscheck.py --updates 120`` ran again while CI runs shared the machine.
Its own sine bench gave 73.88 dBc, as in that commit's CI run. The direct transient took 4,833 s of ngspice.
After the fit, of 50.02 ohm and an LSB of 198.5 uV, the period averages differ from the record by
0.060 LSB rms, and by 0.198 LSB at most, at the first update, which follows the operating point.

A transient of all 500 updates, which would give the direct range itself, was started on the
first schematic with ``--updates 500`` in the same way and had not finished when this was written,
so no figure of it is recorded here.

Prediction against Monte Carlo
------------------------------

``dacsizer compare`` reads sign-off's report and the values beside it, and sets each corner's
worst of 40 INL and DNL against the tool's predicted median, failing outside a factor of 1.5
either way. It also sets each corner's settling against the tool's prediction and fails past
25 %. ``make test`` runs it after sign-off. The planted fault halves every unit's width on the
reference's gate, so each unit runs at its own current density and half its current. Its sigma is
then sqrt(2) times the unit's at about the same gm/ID, and the tool gives the ratio at each corner
from the process table as ``half_width_sigma_ratio``, 1.379, 1.302 and 1.444 at tt, ss_hot and
ff_cold. The fault scales a sample's INL by that ratio, so a clean worst of 40 above 1 LSB over
the ratio lets it be caught. In the CI run the fault's worst, ff_cold sample 19, read 0.883 LSB,
and the clean worst, the same sample, 0.647 LSB, a ratio of 1.37 against the tool's 1.444.

The comparison on the CI run's report, on the schematic:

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
     - 0.541
     - 0.545
     - 1.008
     - 0.293
     - 0.396
     - 1.350
     - 0.725
   * - ss_hot
     - 0.405
     - 0.501
     - 1.237
     - 0.220
     - 0.313
     - 1.425
     - 0.768
   * - ff_cold
     - 0.670
     - 0.647
     - 0.965
     - 0.363
     - 0.488
     - 1.342
     - 0.693

Every ratio lies between 0.96 and 1.43, inside the factor of 1.5. The DNL ratios are the largest
yet, and one sample makes them. Seed 5 gives the worst DNL at every corner, at the carry into code
320, and at ff_cold it reads 0.488 LSB where the next worst sample reads 0.369 LSB. By the tool's
law a worst of 40 that high, less the 0.014 LSB of systematic carry error that the nominal run
gives, comes once in 80 runs. The median of the 40 samples' DNL at ff_cold, 0.220 LSB, lies 2.5 %
above the law's median of one sample, 0.215 LSB, so the spread of the samples agrees with the law
and the worst sample is a tail. No clean worst lies above its catch threshold, so the fault
escapes at every corner. The carry share of 0.03 LSB made the unit shorter than the 0.07 LSB share
before it, which moved the clean worst at ff_cold from 0.589 LSB in the CI run of commit c21d9bd
to 0.647 LSB in this one, still below the threshold. Row R3 of the design review foresaw escapes,
and the unit is sized to its yield target, never for the fault.

.. list-table::
   :header-rows: 1

   * - corner
     - settling predicted (ns)
     - settling, dynamic bench (ns)
     - difference
   * - tt
     - 1.569
     - 1.398
     - +12.2 %
   * - ss_hot
     - 2.251
     - 2.076
     - +8.4 %
   * - ff_cold
     - 1.182
     - 1.034
     - +14.4 %

The prediction lies above the bench at every corner. Section "Sine bench" sets its parts against
the node times of one segment.

Sizing time
-----------

Any spec of up to 12 bits must size in under 10 s on one core, with every split of its bits tried
as the segmentation search tries them. Each split is sized whole, with its reference, cascode bias
and binary cascodes. The machine is shared, so a time moves with its load, and we measure the
sizing by how many operating points it solves and how many table crossings those take, which do
not move. ``make sizing-rates`` runs the search on a fixed set of specs on one core, over every
split even where a spec pins one, then finishes the chosen split, or the pinned one (Monte Carlo,
corner figures and loads), and prints both counts beside the times. An operating point asked for
again with the same arguments is answered from memory and is not counted. It is a benchmark and
gates nothing, and ``tests/test_sizing.py`` holds dac10 under 8,200 solves and 17,700 crossings.

.. list-table::
   :header-rows: 1

   * - spec
     - splits that size
     - solves at 1d22c28
     - solves now
     - crossings at 1d22c28
     - crossings now
     - whole search now (s)
   * - ``specs/dac10.toml``
     - 7 of 11
     - 15,147
     - 7,423
     - 35,006
     - 16,093
     - 2.1
   * - ``tests/cases/spec_8bit_1ma.toml``
     - 3 of 9
     - 12,268
     - 6,007
     - 27,999
     - 13,215
     - 1.7
   * - ``tests/cases/spec_10ma.toml``
     - 5 of 11
     - 13,230
     - 7,150
     - 33,404
     - 17,096
     - 2.3
   * - ``tests/cases/spec_12bit_8ma.toml``
     - 4 of 13
     - 15,608
     - 9,743
     - 44,384
     - 24,354
     - 3.8
   * - ``tests/cases/spec_12bit.toml``
     - 0 of 13
     - 347
     - 95
     - 347
     - 95
     - 0.2
   * - ``tests/cases/spec_all_binary_6bit.toml``
     - 2 of 7
     - 9,536
     - 3,150
     - 19,353
     - 6,716
     - 0.8
   * - ``tests/cases/spec_9bit_1500ua.toml``
     - 2 of 10
     - 13,219
     - 6,207
     - 29,319
     - 13,888
     - 2.0
   * - ``tests/cases/spec_11bit_3ma.toml``
     - 7 of 12
     - 14,271
     - 7,195
     - 34,911
     - 17,060
     - 2.6
   * - ``tests/cases/spec_settling_tight.toml``
     - 2 of 11
     - 15,536
     - 8,907
     - 42,054
     - 22,843
     - 4.2

The counts at 1d22c28 were taken by counting each call of the table's operating point on that
commit's code, and the counts now come from one run of ``make sizing-rates`` on commit 1c923fc, at a
load average of 1.1 on the machine. The times are from the same run. dac10 now takes 49 % of its
solves and 46 % of its crossings of 1d22c28, and the 12-bit 8 mA spec 62 % and 55 %, short of half
(row N1 of "Design review of dac10").

Three changes cut the counts. The table's device remembers each operating point, switch source
voltage and diode reference that it solved, and answers the same question again from memory. The
Newton steps of a point at a given VDS start from where the last points of the same size, corner and
current settled. And the diodes of the cascode bias and of the reference take Newton steps, with VGS
falling by gds/gm for each volt of VDS, where they took plain steps. None of these moved a figure of
the sizing.json of dac10 or of the specs in ``tests/cases`` by more than its last printed digit. The
new carry estimate of the binary cascodes, section "Binary cascodes" of "Design of dac10", costs
more than the old one, since it solves a drain for each candidate, and its quick pass and its slope
are shared to keep that down.

What is left of the 12-bit 8 mA spec is mostly its stack search. At 64 and 128 units a segment
leaves no stack with room at every corner, and the search solves about 1,100 stacks there that all
fail, each with about three secant steps. Ending it sooner would mean dropping stacks from what
failed before, which could change what the search takes. The 12-bit 2 mA spec is refused at every
split, because its 0.49 uA unit sits so deep in weak inversion that no unit of the widths tried
reaches its sigma within 20 um of length.

Test time
---------

The unit tests size dac10 once for the whole session and hand each module a copy, where five
modules each sized it from scratch before. The decoder tests read the decoder's gates once for
each split instead of writing the netlist again for each code, which took their nine cases from
19.1 s to 0.9 s, and the test of an unwritable build folder now fails before any sizing. Run at
the same time on an otherwise idle machine, the whole of ``pytest`` took 428 s for the 736 tests
of commit 07edc07 and 252 s for the 804 tests of commit 56ba14c. Four tests of the dynamic and
sine benches on the stand-in now take half of it. The two tests that size dac10 with a settling
limit just above and just below its prediction took 63 s and 59 s before and now 5 s each, because
the search drops the stacks that can't settle before it solves them.

Chain budget
------------

The derivation of the DAC's share of the chain's error budget, which the specification leaves
margin in, is not written yet. It stands in ``signoff/pending`` and must be written before phase 2
starts.
