Design of dac10
===============

dac10 is the 10-bit transmit-baseband DAC of the test radio. It is an NMOS current-sink array
with a cascode and a differential switch pair per segment, steering 2 mA full scale into two
50 ohm poly loads on the chip. The unary MSBs drive their segments through a row and column
thermometer decoder, the binary LSBs through a path of matched delay, and a clocked latch per
segment aligns all switch edges. The full-scale current is a fixed ratio of the 20 uA reference.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - D[9:0]
     - input
     - offset-binary data, 3.3 V CMOS. It must hold until a quarter period after CLK falls, may
       change from then until CLK rises, and is stable while CLK is high. The latches pass it on
       the rising edge, so every switch changes then. Data that changes early in the low phase
       passes the latches before they close and moves the output half a period early
   * - CLK
     - input
     - 50 MHz update clock
   * - IREF
     - input
     - 20 uA reference current sunk by the block
   * - OUTP, OUTN
     - output
     - differential output across the on-chip loads
   * - VLOAD
     - supply
     - return of the two 50 ohm loads, tied to VDD at the pad ring
   * - VDD
     - supply
     - 3.3 V for bias, decoder, latches and drivers
   * - VSS
     - ground
     - one ground and one substrate tie

Cells
-----

The sizes of every cell come from ``build/dac10/sizing.json``, which ``dacsizer size`` writes
from ``specs/dac10.toml``. ``sizing.md`` beside it gives the unit sigma, the predicted INL and the
headroom at each corner.

.. list-table::
   :header-rows: 1

   * - cell
     - content
     - state
   * - ``dac10_unit``
     - one unit current source
     - drawn, passes DRC, LVS and extraction in ``signoff run``
   * - ``dac10_cascode_switch``
     - the cascode of one segment and its differential switch pair
     - drawn, passes DRC, LVS and extraction in ``signoff run``
   * - ``dac10_unit_array``
     - the units of one unary segment inside a ring of dummies and a p+ guard ring
     - drawn, passes DRC, LVS and extraction in ``signoff run``
   * - ``dac10_decoder``, ``dac10_latch``, ``dac10_driver``, ``dac10_clock``, ``dac10_bias``,
       ``dac10_load`` and the gates ``dac10_inverter``, ``dac10_nand2``, ``dac10_nor2``,
       ``dac10_aoi21``
     - the periphery
     - schematic only, not drawn
   * - ``dac10``
     - the whole block
     - schematic only, ``build/dac10/dac10.spice``, which the static bench simulates

The run ends in SIGNOFF OPEN, because the top cell has no layout yet, so every row is judged on
the schematic only and none of these cells is signed off.

Error budget
------------

The specification gives 1 LSB of INL and 0.5 LSB of DNL. ``specs/dac10.toml`` takes systematic
shares off each limit and leaves the rest to mismatch.

.. list-table::
   :header-rows: 1

   * - share
     - INL (LSB)
     - DNL (LSB)
     - held by
   * - output impedance
     - 0.01
     - 0.01
     - the cascode, which the tool sizes for it
   * - array gradients
     - 0.04
     - 0.02
     - the switching order and the gradient study of the layout
   * - binary cascodes at the carries
     - \-
     - 0.03
     - each binary segment's own cascode, checked in ngspice at each corner
   * - mismatch
     - 0.95
     - 0.44
     - the unit's area

The tool refuses shares that leave nothing for mismatch. The unit is sized so that each of the
INL and DNL rows passes all 40 sign-off samples with probability 0.95. At dac10's 5 + 5 split
the DNL sets the unit, which sits right at the DNL target at ff_cold. There all 40 samples pass
the DNL row with probability 0.952 and the INL row with 0.994, by the tool's yield laws at the
unit sigma of 1.359 % that ``dacsizer size specs/dac10.toml`` gives. A systematic 0.05 LSB
beyond the shares would take these to about 0.74 and 0.985, so the DNL has no room for
systematic error beyond its shares. The array's gradient study must therefore show that the
gradients stay within their shares.

The carry share covers the current error that the binary segments' own cascodes leave at every
carry (section "Binary cascodes"). It is taken from mismatch. The tool's estimate of that error
lies within 0.007 LSB of ngspice's at every corner and is 0.0125 LSB at most for dac10, so we set
the share to 0.03 LSB, which holds the estimate with more than twice that miss. The unit is then
0.84/6.75, against 0.84/7.45 at the 0.07 LSB that the share had while the estimate was wrong, and
0.84/6.35 with no share at all.

