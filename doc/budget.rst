Budgets and rates of dac10
==========================

Rates on this machine
---------------------

The table gives what the first runs cost on this machine, which has 8 cores. The first three rows
come from ``make rates``, which loads the kit's mismatch models at tt with the extracted unit
array (36 devices) and times 20 operating points. The sign-off rows come from the ``seconds`` of
each check in the report of ``signoff run signoff/dac10.toml`` on the same build.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - run
   * - model load with mismatch, written-out library section
     - 0.26 s
     - ``make rates``
   * - model load through ``.lib`` of the whole library
     - 6.6 s
     - ``make rates``
   * - one DC operating point of the extracted array
     - 1.1 ms
     - ``make rates``
   * - sign-off drc of the three drawn cells
     - 5.9 s
     - ``signoff run signoff/dac10.toml``
   * - sign-off lvs of the three drawn cells
     - 1.0 s
     - ``signoff run signoff/dac10.toml``
   * - sign-off pex of the three drawn cells
     - 1.0 s
     - ``signoff run signoff/dac10.toml``
   * - whole sign-off run
     - 6.3 s
     - ``time signoff run signoff/dac10.toml``
   * - ``.ci/run`` on a clean clone with an empty HOME, Python packages included
     - 80 s
     - ``time .ci/run``

The section "Budgets" of the architecture document counted 10 s a run for loading the models. That figure holds when the models come through
``.lib`` of the kit's combined library, because ngspice then reads the files of every section.
Sign-off and our own decks write out the one section they need, which loads in a quarter of a
second. The static Monte Carlo is therefore set by the size of the netlist rather than by the
model load. These rates are for a 36-device array. The first run on the whole extracted block will
replace them, since the block holds about 2,000 transistors.

Headroom with mismatch
----------------------

The tool keeps each device of the stack 0.1 V above its vdsat beyond a 3-sigma threshold shift.
``pytest tests/test_ngspice.py -k mismatch -s`` runs one segment's stack (16 units, cascode and
switch pair) at ss_hot with the kit's mismatch on seeds 1 to 10, at the tool's bias voltages and
with the output at its lowest. The least VDS less vdsat over the ten seeds was 0.102 V for the
unit with the largest vdsat, 0.127 V for the cascode and 1.182 V for the on switch, so every
device kept the 0.1 V rule. The unit's figure is that close to 0.1 V because the tool spends the
stack's room down to the 3-sigma allowance at ss_hot.

Sizing time
-----------

Any spec of up to 12 bits must size in under 10 s on one core, with every split of its bits tried
as the segmentation search will try them. ``make sizing-rates`` sizes a fixed set of specs at
every split on one core and then finishes the spec's own split (reference, Monte Carlo and corner
figures). It is a benchmark and gates nothing.

.. list-table::
   :header-rows: 1

   * - spec
     - splits that size
     - whole search (s)
   * - ``specs/dac10.toml``
     - 8 of 11
     - 3.0
   * - ``tests/cases/spec_8bit_1ma.toml``
     - 7 of 9
     - 2.7
   * - ``tests/cases/spec_10ma.toml``
     - 5 of 11
     - 4.5
   * - ``tests/cases/spec_12bit_8ma.toml``
     - 6 of 13
     - 6.1
   * - ``tests/cases/spec_12bit.toml``
     - 0 of 13
     - 0.8
   * - ``tests/cases/spec_all_binary_6bit.toml``
     - 7 of 7
     - 1.9

Every spec finished its whole search within 10 s in this run. The 12-bit 2 mA spec is refused at every split,
because its 0.49 uA unit sits so deep in weak inversion that no unit of the widths tried reaches
its sigma within 20 um of length.

Chain budget
------------

The derivation of the DAC's share of the chain's error budget, which the specification leaves
margin in, is not written yet. It stands in ``signoff/pending`` and must be written before phase 2
starts.
