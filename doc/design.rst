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
     - offset-binary data, 3.3 V CMOS, changed while CLK is low and stable while it is high. The
       latches pass it on the rising edge, so every switch changes then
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
     - 0.07
     - each binary segment's own cascode, checked in ngspice at each corner
   * - mismatch
     - 0.95
     - 0.40
     - the unit's area

The tool refuses shares that leave nothing for mismatch. The unit is sized so that each of the
INL and DNL rows passes all 40 sign-off samples with probability 0.95. At dac10's 5 + 5 split
the DNL sets the unit, which sits right at the DNL target at ff_cold. There all 40 samples pass
the DNL row with probability 0.955 and the INL row with 0.999, by the tool's yield laws at the
unit sigma of 1.230 % that ``dacsizer size specs/dac10.toml`` gives. A systematic 0.05 LSB
beyond the shares would take these to about 0.72 and 0.998, so the DNL has no room for
systematic error beyond its shares. The array's gradient study must therefore show that the
gradients stay within their shares.

The carry share covers the current error that the binary segments' own cascodes leave at every
carry (section "Binary cascodes"). It was first left out, and the nominal carry error that
ngspice gives at ss_hot would then have come on top of a DNL budget already spent. It is taken
from mismatch, which makes the unit 17 % longer, 0.84/7.45 against 0.84/6.35.

The DNL is decided at the carries from the binary LSBs into the next unary segment, where the step
holds one unary segment's error and, with the opposite sign, all the binary segments' errors. All
carries share the binary errors, and the steps inside the binary part share them too. The running
sum of the binary errors is a chain from segment to segment, so the tool carries its density
along a grid, keeps at each segment only what passes that segment's step, and takes the carries'
joint chance exactly for each value of the whole sum. With a second grid of half the spacing
this is within 0.2 % of the failure chance, where the 20,000 seeded draws that it replaced were
12 % off at dac10's split (row Y1 of the design review). At a 6 + 4 split of dac10 the DNL allows
a unit sigma of 1.70 %, and the INL's 1.55 % governs. At the 5 + 5 split that the tool chooses the
DNL allows 1.24 % and governs. At an 8-bit 1 mA spec split 4 + 4 the DNL governs too, and an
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
binary bits the DNL target of about 0.39 % is out of reach of any unit in the table.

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
     - 0.84/7.45
     - 1.238
     - DNL
     - 3/0.5, 2/0.5
     - 21642
     - 826
     - 213
     - 6880
     - 29561
   * - 6
     - 21
     - 1.05/9.9
     - 0.909
     - DNL
     - 4/0.5, 4/0.5
     - 30024
     - 690
     - 294
     - 3984
     - 34992
   * - 7
     - 14
     - refused
     - 0.672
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
     - 0.503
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
     - 0.388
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
     - 0.388
     - DNL
     - refused
     - \-
     - \-
     - \-
     - \-
     - \-

dac10 takes 5 + 5 at 29561 um2. Fewer binary bits add unary segments, each with its own stack,
latch, driver and decode gate, and more binary bits tighten the carries' DNL target, so the unit
grows. The choice leans on the digital estimate. With the same analog figures 5 + 5 stays the
least while a logic device costs between 5.2 um2 and 23.0 um2. Below that 6 + 4 wins and above it
4 + 6 does, and ``tests/test_segmentation.py`` moves the figure to 0.5 and 30 um2 to see the
winner change both ways.

The footprint was checked against cells it was not fitted to. ``make layout`` drew the 5 + 5 cells
from this sizing, and ``signoff run signoff/dac10.toml`` passed them through DRC, LVS and extraction
in the CI run of commit c21d9bd and measured 21.179 um2 for the 0.84/7.45 unit, where the footprint
gives 21.155 um2, and 22.952 um2 for the 3/0.5 cascode with two 2/0.5 switches, where it gives
22.943 um2. 5 + 5 beats 4 + 6 by 5431 um2, more than the 1516 um2 of both splits' stacks together,
and 6 + 4 by 1851 um2, just under the 1856 um2 of both splits' stacks, so only an error of nearly
the whole stack footprint could change the choice.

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

At dac10's 5 + 5 split, with 32 units in the largest segment, the tool picks a cascode of 3/0.5
and switches of 2/0.5. ss_hot is the binding corner, where the unit and cascode margins are 20 mV
above the rule. ``sizing.md`` gives the voltages at every corner.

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
     - 1.16 % at ff_cold
   * - mirror ratio and corners
     - 3 %
     - 0.80 % at ff_cold

