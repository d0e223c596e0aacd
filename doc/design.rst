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
     - offset-binary data, 3.3 V CMOS, latched on the rising edge of CLK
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
   * - decoder, latches, drivers, bias, loads and the top cell
     - the rest of the block
     - not designed yet, each a row of ``signoff/pending``

The run ends in SIGNOFF OPEN, because most rows of the specification have no bench yet, so none of
these cells is signed off.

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
   * - mismatch
     - 0.95
     - 0.47
     - the unit's area

The tool refuses shares that leave nothing for mismatch. The unit is sized so that each of the
INL and DNL rows passes all 40 sign-off samples with probability 0.95. At ff_cold the unit sits
right at that target, so the yield has no room for systematic error beyond its shares. A
systematic 0.05 LSB on top of the shares would take the chance that all 40 samples pass the INL
row from 0.95 to about 0.90. The array's gradient study must therefore show that the gradients
stay within their shares.

The DNL is decided at the carries from the binary LSBs into the next unary segment, where the step
holds one unary segment's error and, with the opposite sign, all the binary segments' errors. All
carries share the binary errors, so the tool draws those and takes the carries' joint chance
exactly given them. At dac10's 6 + 4 split the DNL allows a unit sigma of 2.0 %, and the INL's
1.55 % governs. At an 8-bit 1 mA spec split 4 + 4 the DNL governs, and an estimate with
independent carries would call the yield 0.944 a sample where the shared binary error makes it
0.958.

Stack and headroom
------------------

Each segment stacks its units, a cascode and the on switch between ground and the output. The tool
solves the three at every corner with the output at its lowest, VDD less 100 mV, and the switch
gate at its lowest high level. VDD is each corner's supply in the process table, 3.0 V at ss_hot
and 3.6 V at ff_cold, so the specification holds no supply of its own. Each device is solved at its own drain and body voltage. The switch
source follows from the switch's VGS with its own body effect, and the unit drain is set where the
unit and the cascode have equal margins.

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

For dac10 the tool picks a cascode of 1.5/0.5 and switches of 0.84/0.5. ss_hot is the binding
corner, where the unit and cascode margins are 1 mV above the rule. ``sizing.md`` gives the
voltages at every corner.

Bias and full scale
-------------------

The full-scale current is a fixed ratio of IREF. The reference is a group of the array's own unit
devices, and IREF divided by the unit current, 10.23, rounds to 10 of them. Each then carries
2 uA, so an ideal mirror would give 2.046 mA. The tool solves a diode-connected reference and one
cascoded by a copy of the segment cascode at every corner, and takes the one whose worst
full-scale error is smaller.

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
     - 1.47 % at ff_cold
   * - mirror ratio and corners
     - 3 %
     - 1.96 % at ff_cold

The row itself assumes IREF is exactly 20 uA, as the benches supply it from an ideal source. The
IREF share is kept for the bias generator's own error, which this block can't see. The tool
refuses a spec whose reference misses either of its own shares. The reference's mismatch can't be
lowered by larger devices, because any device of another size sits in another model bin than the
array's units and moves the ratio by more than it saves. For dac10 the diode-connected reference
gives 2.033, 2.009 and 2.039 mA at tt, ss_hot and ff_cold, against 2.044, 2.031 and 2.046 mA when
cascoded, so the tool takes the diode. These figures come from ``dacsizer size specs/dac10.toml``,
and ``tests/test_ngspice.py`` matches each corner's full scale within 0.5 % in ngspice. The bias
cell that holds the reference and the cascode gate voltage is not drawn yet.

Decoder
-------

The decoder is not designed yet. Row S1 of the design review of dac10 says how every sign-off run
must exercise its code mapping.