The DNL is decided at the carries from the binary LSBs into the next unary segment, where the step
holds one unary segment's error and, with the opposite sign, all the binary segments' errors. All
carries share the binary errors, and the steps inside the binary part share them too. The running
sum of the binary errors is a chain from segment to segment, so the tool carries its density
along a grid, keeps at each segment only what passes that segment's step, and takes the carries'
joint chance exactly for each value of the whole sum. With a second grid of half the spacing
this is within 0.2 % of the failure chance, where the 20,000 seeded draws that it replaced were
12 % off at dac10's split (row Y1 of the design review). At a 6 + 4 split of dac10 the DNL allows
a unit sigma of 1.87 %, and the INL's 1.55 % governs. At the 5 + 5 split that the tool chooses the
DNL allows 1.36 % and governs. At an 8-bit 1 mA spec split 4 + 4 the DNL governs too, and an
estimate with independent steps and carries would put the chance that all 40 samples pass at
0.950 where the shared binary errors make it 0.953.

Segmentation
------------

``dacsizer size`` sizes every split of the bits into unary MSBs and binary LSBs, from all unary
to all binary, and takes the split of least total area. Each split is sized to the smaller of its
INL and DNL sigma targets at every corner, and the unit candidates found for one target are kept
for the next split that has it. Every split is sized whole, with its reference, its cascode bias
and its binary cascodes, so that the split taken always builds. A split of which any part can't
be sized is listed as refused with its reason and is never chosen. The reason names the key whose
limit or share refused it, with the figure that missed. ``segmentation.binary_bits`` in a
specification pins the split instead, and the table still lists every split with the pinned one
marked.
``specs/dac10.toml`` pins nothing.

The area of a split is the drawn area of its 1023 unit sources, a cascode and switch pair per
segment, the reference's fingers and the digital periphery. The analog figures come from a
footprint of (W + 1.529 um) x (L + 1.48 um) for each device. Its two constants are solved from
the two drawn cells as ``signoff run signoff/dac10.toml`` measured them at the 6 + 4 sizing,
17.6013 um2 for ``dac10_unit`` (one 0.84/5.95 device) and 15.37725 um2 for
``dac10_cascode_switch`` (a 1.5/0.5 cascode and two 0.84/0.5 switches). The digital figures are
estimates from device counts, because no logic cell is drawn yet. Each device of the periphery
counts 8 um2, a 5 V CMOS inverter pair on a slice of about 1.6 um x 5.3 um with its routing, and
the counts come from the gates of the decoder, the binary delay path, the latches, the
drivers and the clock.

The table comes from ``python3 -m dacsizer size specs/dac10.toml``. Areas are in um2, and every
split that sizes has ff_cold as its governing corner. Splits of 7 and 8 binary bits are refused
because no unit, cascode and switch of the largest segment (128 or 256 units, 0.25 or 0.5 mA)
stay saturated with their mismatch and the impedance the INL needs at every corner. At 9 and 10
binary bits the DNL target of about 0.43 % is out of reach of any unit in the table.

.. list-table::
   :header-rows: 1

   * - binary bits
     - segments
     - unit W/L (um)
     - sigma target (%)
     - target set by
     - cascode, switch W/L (um)
     - units
     - stacks
     - reference
     - digital, estimate
     - total
   * - 0
     - 1023
     - 0.84/6
     - 1.549
     - INL
     - 0.84/0.5, 0.84/0.5
     - 18128
     - 14396
     - 179
     - 176160
     - 208862
   * - 1
     - 512
     - 0.84/6
     - 1.549
     - INL
     - 0.84/0.5, 0.84/0.5
     - 18128
     - 7205
     - 179
     - 90176
     - 115688
   * - 2
     - 257
     - 0.84/5.95
     - 1.549
     - INL
     - 0.84/0.5, 0.84/0.5
     - 18006
     - 3616
     - 178
     - 46272
     - 68072
   * - 3
     - 130
     - 0.84/5.95
     - 1.549
     - INL
     - 0.84/0.5, 0.84/0.5
     - 18006
     - 1829
     - 178
     - 24336
     - 44349
   * - 4
     - 67
     - 0.84/5.95
     - 1.549
     - INL
     - 1.5/0.5, 0.84/0.5
     - 18006
     - 1030
     - 184
     - 12192
     - 31412
   * - 5 (chosen)
     - 36
     - 0.84/6.75
     - 1.362
     - DNL
     - 4/0.5, 1.5/0.5
     - 19945
     - 826
     - 196
     - 6880
     - 27847
   * - 6
     - 21
     - 0.84/9.2
     - 1.000
     - DNL
     - 5/0.5, 5/0.5
     - 25883
     - 814
     - 255
     - 3984
     - 30936
   * - 7
     - 14
     - refused
     - 0.740
     - DNL
     - refused
     - \-
     - \-
     - \-
     - \-
     - \-
   * - 8
     - 11
     - refused
     - 0.554
     - DNL
     - refused
     - \-
     - \-
     - \-
     - \-
     - \-
   * - 9
     - 10
     - refused
     - 0.427
     - DNL
     - refused
     - \-
     - \-
     - \-
     - \-
     - \-
   * - 10
     - 10
     - refused
     - 0.427
     - DNL
     - refused
     - \-
     - \-
     - \-
     - \-
     - \-

