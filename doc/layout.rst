Layout of the dac10 cells
=========================

The drawn cells of dac10 are generated from ``sizing.json`` with laygo2 on our own SKY130
technology. The generator never chooses a size. It reads the width, length and finger count of
each device and the array's rows, columns and dummy rings, and it writes one flat GDS for each
cell on the kit's layer numbers. Sign-off judges the cells by DRC, LVS and extraction.

.. code-block:: sh

   python3 -m layout.generate build/dac10/sizing.json build/gds

``make layout`` runs the same command. Each written file is printed with the size of its top
cell. A missing or malformed sizing file, a device below the kit's limits or a size off the
5 nm grid stops the command with one line and exit status 1.

Technology
----------

The technology follows laygo2's convention of one package that holds the layer table, a
templates module and a grids module. It lives in ``layout/sky130_tech``.

.. list-table::
   :header-rows: 1

   * - file
     - content
   * - ``sky130_tech.layermap``
     - layer table in laygo2's format (name, purpose, GDS layer, datatype)
   * - ``rules.py``
     - the kit rules we draw to and our own spacings, in nanometres
   * - ``templates.py``
     - the templates listed below, as laygo2 ``UserDefinedTemplate`` objects
   * - ``grids.py``
     - the placement grid and the builder of routing grids
   * - ``gds.py``
     - the GDS writer, built on klayout.db

The layer table ``sky130_tech.layermap`` holds the GDS numbers of the kit's KLayout layer
properties (sky130A.lyp), and ``tests/test_layout.py`` compares every entry with that file. The
writer, the guard-ring check and the tests all read their numbers from this one table.

.. list-table:: Templates
   :header-rows: 1

   * - template
     - parameters
     - drawing
   * - ``nmos_g5v0d10v5``
     - ``w`` (finger width), ``l``, ``nf`` in nm
     - diffusion with poly fingers that meet a contacted poly bar above it, a contacted li1 and
       met1 column on each source and drain, a met1 gate strip, nsdm, hvntm and the hvi marker
       over the whole template
   * - ``ptap``
     - ``width`` in nm
     - p+ tap under psdm with a row of contacts, li1 and a met1 rail
   * - ``ptap_ring``
     - outer ``width`` and ``height`` in nm
     - closed p+ guard ring with contacts, li1 and met1 on all four sides, and hvi over the
       ring and everything inside it
   * - ``via1``
     - none
     - via cut with its met1 and met2 enclosures

The NMOS and the tap are drawn to stack in rows. When a tap's top edge meets the bottom edge of
an NMOS, and an NMOS's top edge meets the next tap, every spacing between the rows is legal,
including the 0.37 um from n+ diffusion to p+ tap and the 0.235 um from a poly contact to a p+
tap. Source and drain columns sit one gate length plus 0.33 um apart, so their pitch follows the
sizing. The grids module therefore builds a routing grid for each cell from the track positions
that its placed templates report. Vertical tracks carry the met1 columns or met2 spines,
horizontal tracks carry met2 buses or met1 rails, and via1 is placed where a route asks for it.
The placement grid is the 5 nm manufacturing grid, so templates abut exactly.

Generators
----------

Each cell has a short generator in ``blocks/dac10/layout`` that places template instances on the
placement grid, routes on its routing grid and labels its ports. ``python3 -m layout.generate``
finds the generators of the block that sizing.json names, draws every cell and then replaces the
block's GDS files together, so that a failed write leaves the old set whole.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - content
   * - ``dac10_unit``
     - D VBIAS VSS
     - one unit current source with its own substrate tap, with source and body on VSS
   * - ``dac10_cascode_switch``
     - S VCAS SWP SWN OUTP OUTN VSS
     - cascode MC and switches MP and MN in one row over one tap, bodies on VSS. The cascode
       drain and both switch sources form the internal node COM on a met2 bus.
   * - ``dac10_unit_array``
     - D VBIAS VSS
     - rows x columns active units, one ring of dummy units and a p+ guard ring

Each port is labelled in the top cell by a rectangle on met1 pin over met1 and a text of the
port's name on met1 label. A device with several fingers is split into fingers of
``w_um / fingers``. The sizing of the planted fault halves the unit width to 0.42 um, the kit's
least width for this device, and the generator draws it like any other width.

Unit array
----------

