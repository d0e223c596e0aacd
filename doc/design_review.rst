Design review of dac10
======================

This table carries the findings of the design review of the dac10 plan, the cases of the second
reading of the plan, the cases found when the first cells' sizing was read and run, and the
faults found when our own checks and command line were probed with bad input, and the cases of
the third review into the project. Each row names the test or run that covers it. A
row is open while that test or run does not exist yet, and each open row has a line in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
     - state
   * - R1
     - The least-area unit lands on the kit's minimum width, so the planted half-width fault
       falls below the smallest model bin and ngspice stops.
     - high
     - The tool holds the unit to at least twice the kit minimum and refuses a unit whose half
       width has no bin. The unit is 0.84 um wide and its half falls in ``nhv_model.51``.
     - ``tests/test_sizing.py``; the ``halved_units`` ``[[fault]]`` of ``signoff/dac10.toml``, which
       simulates the half-width units in every sample
     - closed
   * - R2
     - A unit sized at the typical gm/ID misses the INL row at ff_cold.
     - high
     - ``make process`` characterises all three corners. The tool requires the sigma target at
       every corner, so the corner with the highest gm/ID (ff_cold) governs.
     - ``tests/test_sizing.py``; ``tests/test_ngspice.py`` compares each corner's sigma with
       300 separately instanced units under the kit's mismatch; ``dacsizer compare``, which
       ``make test`` runs after sign-off, sets each corner's worst of 40 against the tool's
       prediction and fails outside a factor of 1.5
     - closed
   * - R3
     - The planted fault is caught only when the clean worst-of-40 INL lies between about 0.71
       and 1.0 LSB, so it escapes about 22 percent of the time.
     - medium
     - The sizing stays at its yield target. The catch threshold is printed beside the clean
       figure, and an escape is a listed miss.
     - ``dacsizer compare`` prints each corner's catch threshold, 1 LSB over the half-width
       unit's sigma ratio, 0.725, 0.768 and 0.693 LSB at tt, ss_hot and ff_cold. In the CI run
       named in "Budgets and rates of dac10" every clean worst lies below its threshold, 0.647 LSB
       at ff_cold, so the ``halved_units`` ``[[fault]]`` escapes with a worst of 0.883 LSB. The
       carry share of row V1, now 0.03 LSB, gives a shorter unit than before and brought the
       clean worst from 0.589 LSB nearer the threshold
     - open; the escape is the row ``dac10:faults:halved_units`` of ``signoff/pending``
   * - R4
     - The CI time budget does not close with a 1024-code sweep per sample or a direct sine
       transient.
     - high
     - Static bench by superposition, dynamic bench of 16 updates or fewer, sine record built
       from step responses. The first rates are in the budget document.
     - ``make rates``; the static bench's two operating points; the dynamic bench of 16 updates;
       the sine bench's record from the period losses of each segment class, and its cross-check
       against a direct transient in ``budget/sine_crosscheck.py``; the CI time in section "Rates
       on this machine" of "Budgets and rates of dac10"
     - closed on the schematic; the extracted block's rates are not measured yet
   * - R5
     - The default transient tolerance accepts more error than the 0.5 LSB band.
     - medium
     - Transient benches set a tolerance well below the band, and settle_ns is rerun once at ten
       times tighter tolerance.
     - the dynamic and sine benches run gear at a largest step of 100 ps with reltol 1e-6, a
       25th of the smallest band on a 3.2 V node; ``budget/settle_tolerance.py`` reruns the
       dynamic bench at ss_hot with reltol and the step each ten times tighter (section
       "Tolerance" of "Budgets and rates of dac10")
     - closed
   * - R6
     - A multiplier on a unit source gives all its units one shared mismatch draw.
     - high
     - The netlist writer emits one instance per unit and refuses a multiplier. The extracted
       array is counted against the array.
     - ``tests/test_netlist.py``; ``tests/test_block.py`` counts 1023 unit instances in the whole
       schematic; ``make check-extracted`` (32 unit sources and 28 dummies, one device each)
     - closed
   * - R7
     - With the settling limit equal to the clock period, clock coupling at the next edge keeps
       the output outside the band, or a never-settling output reads 20.0 ns and passes.
     - high
     - Each full-scale code is held three cycles, the band is judged up to 19.5 ns, and an output
       still outside then reports a figure above 20 ns.
     - ``tests/test_waveform.py`` and ``tests/test_dynamic_bench.py``: an output RC three times
       too slow reports above 20 ns, an output that settles at 19.6 ns fails and one at 19.4 ns
       passes, and the band at ff_cold is taken from the run's own held levels
     - closed
   * - R8
     - The unit-element error model mispredicts R-2R and string DACs.
     - medium
     - The process table records the poly resistors' matching terms. Each phase 2 architecture
       gets its own error model, checked against the kit's Monte Carlo before its limits are
       locked.
     - phase 2
     - open
   * - R9
     - The headroom was overstated, because the switch's source sits one VGS with body effect
       below VDD.
     - low
     - The tool solves the switch source voltage with its own body effect, at the worst output
       voltage, at every corner.
     - ``tests/test_ngspice.py`` compares the switch source, the unit drain and each device's VDS
       less vdsat with an ngspice operating point of the segment's stack at each corner, within
       10 mV
     - closed
   * - S1
     - No sign-off row exercises the decoder. A swap of two data bits in both the decoder and its
       schematic passes LVS, and the static bench, which forces segments behind the decoder,
       still sums them in the ideal order.
     - high
     - Every sign-off run must apply all 1024 codes at D in DC, read the decoder outputs, and
       form I(k) from the measured currents of the segments that they select.
     - the decoder exists, and ``tests/test_block.py`` evaluates its gates for every code of eight
       splits. The static bench drives D only at the all-off and all-on codes, so no sign-off run
       exercises the mapping yet
     - open
   * - H1
     - The stack was solved at the table's VDS of 1.0 V, with the cascode's vdsat taken at a VSB
       equal to the unit's vdsat. At ss_hot the cascode really sits at VDS 0.61 V and VSB 0.71 V,
       so the reported 70 mV stack margin was about 36 mV, and an 8-bit 1 mA stack sat 0.075 V
       above vdsat in ngspice.
     - high
     - Each device is solved at its own drain and body voltage. The process table's VSB grid went
       from 0, 1.2 and 2.4 V to 0, 0.4, 0.8, 1.2, 1.8 and 2.4 V, because interpolating the body
       effect over the coarse grid was off by up to 5 mV in VGS.
     - ``tests/test_ngspice.py``: each device's VDS less vdsat within 10 mV of ngspice at each
       corner, for dac10 and for the 8-bit 1 mA case, whose cascode now keeps the rule
     - closed
   * - H2
     - The switch gate was taken at VDD and mismatch was left out of the headroom. With the gate
       at 2.9 V at ss_hot and a 3-sigma shift of cascode and switch, the old stack left the rule.
     - high
     - ``driver.high_drop_v`` in the specification (0.1 V for dac10), and every device keeps
       vdsat plus 0.1 V plus a 3-sigma threshold shift of the devices that squeeze it.
     - ``tests/test_sizing.py`` (the old 0.84/0.5 stack is refused, and a 0.1 V lower gate
       takes 0.1 V off the margins); ``tests/test_ngspice.py`` runs the stack at ss_hot with the
       kit's mismatch on ten seeds
     - closed in the tool; the driver must still meet its high level
   * - H3
     - The unit search ignored headroom, so a 10-bit 10 mA spec was refused though a wider unit
       fits.
     - medium
     - The unit and the stack are searched together, wider units after narrower ones.
     - ``tests/test_sizing.py`` with ``tests/cases/spec_10ma.toml``, which takes a 1.68 um unit
       after the 0.84 um one leaves no stack
     - closed
   * - E1
     - DNL was neither an input nor a check. At 4 + 4 bits the carries pass with 0.958 a
       sample, so all 40 samples pass about 18 % of the time.
     - high
     - ``error.dnl_lsb`` in the specification. The carries' joint law gives a second sigma
       target, and the unit meets the smaller of the two.
     - ``tests/test_mismatch.py`` (law against a hand calculation and the Monte Carlo);
       ``tests/test_sizing.py`` with ``tests/cases/spec_8bit_1ma.toml``
     - closed, for every split that the segmentation search tries
   * - E2
     - The 0.05 LSB impedance share of the INL was fixed in code, so a smaller limit could be
       overspent, and nothing held the gradients.
     - medium
     - The specification gives both limits and the impedance and gradient shares, mismatch gets
       the rest, and shares that leave nothing are refused. The cascode is sized for the
       impedance share.
     - ``tests/test_spec.py`` (shares at and just inside each limit); ``tests/test_sizing.py``
     - closed in the tool; the gradient shares wait for the array's gradient study
   * - B1
     - How the full scale holds over corners was not written, and IREF / 1.955 uA is 10.23, not
       a whole number.
     - medium
     - The reference is IREF over the unit current in whole units, diode-connected or cascoded by
       the tool's choice, and the 10 % is split between IREF, reference mismatch and the ratio
       and corners (section "Bias and full scale" of the design of dac10).
     - ``tests/test_sizing.py`` (shares just past and just inside); ``tests/test_ngspice.py``
       matches each corner's full scale within 0.5 %
     - closed in the tool; the bias cell is not drawn yet
   * - G1
     - The guard-ring check flooded from all ring li1 at once, so a ring cut across both side legs
       passed with most of its contacts cut off from VSS.
     - high
     - The check floods once from the met1 under the VSS label, and every ring contact must sit on
       li1 that the flood reached.
     - ``tests/test_guard_ring.py`` (cases ``legs_cut_above_bottom`` and ``one_contact_untied``);
       ``tests/test_layout.py::test_array_guard_ring_faults`` on a cut copy of the drawn array
     - closed
   * - G2
     - A ring around no gates passed, and so did a cell whose top cell had another name or a file
       in OASIS under a GDS name.
     - medium
     - No gates is a fault, the top cell must be the cell asked about, and only GDSII is read.
     - ``tests/test_guard_ring.py`` (``poly_removed``, ``poly_on_datatype_0``, ``ring_only``,
       ``renamed_top_cell``, ``test_oasis_named_gds``); the same edits of the drawn array in
       ``tests/test_layout.py``
     - closed
   * - I1
     - Bad numbers and names reached the outputs. A sizing.json with a zero, negative or NaN width
       or no rows replaced good netlists, a name like ``../../escape`` wrote outside the build
       folder, and the spec took NaN, unknown keys and an unused ``vdd_v``.
     - high
     - One reader of sizing.json serves the netlist writer, the unit counter and the layout. Names
       must be plain cell names, numbers finite, and every key known. The spec has no supply of
       its own and names its process table from its own folder.
     - ``tests/test_netlist.py``, ``tests/test_spec.py`` and ``tests/test_extracted.py``, with
       each bad input kept in ``tests/cases``
     - closed
   * - I2
     - A failed write left a mixed set of GDS files or netlists, and unreadable or unwritable files
       ended in tracebacks.
     - medium
     - Each output set is written to a scratch folder and replaces the old set together, or is
       rolled back. Each unreadable input gives one line naming the file or key.
     - ``tests/test_layout.py::test_a_failed_write_leaves_the_whole_gds_set_as_it_was``,
       ``tests/test_netlist.py::test_a_failed_write_leaves_the_whole_set_as_it_was``
     - closed
   * - T1
     - The rate table gave ngspice's netlist loading time as the cost of a run, far below the
       wall time and memory of a run of the whole array.
     - medium
     - Each run's whole wall time and peak memory are measured and given for 36, 1156 and 4,000
       devices (section "Rates on this machine" of "Budgets and rates of dac10").
     - ``tests/test_rates.py``; ``make rates``
     - closed
   * - C1
     - With the unary segment's cascode in every binary segment, a segment of fewer units has a
       smaller cascode VGS and a higher unit drain, and at ss_hot the unit's gds/ID is 0.11 /V. The
       first run of the static bench on the schematic gave a DNL of 0.66 LSB at the carries, with 22
       of 120 samples past 0.5 LSB.
     - high
     - Each binary segment gets its own cascode, chosen for the least current error at its worst
       corner. ngspice puts the remaining carry error at -0.014, 0.003 and -0.014 LSB at tt, ss_hot
       and ff_cold, against 0.102, 0.330 and 0.064 LSB with the unary cascode everywhere.
     - ``tests/test_ngspice.py -k carry``; the static bench in ``signoff run``
     - closed
   * - V1
     - The carry error had no share. The shares spent the whole 0.03 LSB of systematic DNL on
       impedance and gradients while ngspice put the nominal carry error of the binary cascodes at
       -0.017, 0.063 and -0.033 LSB at tt, ss_hot and ff_cold, which at ff_cold would drop the chance
       that all 40 samples pass DNL from 0.949 to 0.915.
     - high
     - ``error.carry_dnl_lsb`` gives the carry its own share, taken from mismatch. It was 0.07 LSB
       while the tool's estimate was wrong (row C2) and is now 0.03 LSB, so the unit is sized to
       0.44 LSB of DNL. The tool refuses a sizing whose own estimate of the carry passes the share.
     - ``tests/test_ngspice.py -k carry``, which checks the nominal carry error of each corner in
       ngspice against the share; ``tests/test_spec.py`` and ``tests/test_sizing.py`` for the share
     - closed
   * - V2
     - The settling prediction left out the clock path. A stand-in of the clock path at ss_hot put
       the switch crossing 3.03 ns after CLK and the output settled at 3.86 ns, while the output and
       cascode poles take 0.6 to 0.8 ns of that.
     - high
     - The tool takes ``dac.update_rate_msps``, with ``dac.settling_ns`` defaulting to the bench's
       window, sizes the clock buffer for its fan-out, and predicts the settling from the clock
       edge through the clock buffer, latch and driver, the switch edge, the cascode nodes and the
       output pole. In the CI run named in "Budgets and rates of dac10" the prediction lies 12.2,
       8.4 and 14.4 % above the dynamic bench at tt, ss_hot and ff_cold.
     - ``dacsizer compare``, which fails past 25 % at any corner; ``tests/test_timing.py``
     - closed
   * - V3
     - A 0.5 LSB band fixed at its tt value passes 0.6 LSB at ff_cold, because the loads move with
       the corner.
     - medium
     - The dynamic bench takes the band from each run's held levels, (V(1023) - V(0)) / 2046.
     - ``tests/test_dynamic_bench.py``, with a waveform at the ff_cold load
     - closed
   * - V5
     - D is not latched on the rising edge. The latch is transparent while CLK is high.
     - medium
     - The port table says that D must hold until a quarter period after CLK falls, may change
       from then until CLK rises and is stable while CLK is high, and that every switch changes at
       the rising edge. The dynamic and sine benches change D in the middle of the low phase,
       inside that window.
     - ``tests/test_dynamic_bench.py`` on the stimulus that both benches take from
       ``blocks/dac10/benches/common.py``
     - closed
   * - K1
     - A clock buffer sized for its fan-out closes the latches with fast edges. Their kick moved every
       latch's Q by 42 mV at ss_hot and the output by 2.4 LSB, 0.7 ns after CLK fell with the code
       held, so the dynamic bench read 10.97 ns at ss_hot from the kick and not from the step.
     - high
     - The two last clock stages close the latches with few fingers, the fewest that close them
       within an eighth of the period. For dac10 that is 2 of 13, and the kick is 0.14 LSB.
     - ``tests/test_timing.py``; the dynamic bench in ``signoff run``; the transients of section
       "Clock buffer and settling" of "Design of dac10"
     - closed
   * - K2
     - At a full-scale step all the switches' common nodes jump together at the crossing and kick the
       cascode gate through the cascodes' overlap, 28 mV at ss_hot. The output then overshot by
       2.5 LSB and left the band 3.02 ns after the edge, against 2.27 ns predicted.
     - medium
     - A MOS capacitor of five times the cascodes' gate capacitance holds the cascode gate. With
       0.5 pF added by hand to the same transient the kick was 4.7 mV and the step settled in
       2.17 ns, and with the tool's capacitor the dynamic bench reads 2.08 ns at ss_hot.
     - the dynamic bench in ``signoff run``; ``dacsizer compare``, which sets each corner's settling
       against the tool's within 25 %
     - closed
   * - D1
     - The sine bench found each segment's step switching on 0.04 of a period slower than
       switching off. The latch's input gate passes a high on CLKB and a low on CLKI, whose
       minimum inverters drove all 36 latches 1.2 ns apart at tt, so a segment switched off
       0.9 ns sooner than on. The period averages then missed half that difference of the
       magnitude of every code step, which made a second harmonic at 52.5 dBc against the stretch
       row's 60 dBc.
     - low
     - The tool sizes the clock buffer for its fan-out, and CLKI comes one large stage after
       CLKB, about 0.1 ns. A unary step now loses the same share of its period both ways within
       0.0014, and the record gives 73.9 dBc.
     - the sine bench; ``budget/switch_timing.py``; the hand calculation of the second harmonic
       in ``tests/test_spectrum.py``
     - closed for the schematic; the row stays in ``signoff/pending`` until the top cell is drawn
   * - Y1
     - The DNL law drew the binary segments' errors 20,000 times with seed 1. The draws put the
       chance that one sample fails DNL about 12 % low, so the sigma targets came out 0.3 to 0.8 %
       loose. At dac10's old target of 1.248 % the chance that all 40 samples pass DNL was 0.943,
       not 0.95.
     - medium
     - The law carries the density of the binary errors' running sum along a grid from segment to
       segment and takes the carries' joint chance exactly for each value of the sum. A second grid
       of half the spacing takes out the grid's error. Over every split of 4 to 14 bits at failure
       chances from 1e-4 to 0.05 it lies within 0.22 % of a grid 13 times finer. dac10's target came
       out 0.8 % tighter, 1.238 % at the carry share of that time.
     - ``tests/test_mismatch.py``, against 2e6 transfers drawn whole at 5 + 5 (2586 failures
       against 2563 by the law, within 2 % and three standard deviations) and against 4e6 draws of
       the old sampled law at 6 + 4 and 0 + 8, within 2 %
     - closed
   * - P1
     - The search sized the unit, the stack and the reference of every split, but the cascode bias
       and the binary cascodes only of the split it took. A split listed as sized could then fail
       to build when pinned or taken. With the sizing of commit 07edc07, 13 of the 61 splits that
       the specs in ``tests/cases`` listed as sized failed in their periphery, among them the
       least-area splits of ``spec_8bit_1ma.toml`` and ``spec_carry_share_past.toml``, which both
       passed their carry share.
     - high
     - Every split is sized whole, its cascode bias, its MOS capacitor and its binary cascodes
       with their carry estimate included, and a refusal there refuses the split in the table. The
       split taken is the least-area one that builds.
     - ``tests/test_sizing.py``: every split that sizes has its periphery, dac10 pinned at 6 binary
       bits builds, and the search leaves a split whose carry is past its share;
       ``tests/test_timing.py``: a settling limit 1 ps below dac10's prediction sizes, where it
       was refused
     - closed
   * - F1
     - A reference of IREF over the unit current, rounded to whole units, sets the full scale off
       before any corner by up to half a unit in its count: 2.3 % high for dac10, 2.5 % low for an
       11-bit 3 mA spec and 2.7 % low for a 9-bit 1.5 mA spec, both with an IREF of 20 uA. That
       took most of the 3 % share of the ratio and the corners and refused splits, and the table
       did not say which share refused them or by how much.
     - medium
     - The reference is also tried as fingers at the unit's length, widened to take IREF at the
       unit's current density and centred on the 5 nm width grid, inside the unit's model bin. A
       refusal names the share, the worst error, how far it passes and how far whole units alone
       would set the full scale. dac10's worst full-scale error falls from 2.0 % to 0.80 %, the
       11-bit spec sizes 16 % smaller, and the 9-bit spec sizes where every split was refused.
     - ``tests/test_sizing.py``: the widened fingers by hand, the 11-bit spec at 5 binary bits, and
       each share of the reference just past and just inside; ``tests/test_ngspice.py``: the full
       scale of the widened reference within 0.5 % of ngspice at every corner
     - closed
   * - C2
     - The tool's carry error had the wrong sign at every corner: 0.017, -0.025 and 0.026 LSB at tt,
       ss_hot and ff_cold, where ngspice gave -0.009, 0.055 and -0.021 LSB for the same binary
       cascodes. The tool set each binary cascode's VGS against the unary cascode's taken below the
       binary segment's own switch source, and counted a larger VGS as more current. The 0.07 LSB
       carry share was set to cover ngspice's figure and made the unit 0.84/7.45 where 0.03 LSB
       gives 0.84/6.75.
     - high
     - Each binary segment's unit drain is found under the bias's cascode gate, with its cascode at
       its own current and below its own switch source, by a Newton step off the unary drain, and
       a higher drain counts as more current. The widths tried reach the unary cascode's. The error
       is given at both ends of the switch gate's high level, VDD less the driver's drop and VDD,
       and the check takes the worst. The estimate now lies within 0.007 LSB of ngspice at every
       corner and both levels, and dac10's share is 0.03 LSB.
     - ``tests/test_ngspice.py``: the tool's carry error against an operating point at three
       corners and two gate levels within 0.02 LSB and of the same sign; ``tests/test_bias.py``:
       the sign by hand; ``tests/test_sizing.py``: the check at its edge
     - closed
   * - M1
     - ``make`` on a fresh clone with the system Python sized and wrote the netlists, then stopped in
       the layout with ``No module named 'laygo2'``. Only ``.ci/run`` installed the packages.
     - medium
     - ``make`` builds ``.venv`` from ``requirements.txt`` when it is missing or older, and runs the
       tool in it. ``.ci/run`` calls ``make test`` alone.
     - ``make`` on a clean clone with an empty HOME and no ``.venv``; ``.ci/run`` on a clean clone
     - closed
   * - N1
     - Sizing dac10 took up to 10.9 s against a budget of 10 s, and the 12-bit 8 mA spec 12.1 s
       under load, so a time was no stable target.
     - medium
     - ``make sizing-rates`` prints the operating points each spec's sizing solves and the table
       crossings they take. The device remembers what it solved, starts each solve from the last
       of its kind, and the diodes take Newton steps. dac10 went from 15,147 solves and 35,006
       crossings to 7,423 and 16,093. The 12-bit 8 mA spec went from 15,608 and 44,384 to 9,743
       and 24,354, short of half, because its stack search solves about 1,100 stacks that all fail
       at the 64- and 128-unit splits.
     - ``tests/test_sizing.py`` holds dac10 under 8,200 solves and 17,700 crossings;
       ``make sizing-rates``
     - closed for dac10; open for the 12-bit 8 mA spec, the row
       ``dacsizer:sizing_count:spec_12bit_8ma`` of ``signoff/pending``
   * - E3
     - A 10-bit 20 mA spec at IREF 20 uA was refused naming ``segmentation.binary_bits``, a key the
       spec does not hold.
     - low
     - The headroom refusal names ``segmentation.binary_bits`` only where the spec pins that split.
     - ``tests/test_segmentation.py`` with ``tests/cases/spec_10bit_20ma.toml``
     - closed
   * - E4
     - A 7-bit 200 MS/s spec with ``dac.settling_ns = 1.5`` was refused leading with
       ``dac.update_rate_msps`` and the clock buffer's miss. The clock buffer refused three splits
       before their stacks were tried, which tied three to three with the settling limit.
     - low
     - A split whose clock buffer can't close its latches in time is also tried behind the buffer
       that opens quickest, where the spec sets its own settling limit, and counts under both keys.
       The refusal now leads with ``dac.settling_ns`` and the part that missed. A settling limit
       left at its default is named as ``dac.update_rate_msps``.
     - ``tests/test_segmentation.py`` with ``tests/cases/spec_7bit_200msps_settling.toml``;
       ``tests/test_sizing.py``
     - closed
   * - E5
     - A settling refusal gave the least settling of the first corner that missed, 2.293 ns at tt
       for dac10's all-unary split under a limit of 2.2496 ns, where ss_hot needs at least 2.522 ns.
     - low
     - The quick bound of each pair is taken at every corner and the slowest is kept.
     - ``tests/test_sizing.py``, with the slowest corner first and last
     - closed
   * - E6
     - A yield target of 0.999999 crashed the sizing with a division by zero in the DNL law's
       search at the all-unary split.
     - medium
     - The search bisects where two secant points give the same excess.
     - ``tests/test_mismatch.py``
     - closed