dac10 takes 5 + 5 at 27847 um2. Fewer binary bits add unary segments, each with its own stack,
latch, driver and decode gate, and more binary bits tighten the carries' DNL target, so the unit
grows. The choice leans on the digital estimate. With the same analog figures 5 + 5 stays the
least while a logic device costs between 2.6 um2 and 16.5 um2. Below that 6 + 4 wins and above it
4 + 6 does, and ``tests/test_segmentation.py`` moves the figure to 0.5 and 30 um2 to see the
winner change both ways.

The footprint was checked against cells it was not fitted to. ``make layout`` drew the 5 + 5 cells
from this sizing, and ``signoff run signoff/dac10.toml`` passed them through DRC, LVS and extraction
in the CI run of commit 27c561e. It measured 19.509 um2 for the 0.84/6.75 unit, where the footprint
gives 19.497 um2, and 28.002 um2 for the 4/0.5 cascode with two 1.5/0.5 switches, where it gives
22.942 um2. The drawn cascode and switch cell grows in height with the cascode's width, which the
footprint does not model. It was 5.050 x 4.545 um with a 3/0.5 cascode and is 5.050 x 5.545 um with
the 4/0.5 one, so the drawn cell is 22 % larger than the footprint gives, 182 um2 across the 36
segments. 5 + 5 beats 4 + 6 by 3089 um2, more than the 1640 um2 of both splits' stacks together,
and 6 + 4 by 3565 um2, more than the 1856 um2 of both splits' stacks, so even an error of the whole
stack footprint could not change the choice.

Stack and headroom
------------------

Each segment stacks its units, a cascode and the on switch between ground and the output. The tool
solves the three at every corner with the output at its lowest, VDD less 100 mV, and the switch gate
at its lowest high level. VDD is each corner's supply in the process table, 3.0 V at ss_hot and 3.6
V at ff_cold, so the specification holds no supply of its own. Each device is solved at its own
drain and body voltage. The switch source follows from the switch's VGS with its own body effect,
and the unit drain is set where the unit and the cascode have equal margins.

Each device must keep its vdsat plus 0.1 V plus a 3-sigma threshold shift of the devices that
squeeze it. The unit's drain falls with the cascode's threshold. The cascode's room falls with
the switch's threshold and with its own. The switch's room falls as its threshold falls. Each
sigma comes from the device's own area and the kit's coefficient.

The switch gate's high level is an input of the specification, ``driver.high_drop_v``, given as a
drop below VDD. dac10 allows 0.1 V, so the switch driver must hold its high output within 0.1 V of
VDD at every corner, 2.9 V at ss_hot. The driver is not designed yet.

The unit and the stack are searched together. The least-area unit that meets the sigma target is
tried first, and a wider one follows only when no cascode and switch pair keeps every margin and
the impedance the INL share needs. A 10-bit 10 mA spec needs this. Its narrowest unit, 0.84 um
wide, leaves no stack that holds, and the tool takes a unit 1.68 um wide.

At dac10's 5 + 5 split, with 32 units in the largest segment, the tool picks a cascode of 4/0.5
and switches of 1.5/0.5. ss_hot is the binding corner, where the unit and cascode margins are
8.3 mV above the rule. ``sizing.md`` gives the voltages at every corner.

A stack must also settle in time. The tool predicts the settling of each candidate pair at every
corner (section "Clock buffer and settling") and drops a pair whose prediction passes
``dac.settling_ns``, so a slow cascode node can't be chosen. At 50 MS/s dac10's least-area pair
settles in 2.3 ns against 19.5 ns, so the settling does not decide its stack.

Only the cascode nodes' part of the prediction depends on the cascode. Before a pair is solved,
the tool bounds that part from below with the most transconductance any device can have at the
segment's current, ID / (kT/q), and drops the pair, or a switch with every cascode, when even the
bound misses the limit. A pair that misses the limit by more than 0.2 % with one unit is not solved
again with a wider unit, because a wider unit only adds drain capacitance at the cascode's source.
At dac10's 7 + 3 split each of 48 sampled pairs settled at least 0.4 % more slowly with each wider
unit, and ``tests/test_timing.py`` checks that two splits of a tightly limited dac10 size and refuse
alike with every pair solved.

Bias and full scale
-------------------

The full-scale current is a fixed ratio of IREF. IREF divided by the unit current is 10.23, so a
reference of 10 whole units would carry 2 uA each and an ideal mirror would give 2.046 mA, 2.3 %
high before any corner. The reference is therefore 10 fingers at the unit's length, widened so
that each takes IREF / 10 at the unit's current density, 0.84 x 10.23 / 10 = 0.859 um, and then
moved on the 5 nm width grid to centre the corners, which gives 0.855 um. The fingers stay in the
unit's model bin, ``nhv_model.44``. The tool tries whole units and widened fingers, each as a
diode-connected reference and cascoded by a copy of the segment cascode, solves each at every
corner, and takes the one whose worst full-scale error is least among those whose mismatch stays
inside its share.

The full_scale row allows 10 %. ``specs/dac10.toml`` splits it as below.