The row itself assumes IREF is exactly 20 uA, as the benches supply it from an ideal source. The
IREF share is kept for the bias generator's own error, which this block can't see. The tool
refuses a split whose reference misses either of its own shares, and its reason gives the worst
error, the share it passed and by how much, and how far whole units alone would set the full scale.
The reference's mismatch can't be lowered by much larger devices, because they sit in another
model bin than the array's units and move the ratio by more than they save. For dac10 the
diode-connected reference of widened fingers gives 2.010, 1.986 and 2.016 mA at tt, ss_hot and
ff_cold, 0.80 % off at its worst, where whole units gave 2.0 %. The cascoded one would take a copy
of the segment's 3/0.5 cascode, which can't carry IREF at every corner, so the tool takes the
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

Each segment has a transmission-gate latch that is transparent while CLK is high, so D must be
stable while CLK is high and may change while it is low. The latch outputs change right after the
rising edge, which aligns all switch edges. In DC a bench holds CLK high and sees the decoder
straight through. The clock buffer makes the latch clocks CLKB and CLKI for every latch.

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
     - 2.745
   * - ss_hot
     - 2.977
     - 2.937
     - 2.292
   * - ff_cold
     - 3.569
     - 3.394
     - 3.149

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
     - 0.213
     - 0.367
     - 0.134
   * - switch edge
     - 0.025
     - 0.050
     - 0.013
   * - cascode nodes
     - 0.201
     - 0.318
     - 0.135
   * - output pole
     - 0.390
     - 0.496
     - 0.320
   * - predicted settling
     - 1.583
     - 2.272
     - 1.188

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
For dac10 it takes 5 fingers of 4.92/0.5 and a mirror of 8 fingers of 5/2. The mirror is the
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
     - 2.215
     - 2.218
     - 0.866
     - 0.872
   * - ss_hot
     - 2.231
     - 2.225
     - 0.796
     - 0.802
   * - ff_cold
     - 2.168
     - 2.175
     - 0.895
     - 0.902

These come from ``pytest tests/test_ngspice.py -k cascode_bias -s``, which allows 10 mV. The unit
drain sits 6 to 7 mV above the tool's figure, well inside the 20 mV that the tool leaves the unit
and the cascode above their rule at ss_hot.

The cascode gate carries a MOS capacitor, 9 fingers of 5/5 or at least 406 fF, five times the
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

The tool now gives each binary segment its own cascode. It tries widths from 0.42 to 2 um, and at
each width searches the length from the one of equal current density. Every corner's error rises
with the length, so the worst corner's is least where the largest and the smallest balance, and a
secant on the 10 nm grid finds it. All widths are fitted at the table's VDS with the drain voltage's
shift of VGS taken from one point, and the two best are fitted again at their own drain voltages.
The tool takes the one whose segment current error is least at its worst corner. That error, in
units, is the segment's units times the unit's gds/ID times the difference of the cascode VGS from
the unary cascode's, each at its own current and drain voltage and with the unit drain as body
voltage. A single length can't match the VGS at every corner, because the temperature drift of VGS
changes with the current density and the length. Fitting all seven widths again at their own drain
voltages picked the same cascodes in all 21 sized splits of dac10 and of four other specs in
``tests/cases``, and took 1.4 to 1.7 times as long.

.. list-table::
   :header-rows: 1

   * - binary bit
     - units
     - cascode W/L (um)
     - VGS difference at tt, ss_hot, ff_cold (mV)
     - current error at tt, ss_hot, ff_cold (units)
   * - 0
     - 1
     - 0.84/1.98
     - 52.1, -26.2, 114.2
     - 0.0015, -0.0023, 0.0024
   * - 1
     - 2
     - 0.84/1.11
     - 39.4, -21.7, 92.0
     - 0.0023, -0.0039, 0.0038
   * - 2
     - 4
     - 0.84/0.71
     - 29.9, -12.1, 62.8
     - 0.0035, -0.0043, 0.0052
   * - 3
     - 8
     - 1/0.55
     - 11.1, -0.7, 19.4
     - 0.0026, -0.0005, 0.0032
   * - 4
     - 16
     - 2/0.56
     - 15.7, -9.7, 34.3
     - 0.0073, -0.0138, 0.0114

The errors add at the carry of every unary segment. By this first-order estimate they come to
0.017, -0.025 and 0.026 LSB at tt, ss_hot and ff_cold. These figures come from
``dacsizer size specs/dac10.toml``, which refuses a sizing whose estimate passes the carry share,
``error.carry_dnl_lsb``, 0.07 LSB for dac10.

``pytest tests/test_ngspice.py -k carry`` runs one unary segment and every binary segment on the
bias cell, each into its own output source, and sums the binary segments' current errors as a
carry sees them.

.. list-table::
   :header-rows: 1

   * - corner
     - carry error, tool (LSB)
     - carry error, ngspice (LSB)
     - same with the unary cascode everywhere, ngspice (LSB)
   * - tt
     - 0.017
     - -0.009
     - 0.102
   * - ss_hot
     - -0.025
     - 0.055
     - 0.300
   * - ff_cold
     - 0.026
     - -0.021
     - 0.066