The array is a grid of identical unit devices on rows of substrate taps. The active units fill
the middle rows x columns. They share the drain D through a met2 bus on each row that meets a
met2 spine on the left, and the gate VBIAS through a met2 line on each row that meets a met2
spine on the right. Every source and body is on VSS.

One ring of dummy units surrounds the active units, so that every active unit sees the same
neighbours on all sides. A dummy's drain and source are tied down to its row's tap and its gate
up to the tap of the row above, or to the guard ring on the top row. All its terminals are thus
on VSS, and sign-off drops these shorted dummies before it compares the array with its
schematic, which lists only the active units.

A continuous p+ guard ring surrounds the dummies. It is one closed loop of tap under psdm, with
licon1 contacts along every side, li1 over the contacts, mcon and a met1 strap. The met1 rails of
the row taps run into the ring's met1 on both sides, and the VSS port is labelled on the ring's
bottom side. The row taps stop 0.7 um short of the ring, so that the only closed p+ loop is the
ring itself.

``make check-layout`` runs ``python3 -m checks.guard_ring build/gds/dac10_unit_array.gds
dac10_unit_array``. The check reads GDSII only, and the file must hold one top cell of the name
given. It takes its layer numbers from ``layout/sky130_tech/sky130_tech.layermap`` and fails, with
one line per fault, when:

- the top cell has no gate (poly over diff), so there is nothing to enclose;
- no closed loop of p+ tap (tap under psdm) holds every gate; of several, the innermost is judged;
- more than 10 um of the ring has no licon1;
- any licon1 of the ring is not covered by li1 that reaches, through mcon, met1, via and met2, the
  met1 under a VSS label of the top cell (on met1 label, drawing or pin). The fault gives how
  many contacts do not reach and where the lowest of them is.

It exits 1 on faults, 2 on a wrong command line, and 0 with one summary line on a pass.

Fallbacks to klayout.db
-----------------------

laygo2 draws every shape of the cells. One step falls back to klayout.db.

.. list-table::
   :header-rows: 1

   * - place
     - reason
   * - GDS export (``layout/sky130_tech/gds.py``)
     - laygo2's gdspy export (``laygo2.interface.gdspy.export``) writes pin labels on layer
       0/0 and drops ``Text`` objects, while Magic and the guard-ring check read port names
       from met1 label. Our writer flattens each design into one top cell named after the
       design and writes each top-level pin as a met1 pin rectangle with its met1 label text.

The thick-oxide marker and the guard ring's corners needed no fallback. The hvi rectangle of each
template covers its whole bounding box, so abutting templates give one marker that never ends
across a device, and the ring's hvi covers the ring and everything inside it. The ring's corners
are closed because each layer's four side rectangles overlap there. No Magic Tcl is used.

Results
-------

The sizes below come from ``make layout`` on the sizing of ``specs/dac10.toml`` (split 5 + 5,
unit 0.84/6.75, cascode 4/0.5, switches 1.5/0.5, array 8 x 4 with one dummy ring), in the CI run of
commit 27c561e.

.. list-table::
   :header-rows: 1

   * - cell
     - width x height (um)
   * - ``dac10_unit``
     - 8.180 x 2.385
   * - ``dac10_cascode_switch``
     - 5.050 x 5.545
   * - ``dac10_unit_array``
     - 49.110 x 24.750

``signoff run signoff/dac10.toml`` passes drc, lvs and pex for all three cells, and the array's
LVS matches 32 devices and 3 ports. ``make check-layout`` prints ``guard ring: closed around
60 gates, 422 of 422 contacts tied to VSS``, and ``make check-extracted`` counts 32 unit sources
and 28 dummies in the extracted array, one device each.

The half-width unit of the planted fault was drawn, at the earlier 6 + 4 sizing with a unit of
0.84/5.95, in a copy of the project whose
``build/dac10/sizing.json`` had ``unit.w_um`` set to 0.42. There ``dacsizer netlist``,
``python3 -m layout.generate`` and ``signoff run signoff/dac10.toml --only drc,lvs,pex`` passed
drc, lvs and pex for all three cells.

A segment of one unit (every bit unary), of two, of eight or of 32 units (the shapes 1 x 1, 2 x 1,
4 x 2 and 8 x 4 that the tool gives those splits) was drawn from copies of the test sizing, and
``python3 -m checks.guard_ring`` found each ring closed around all its gates with every contact
tied to VSS. These arrays were not run through sign-off, which draws only dac10's own array,
now the 8 x 4 one.