.. list-table::
   :header-rows: 1

   * - share
     - of full scale
     - dac10 today
   * - IREF, from the radio's bias generator
     - 5 %
     - outside this block
   * - reference mismatch, 3 sigma
     - 2 %
     - 1.28 % at ff_cold
   * - mirror ratio and corners
     - 3 %
     - 0.77 % at ff_cold

The row itself assumes IREF is exactly 20 uA, as the benches supply it from an ideal source. The
IREF share is kept for the bias generator's own error, which this block can't see. The tool
refuses a split whose reference misses either of its own shares, and its reason gives the worst
error, the share it passed and by how much, and how far whole units alone would set the full scale.
The reference's mismatch can't be lowered by much larger devices, because they sit in another
model bin than the array's units and move the ratio by more than they save. For dac10 the
diode-connected reference of widened fingers gives 2.008, 1.985 and 2.015 mA at tt, ss_hot and
ff_cold, 0.77 % off at its worst, where whole units gave 2.0 %. The cascoded one would take a copy
of the segment's 4/0.5 cascode, which can't carry IREF at every corner, so the tool takes the
diode. These figures come from ``dacsizer size specs/dac10.toml``, and ``tests/test_ngspice.py``
matches each corner's full scale within 0.5 % in ngspice, with the widened fingers.

Whole units also decided splits without saying so. An 11-bit 3 mA spec with the same IREF
(``tests/cases/spec_11bit_3ma.toml``) has 13.65 unit currents in IREF, and 14 whole units set its
full scale 2.5 % low before any corner. With the sizing of commit 07edc07 that refused its splits
of 2, 3, 5, 6 and 7 binary bits by the 3 % share, and the least-area split that sized was 4 binary
bits at 81151 um2. With 13 widened fingers it takes 5 binary bits at 68334 um2, 16 % smaller. A
9-bit 1.5 mA spec (``tests/cases/spec_9bit_1500ua.toml``) was refused at every split, at 4 to 6
binary bits by the ratio share, and now sizes at 5 binary bits at 15181 um2 with 6 widened fingers.
Both specs are in the sizing time table of "Budgets and rates of dac10". The bias
cell that holds the reference and the cascode gate voltage is not drawn yet.

Whole schematic
---------------

``dacsizer netlist`` writes ``build/dac10/dac10.spice`` from ``sizing.json``. It holds only the
kit's ``nfet_g5v0d10v5``, ``pfet_g5v0d10v5`` and ``res_generic_po``, with no ideal element. Every
unit source is its own instance of ``dac10_unit``, 1023 in all, and each segment has one
``dac10_cascode_switch``, one latch and one driver. One clock buffer, ``dac10_clock``, drives
every latch. The netlist follows whatever split the sizing chose, and ``tests/test_block.py``
writes it for eight splits.

Decoder
-------

The unary bits split into row bits, the upper half rounded up, and column bits. For dac10 these
are D9 to D7 and D6 to D5. Each group is decoded into thermometer lines by a tree of two-input
gates. Line j of a k-bit group is high when the group's value is at least j. Adding the group's
top bit to a tree of k - 1 bits gives line 2^(k-1) as that bit itself, the lines below it as the
bit OR the line of the smaller tree, and the lines above as the bit AND a line of the smaller
tree. Each gate is a NAND2 or NOR2 and an inverter.

With C column bits, unary segment s = 2^C r + c is on when the unary code exceeds s, that is when
the row is above r, or at r with the column above c. Its local decode is one AOI21 of row line r,
column line c + 1 and row line r + 1, with row line 0 tied high and the last lines tied low. The
AOI21's output is high when the segment is off. Each binary bit passes through as many inverter
pairs as the deeper decoder has levels, and then an AOI21 wired as an inverter, so every segment's
data reaches its latch through the same kind of gate.

``tests/test_block.py`` evaluates the written decoder gate by gate for every code of eight splits
and checks that the segments it turns on carry exactly the code's units. A swap of two column
lines fails that test. Row S1 of the design review of dac10 asks for the same mapping to be
exercised in every sign-off run. The static bench applies its codes at D, through the decoder,
but only the 38 codes that its superposition needs for dac10, not all 1024.

Latch and driver
----------------

Each segment has a transmission-gate latch that is transparent while CLK is high. D must be
stable while CLK is high, must hold until a quarter period after CLK falls, and may change from
then until CLK rises. The latches close only when CLKI has fallen, which the soft closing edge of
section "Clock buffer and settling" makes late, and a new D that reaches them sooner passes them.
The latch outputs change right after the rising edge, which aligns all switch edges. In DC a
bench holds CLK high and sees the decoder straight through. The clock buffer makes the latch
clocks CLKB and CLKI for every latch.

The driver's two inverters pull up with a 4/0.5 PMOS and down with a 0.42/2 NMOS, so each output
rises faster than it falls and the two switch gates cross high. The latch's QB leads its Q by one
inverter, so QB passes an always-on transmission gate in the driver first. A switch gate goes to
VDD, which meets the high level that the sizing takes, 0.1 V below VDD.