The own cascodes cut the carry error 11 and 5 times at tt and ss_hot, but only 3.1 times at
ff_cold, and the tool's estimate misses ngspice's by up to 0.080 LSB and often in sign. The
table's VGS of these small, long devices is off by 10 to 40 mV, which is as large as the
differences the search tries to cancel. Both are listed misses in ``tests/test_ngspice.py``. No
one device matches the unary cascode at every corner anyway, since the temperature drift of VGS
changes with current density and length. A cascode per unit at one length for all segments would
match by construction, at about 1,400 um2 more gate area.

The carry therefore has its own share of the DNL. ngspice's carry error stays inside the 0.07 LSB
share at every corner, with 0.014 LSB to spare at ss_hot, where it is 0.056 LSB, and
``tests/test_ngspice.py -k carry`` checks each corner against the share. The binary segments'
cascode and switch pairs are schematic cells, ``dac10_cascode_switch_b0`` to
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
The figures below come from the CI run of commit c21d9bd that "Budgets and rates of dac10"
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
     - 0.484
     - 0.384
     - 0.589
     - 1
   * - predicted median worst of 40 INL (LSB)
     - 0.490
     - 0.368
     - 0.607
     -
   * - worst of 40 DNL (LSB)
     - 0.279
     - 0.234
     - 0.349
     - 0.5
   * - predicted median worst of 40 DNL (LSB)
     - 0.265
     - 0.200
     - 0.329
     -
   * - full scale (mA)
     - 2.011
     - 1.993
     - 2.016
     - 1.8 to 2.2
   * - full scale, tool (mA)
     - 2.010
     - 1.986
     - 2.016
     -

All three schematic items pass. Each row stays in ``signoff/pending`` until the top cell is
drawn. The worst DNL lies above the prediction at ss_hot by about a sixth, where the unit sits
closest to the edge of saturation and the carries keep their largest systematic error, 0.055 LSB.
The full scale lies within 0.4 % of the tool's at every corner, and within 0.8 % of 2 mA, where
the reference of whole units had it 1.5 % high at tt.

The planted fault halves the width of every unit source and leaves the reference alone. In the
same run it was not caught. It raises each sample's INL about 1.44 times, and the clean worst at
ff_cold, 0.589 LSB, lies below the catch threshold of 0.694 LSB, so the faulty block's worst was
0.807 LSB. The longer unit that the carry share asks for made the escape likely, as row R3 of the
design review foresaw, and the escape is a row of ``signoff/pending``. The unit is not shrunk to
catch the fault.

Dynamic figures on the schematic
--------------------------------

The dynamic bench runs full-scale steps and a fixed random code sequence at 50 MS/s at each
corner, and the sine bench builds the 1.9 MHz record at tt, both without mismatch. "Budgets and
rates of dac10" gives their methods, tolerances and cross-checks. The figures come from the CI
run of commit c21d9bd, as the static ones do.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - settling, slower step (ns)
     - 1.46
     - 2.19
     - 1.07
     - at most 20
   * - settling, tool (ns)
     - 1.58
     - 2.27
     - 1.19
     -
   * - supply current beyond full scale (mA)
     - 0.286
     - 0.270
     - 0.304
     - at most 3
   * - SFDR (dBc)
     - 73.9
     -
     -
     - at least 60, stretch

Settling and supply current pass with wide margins, and stay in ``signoff/pending`` until the top
cell is drawn. The tool's prediction lies 4 to 11 % above the bench at every corner, and
``dacsizer compare`` fails past 25 %. The supply current is a tenth of its limit. By hand, IREF's
20 uA and the cascode bias's two branches of one segment current, 62.6 uA each, draw 0.145 mA,
and the rest at tt, 0.141 mA, is the logic switching about 0.85 pF a cycle at 3.3 V and 50 MHz.

The SFDR meets the stretch row on the schematic. With the clock buffer sized for its fan-out, CLKB
and CLKI lie about 0.1 ns apart, and a unary segment's step loses the same share of its period
switching on and off within 0.0013, against 0.044 before. The largest spur is in bin 229, where the
rounding of the codes puts it. The ideal codes of the record alone give 73.1 dBc there. Before, with
the two smallest inverters driving all 36 latches, the phases lay 1.2 ns apart and the second
harmonic stood at 52.5 dBc.

``dacsizer compare`` sets the tool's predicted median worst of 40 against the Monte Carlo of the
same run at each corner. The ratios are 0.99, 1.04 and 0.97 for the INL and 1.05, 1.17 and 1.06
for the DNL, inside the factor of 1.5 that it allows.