``tests/test_ngspice.py`` switches one latch and driver both ways with 5 fF on each output and
reads where the two gates cross. Each crossing must lie above the switch source plus the VGS at
which a switch carries 1 % of the segment current, so the cascode always has a switch on.

.. list-table::
   :header-rows: 1

   * - corner
     - crossing, switching on (V)
     - crossing, switching off (V)
     - least crossing allowed (V)
   * - tt
     - 3.274
     - 3.186
     - 2.669
   * - ss_hot
     - 2.977
     - 2.937
     - 2.194
   * - ff_cold
     - 3.569
     - 3.394
     - 3.086

These come from ``pytest tests/test_ngspice.py -k driver_outputs -s`` on the schematic. The
extracted cells and their delays are not characterised yet.

Clock buffer and settling
-------------------------

The clock buffer drives one NMOS and one PMOS gate of every latch on each phase. The tool sizes
it as a chain of inverters in equal steps and takes, among 1, 3, 5 and 7 stages, the one whose
CLKI arrives soonest at the slowest corner. For dac10 that is 1, 4 and 13 logic fingers to CLKB,
and one more stage from CLKB to CLKI. The two last stages pull hard the way that opens the latches,
CLKB down and CLKI up, and softly the way that closes them. The tool takes the fewest closing
fingers whose CLKI has fallen within an eighth of the period after CLK falls, because D changes a
quarter period after it and a slow edge still conducts past its half-way point. For dac10 that is
2 fingers.

The first sizing gave the closing edges all 13 fingers. Their speed kicked every latch's Q by
42 mV at ss_hot, the drivers passed 5 mV of it to the switch gates, and the output moved by
2.4 LSB 0.7 ns after CLK fell, with the code held. The dynamic bench then read 10.97 ns at ss_hot,
set by that kick and not by the step. Transients of the schematic at ss_hot with code 1023 held
put the kick at 0.09, 0.14 and 0.32 LSB with 1, 2 and 3 closing fingers, and CLKI fell through
half VDD 3.17, 1.76 and 1.33 ns after CLK.

The tool predicts the settling at every corner from the rising edge of CLK. Each gate's delay is
the process table's reference inverter delay, its intrinsic part scaled by the gate's width over
its drive and its load part by the load over its drive. Drives come from the table's currents at
the supply, and loads from the switching charge of one inverter input, which the table measures as
delay per fan-out. The switch gate is taken at its mean capacitance, since its source follows it.
The latch and driver path is followed for a segment turning on, opened by CLKI, and one turning
off, opened by CLKB, and the slower sets the figure. The switch pair crosses midway between its
rising and its falling gate, and the current moves while the gates pass the switch's steering
range. The cascode's source node and the switch pair's common node then settle from the largest
segment's current, and the output pole, the load with the bench's 1 pF and the switch drains,
from full scale. The parts add, which overstates the settling of poles that overlap. Drain
junctions are those of our drawn diffusion, which the schematic does not have.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - CLKB falls, after CLK rises
     - 0.294
     - 0.404
     - 0.234
   * - CLKI rises, after CLK rises
     - 0.391
     - 0.534
     - 0.309
   * - CLKI falls, after CLK falls
     - 1.485
     - 2.007
     - 1.168
   * - clock buffer
     - 0.391
     - 0.534
     - 0.309
   * - latch
     - 0.362
     - 0.506
     - 0.276
   * - switch driver
     - 0.206
     - 0.356
     - 0.130
   * - switch edge
     - 0.029
     - 0.059
     - 0.017
   * - cascode nodes
     - 0.192
     - 0.303
     - 0.132
   * - output pole
     - 0.388
     - 0.493
     - 0.318
   * - predicted settling
     - 1.569
     - 2.251
     - 1.182

All figures are in ns and come from ``dacsizer size specs/dac10.toml``. The tool refuses a
specification whose least-area stack can't settle within ``dac.settling_ns``, naming the part
that takes the most, and a split whose clock buffer can't close the latches in time, naming
``dac.update_rate_msps``. ``tests/test_timing.py`` checks the scaled stage delay against a
transient of three inverters driving twelve at ss_hot, within 20 %, and sizes a 9-bit 100 MS/s
specification and dac10 at 200 MS/s, where the 36 latches of 5 + 5 can't be closed within
0.625 ns and the tool takes 4 + 6 with 21 latches.

Cascode bias
------------

A copy of one segment, 32 units on the reference's gate, sinks the segment current from a PMOS
mirror. The mirror feeds a copy of the segment cascode, diode-connected, on a lower diode of wide
short fingers. The upper diode sets the cascode gate one cascode VGS above the lower diode, as in
the array, so the lower diode's voltage stands for the unit drain. The lower diode works in weak
inversion, where its VGS falls with temperature, and the unit drain that the stack needs is
lowest at ss_hot, where VDD is low and the temperature high. The tool fits the finger width at
the corner with the least margin and takes the fewest fingers whose margins hold at every corner.
For dac10 it takes 9 fingers of 4.89/0.5 and a mirror of 8 fingers of 5/4. The mirror is the
longest that stays 0.2 V above vdsat, so that it copies the current well across the drop from its
diode to the cascode gate. The table has no drain sweep of the PMOS to solve its current at the
real VSD, and with 0.1 V the mirror lost 11 mV of cascode gate at ss_hot in ngspice.

``tests/test_ngspice.py`` runs the bias cell from 20 uA of IREF with one segment at each corner
and compares the cascode gate and the unit drain with the tool's figures.

.. list-table::
   :header-rows: 1

   * - corner
     - cascode gate, tool (V)
     - cascode gate, ngspice (V)
     - unit drain, tool (V)
     - unit drain, ngspice (V)
   * - tt
     - 2.111
     - 2.113
     - 0.829
     - 0.836
   * - ss_hot
     - 2.091
     - 2.089
     - 0.750
     - 0.759
   * - ff_cold
     - 2.088
     - 2.093
     - 0.865
     - 0.870

These come from ``pytest tests/test_ngspice.py -k cascode_bias -s``, which allows 10 mV. The unit
drain sits 6 to 10 mV above the tool's figure, which gives the unit that much more room and takes it
from the cascode. At ss_hot the tool leaves the cascode 8.3 mV above its rule of 0.1 V beyond vdsat
and a 3-sigma threshold shift, so by ngspice's drain it sits about 1 mV inside that rule there. The
stack run with the kit's mismatch in "Budgets and rates of dac10", section "Headroom with mismatch",
found every cascode at least 0.124 V above its vdsat at ss_hot.

The cascode gate carries a MOS capacitor, 11 fingers of 5/5 or at least 496 fF, five times the
gate capacitance of the 36 cascodes it holds. At every full-scale step the switches' common
nodes jump together by about 0.12 V at the crossing and kick the cascode gate through the
cascodes' overlap. Without the capacitor a transient of a full-scale step at ss_hot showed the
cascode gate jumping 28 mV and recovering with about 0.45 ns, and the output left half an LSB
for the last time 3.02 ns after the edge. With 0.5 pF the kick was 4.7 mV and the output settled
at 2.17 ns, and 1 pF gave 2.17 ns too. These transients were run once on the schematic with the
capacitor added by hand.


Binary cascodes
---------------

A segment's units sit one cascode VGS below the cascode gate, and that VGS falls with the
segment's current. With the unary cascode in every binary segment, the unit drains of the small
segments sat up to 0.6 V higher at ss_hot, where the unit is close to the edge of saturation and
its gds/ID is 0.11 /V. Their units carried a few percent more current, and the carries' DNL reached
0.66 LSB in the first run of the static bench, with 22 of 120 samples past 0.5 LSB.

The tool now gives each binary segment its own cascode. All segments' cascodes share one gate,
which the bias sets, so a binary segment's unit drain is the drain at which its own cascode,
carrying the segment's current, drops from that gate to the unit drain, with its own switch
source above it. The tool finds that drain by one Newton step from the unary segments' unit drain,
whose residual is the drain plus the cascode's VGS at that drain as body voltage less the gate.
The segment's current error, in units, is its units times the unit's gds/ID times its drain less
the unary drain. It is positive where the binary units carry more current, as a carry sees it.

For each width from 0.42 um up to the unary cascode's own, the tool searches the length from the
one of equal current density. Every corner's error falls with the length, so the worst corner's
is least where the largest and the smallest balance, and a secant on the 10 nm grid finds it. The
search runs first on table points at the table's VDS, drawn out from a Newton step at the first
length, and the two best widths are searched again with the Newton step itself. The tool takes the
cascode whose segment current error is least at its worst corner, with the switch gates at VDD
less the driver's drop, which is where the stack sizing puts them. A single length can't match the
unary drain at every corner, because the temperature drift of VGS changes with the current density
and the length. Searching every width again with the Newton step, and not only the best two,
picked the same cascodes for all 87 binary segments of the sized splits of dac10 and of five other
specs in ``tests/cases``.

The switch sources follow the switch gate's high level, and the driver of the schematic pulls its
outputs to VDD, above the lowest high level that the sizing assumes. The tool therefore gives each
chosen cascode's error at both ends, VDD less 0.1 V and VDD, and checks the worse sum against the
carry share. Where a small segment's switch source at VDD passes the table's highest body voltage,
2.4 V, that end is left out and marked. For dac10 that happens at none of the chosen split's segments.

.. list-table::
   :header-rows: 1

   * - binary bit
     - units
     - cascode W/L (um)
     - unit drain less the unary one at tt, ss_hot, ff_cold (mV), switch gates at VDD - 0.1 V
     - current error at tt, ss_hot, ff_cold (units), switch gates at VDD - 0.1 V
     - current error at tt, ss_hot, ff_cold (units), switch gates at VDD
   * - 0
     - 1
     - 0.84/1.72
     - -46.8, 19.0, -92.4
     - -0.0015, 0.0020, -0.0021
     - -0.0016, 0.0011, -0.0022
   * - 1
     - 2
     - 0.84/0.96
     - -36.5, 16.3, -74.3
     - -0.0024, 0.0035, -0.0034
     - -0.0026, 0.0018, -0.0035
   * - 2
     - 4
     - 0.84/0.64
     - -26.3, 7.4, -45.5
     - -0.0034, 0.0032, -0.0042
     - -0.0036, 0.0008, -0.0042
   * - 3
     - 8
     - 1/0.5
     - -0.5, 3.0, 5.9
     - -0.0001, 0.0026, 0.0011
     - -0.0003, -0.0007, 0.0010
   * - 4
     - 16
     - 2/0.51
     - -8.0, -0.7, -7.1
     - -0.0042, -0.0011, -0.0026
     - -0.0044, -0.0062, -0.0027

The errors add at the carry of every unary segment. By this estimate they come to -0.012, 0.010
and -0.011 LSB at tt, ss_hot and ff_cold with the switch gates at VDD less 0.1 V, and -0.013,
-0.003 and -0.011 LSB with them at VDD. These figures come from ``dacsizer size specs/dac10.toml``,
which refuses a sizing whose estimate passes the carry share, ``error.carry_dnl_lsb``, 0.03 LSB for
dac10.

``pytest tests/test_ngspice.py -k carry -s`` runs one unary segment and every binary segment on
the bias cell, each into its own output source, with the switch gates at either level, and sums
the binary segments' current errors as a carry sees them.

.. list-table::
   :header-rows: 1

   * - corner
     - switch gates
     - carry error, tool (LSB)
     - carry error, ngspice (LSB)
     - same with the unary cascode everywhere, ngspice (LSB)
   * - tt
     - VDD - 0.1 V
     - -0.0116
     - -0.0143
     - 0.102
   * - tt
     - VDD
     - -0.0125
     - -0.0153
     -
   * - ss_hot
     - VDD - 0.1 V
     - 0.0101
     - 0.0032
     - 0.330
   * - ss_hot
     - VDD
     - -0.0033
     - -0.0091
     -
   * - ff_cold
     - VDD - 0.1 V
     - -0.0112
     - -0.0135
     - 0.064
   * - ff_cold
     - VDD
     - -0.0115
     - -0.0139
     -

The tool's estimate lies within 0.007 LSB of ngspice's in all six, and of the same sign wherever
ngspice's passes 0.005 LSB. ``tests/test_ngspice.py`` checks each within 0.02 LSB, and checks that
the own cascodes cut ngspice's carry error to under a quarter of that with the unary cascode
everywhere, which they do 7.1, 103 and 4.7 times at tt, ss_hot and ff_cold. The remaining miss is
mostly the table's VGS of these small devices, a few mV off the kit's.

The old estimate compared each binary cascode's VGS with the unary cascode's taken below the
binary segment's own, higher, switch source, where it reads low, and counted a larger VGS as more
current, so its carry error had the wrong sign at every corner. Its cascodes left ngspice's carry
at -0.009, 0.055 and -0.021 LSB, and the 0.07 LSB carry share was set to cover that.

A cascode in every unit, at the unit's current, would set every unit's drain alike and so take the
carry error away, and the carry share would go to mismatch. The tool bounds that choice for the
split it takes and writes the bound to ``sizing.json``: the least unit for the target without the
carry share, 0.84/6.35, with the kit's smallest device, 0.42/0.5, as a cascode in each unit and
no segment cascodes, would give the units and the stacks at least 23,356 um2, against 20,771 um2
with segment cascodes and the 0.03 LSB share. A cascode per unit therefore loses by at least
2,585 um2 for dac10, and the tool takes segment cascodes. It sizes and draws only those, and where
the bound lies below the split's area it says so in ``sizing.md``.

The binary segments' cascode and switch pairs are schematic cells, ``dac10_cascode_switch_b0`` to
``dac10_cascode_switch_b4``, and are not drawn yet.

Loads
-----

Each output's load is one ``res_generic_po`` 10 um wide, whose length the tool takes from the
sheet resistance and width offset that ``make process`` fits from two widths of the kit's model at
each corner. For dac10 it is 10.32 um long, which gives 50.0 ohm at tt, 63.4 ohm at ss_hot and
41.2 ohm at ff_cold. The stack sizing takes the lowest output as VDD less the full scale into
50 ohm, so at ss_hot the real output sits 27 mV lower than it assumes, against a switch margin of
about 1 V.

Static figures on the schematic
-------------------------------

``signoff run signoff/dac10.toml`` runs the static bench on the whole schematic at the three
corners, with 40 seeded mismatch samples for the INL and DNL rows and none for the full scale.
The figures below come from the CI run of commit 27c561e that "Budgets and rates of dac10"
records in its section "Rates on this machine". The predicted rows are the tool's median
worst-of-40 from ``sizing.json``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - worst of 40 INL (LSB)
     - 0.545
     - 0.501
     - 0.647
     - 1
   * - predicted median worst of 40 INL (LSB)
     - 0.541
     - 0.405
     - 0.670
     -
   * - worst of 40 DNL (LSB)
     - 0.396
     - 0.313
     - 0.488
     - 0.5
   * - predicted median worst of 40 DNL (LSB)
     - 0.293
     - 0.220
     - 0.363
     -
   * - full scale (mA)
     - 2.009
     - 1.989
     - 2.015
     - 1.8 to 2.2
   * - full scale, tool (mA)
     - 2.008
     - 1.985
     - 2.015
     -

All three schematic items pass. Each row stays in ``signoff/pending`` until the top cell is
drawn. The worst DNL lies above the prediction at every corner, by about 0.1 LSB, and all three
worsts come from one sample, seed 5, at the carry into code 320. At ff_cold it reads 0.488 LSB,
12 mLSB inside the limit, where the next worst sample reads 0.369 LSB. The nominal run, without
mismatch, gives 0.014 LSB of DNL at ff_cold, the carry error of the binary cascodes, and the
median of the 40 samples lies 2.5 % above the tool's law. "Budgets and rates of dac10", section
"Prediction against Monte Carlo", works out how rare that sample is. The full scale lies within
0.2 % of the tool's at every corner, and within 0.8 % of 2 mA.

The planted fault halves the width of every unit source and leaves the reference alone. In the
same run it was not caught. It raises each sample's INL about 1.44 times, and the clean worst at
ff_cold, 0.647 LSB, lies below the catch threshold of 0.693 LSB, so the faulty block's worst was
0.883 LSB. The unit that the 0.03 LSB carry share gives is shorter than that of the 0.07 LSB share
before it and brought the clean worst from 0.589 LSB up to 0.647 LSB, still below the threshold,
as row R3 of the design review foresaw. The escape is a row of ``signoff/pending``, and the unit is
sized to its yield target, never for the fault.

Dynamic figures on the schematic
--------------------------------

The dynamic bench runs full-scale steps and a fixed random code sequence at 50 MS/s at each
corner, and the sine bench builds the 1.9 MHz record at tt, both without mismatch. "Budgets and
rates of dac10" gives their methods, tolerances and cross-checks. The figures come from the CI
run of commit 27c561e, as the static ones do.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - settling, slower step (ns)
     - 1.40
     - 2.08
     - 1.03
     - at most 20
   * - settling, tool (ns)
     - 1.57
     - 2.25
     - 1.18
     -
   * - supply current beyond full scale (mA)
     - 0.285
     - 0.270
     - 0.303
     - at most 3
   * - SFDR (dBc)
     - 73.9
     -
     -
     - at least 60, stretch

Settling and supply current pass with wide margins, and stay in ``signoff/pending`` until the top
cell is drawn. The tool's prediction lies 8 to 15 % above the bench at every corner, and
``dacsizer compare`` fails past 25 %. The supply current is a tenth of its limit. By hand, IREF's
20 uA and the cascode bias's two branches of one segment current, 62.6 uA each, draw 0.145 mA,
and the rest at tt, 0.140 mA, is the logic switching about 0.85 pF a cycle at 3.3 V and 50 MHz.

The SFDR meets the stretch row on the schematic. With the clock buffer sized for its fan-out, CLKB
and CLKI lie about 0.1 ns apart, and a unary segment's step loses the same share of its period
switching on and off within 0.0014, against 0.044 before. The largest spur is in bin 229, where the
rounding of the codes puts it. The ideal codes of the record alone give 73.1 dBc there. Before, with
the two smallest inverters driving all 36 latches, the phases lay 1.2 ns apart and the second
harmonic stood at 52.5 dBc.

``dacsizer compare`` sets the tool's predicted median worst of 40 against the Monte Carlo of the
same run at each corner. The ratios are 1.01, 1.24 and 0.97 for the INL and 1.35, 1.43 and 1.34
for the DNL, inside the factor of 1.5 that it allows. The DNL's come from the one sample of seed 5
named above.

Datasheet
---------

``doc/dac10_datasheet.md`` is generated from one sign-off run by ``make datasheet``, which runs
``python3 -m blocks.dac10.datasheet``. It gives every row of the locked limits with its worst
figure, the corner and sample of that figure and its margin to the nearer bound, read from
sign-off's ``spec/values.csv``. Each worst must equal the figure in ``report.json``, and each row
must have its line in ``spec/table.md``, whose status the datasheet repeats with any pending reason.
For the plots, each static run writes the INL and DNL of every code to ``linearity.csv`` in its
own folder, and the sine bench writes the level of every bin against the tone to
``spectrum.csv``. The datasheet plots the sample with the largest INL and the one with the largest
DNL at each corner. ``make test`` writes the same datasheet into ``build/datasheet`` from the run
that it has just made, so a report that the generator can't read fails CI.

The chain budget in "Chain budget of the transmit baseband" sets dac10's rows against the error
that the transmit chain allows it. Every row leaves margin there, the INL row least, by 7.2 dB.
