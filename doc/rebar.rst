rebar library manual
====================

rebar tiles hand-drawn leaf cells into matched device structures for the IHP SG13G2 kit
(ihp-sg13g2). Device geometry is drawn only in the leaves. The tiling procedures place
the leaves, paint the wiring between them and label the ports, and the LVS netlist of
every tiled cell is written from the same size-table entry, never from the layout, so
LVS compares two independent views.

Leaf cells
----------

The leaves are .mag files under mag/leaf/, drawn as rectangles of Magic's types in units
of 0.01 um. No kit PCell, macro or Magic device generator is used or copied.

==================== =================================================================
Leaf                 Contents
==================== =================================================================
hvn_w10_l2           sg13_hv_nmos finger, W = 10 um, L = 2 um, on a 3.4 um pitch. Its
                     source column leaves at the bottom, its drain column at the top,
                     and its gate stub below the poly contact row.
hvn_w10_l2_dummy     the same finger with gate, source and drain joined, used as the
                     shorted end dummy of every row
hvp_w10_l2           sg13_hv_pmos finger, W = 10 um, L = 2 um, in its own NWell, with the
                     columns of hvn_w10_l2
hvp_w10_l2_dummy     its shorted dummy
sd_w10, pc_l2        the source/drain contact row (10 um) and the poly contact row
                     (2 um gate) that the fingers place
ptap_row             p+ substrate tie strip with contacts and Metal1, one finger pitch
                     long, tiled under every finger row
ring_p_edge,         p+ substrate tie ring pieces: an edge 1 um long and a corner, each
ring_p_corner        0.6 um across, with contacts and Metal1
ring_n_edge,         n+ well tie ring pieces in NWell, for PMOS devices
ring_n_corner
rppd_w1_l7p5         rppd unit, 1 um x 7.5 um body (about 2 kohm at tt) with its heads
                     and contacts, on a 1.9 um pitch
rppd_w1_l7p5_dummy   the same unit with both heads joined
rppd_w0p5_l126       rppd unit, 0.5 um wide and 126 um long (64.2 kohm at tt), folded
                     into three arms 40.5 um long and 0.36 um apart, with its heads
                     at opposite ends and both contacts brought to one Metal1 column,
                     on a 3.06 um pitch and 44.7 um high
rppd_w0p5_l126_dummy two straight arms where the unit's outer arms lie, all four heads
                     joined
ptap_row_w3p06       substrate tie strip of one pitch of rppd_w0p5_l126
cmim_w14_l14         cap_cmim unit, MIM 14 um x 14 um under Vmim over its whole area,
                     its Metal5 bottom plate 0.6 um past the MIM with a tab below
                     that holds a Via4 row and a Metal4 landing 0.89 um from the MIM,
                     on a 16.6 um x 17.8 um pitch
cmim_w14_l14_dummy   the same unit with its top plate taken down to its own bottom
                     plate through TopVia1, 1.14 um below the MIM
ptap_row_lv          substrate tie strip of one rppd pitch
==================== =================================================================

The fingers of the sink's devices are drawn in the same way, each flat in one leaf with a
shorted dummy (the leaf name with ``_dummy``) and a tie strip of its own pitch, 0.6 um
tall. The source column leaves at the bottom, the drain column at the top and the gate
stub below the middle of the gate. The cascode finger is too short for its gate stub to
clear the source column, so its source and drain diffusions are 0.16 um wider on the gate
side. A PMOS leaf holds its own NWell, 0.62 um past its diffusion, and so does its n+ tie
strip.

The p+ tie strips of hvn_w10_l0p45 and hvn_w20_l4 have a second form for a tie row that
lies over the fingers (see Wiring), ptap_over_2p17 and ptap_over_5p4, 1 um tall. Its
Metal1 is open 0.18 um either side of the drain column, which passes through, its contact
starts at the leaf's left edge, and a Via1 bar joins the Metal1 to a Metal2 strip as wide
as the leaf. ptap_over_head carries the diffusion that the first contact of a row needs
on its left, and ptap_over_end contacts the last stretch of diffusion at the right end.
Both are 0.4 um wide.

============== ============= ======== ========== ============= ============== ==============
Finger         Model         W x L    Pitch (um) Box (um2)     Dummy          Tie strip
                             (um)
============== ============= ======== ========== ============= ============== ==============
hvn_w20_l4     sg13_hv_nmos  20 x 4   5.40       116.1         hvn_w20_l4     ptap_row_5p4
                                                               _dummy
hvp_w20_l5     sg13_hv_pmos  20 x 5   6.40       137.6         hvp_w20_l5     ntap_row_6p4
                                                               _dummy
hvn_w7_l28     sg13_hv_nmos  7 x 28   29.40      249.9         hvn_w7_l28     ptap_row_29p4
                                                               _dummy
hvn_w3p5_l14   sg13_hv_nmos  3.5 x 14 15.40      77.0          hvn_w3p5_l14   ptap_row_15p4
                                                               _dummy
hvn_w10_l0p45  sg13_hv_nmos  10 x     2.17       25.0          hvn_w10_l0p45  ptap_row_2p17
                             0.45                              _dummy
hvp_w10_l2     sg13_hv_pmos  10 x 2   3.40       39.1          hvp_w10_l2     ntap_row_3p4
                                                               _dummy
hvp_w0p5_l100  sg13_hv_pmos  0.5 x    101.40     202.8         hvp_w0p5_l100  ntap_row_101p4
                             100                               _dummy
============== ============= ======== ========== ============= ============== ==============

The box is the leaf's FIXED_BBOX, one pitch wide and from 0.9 um below the gate to
0.6 um above it. lib/rebar/leaf.tcl gives the pitch, the box and the columns of every
finger to the tiler, and tests/leaf.test holds them, W and L, the dummy's open drain and
the tie strip's width to the .mag files. hvn_w3p5_l14 serves only the two smaller sizes of
the long NMOS pair (see Cells for the sink).

hvp_w0p5_l100 is the weak pull-up of the sink's bias start-up. Its gate is drawn straight
and unfolded, 100 um along the row and 0.5 um across, so the leaf is 101.4 um wide and 2
um tall. A rectangular gate is extracted as exactly W = 0.5 um and L = 100 um (``signoff
extract signoff/rebar.toml sink4_weak``), and the row's two n+ tie rows run along the
whole gate, so every part of the diffusion lies within 3.4 um of a well tie. The price is
area, since the row holds two dummies of the same length. The poly contact is 1.6 um long
and lies under the middle of the gate, where the gate stub meets it. Its tests in
tests/leaf.test also hold the single gate rectangle, the contacts along both diffusions,
the NWell and the poly contact to the .mag files.

Magic writes no EXTBlock layer for a drawn rppd, and the kit's LVS then finds no
resistor. The rppd leaves therefore carry the layer as a MASKHINTS_EXTBLOCK property,
which Magic writes into the GDS.

Magic takes the length of a bent resistor as its area over its width, so each corner of
rppd_w0p5_l126 counts as a whole square. The arms are drawn so that this length is
exactly 126 um, which is the l of the LVS netlist and of the extracted netlist. A corner
carries current as about 0.56 of a square, so the four corners leave the drawn unit about
0.7 % below the simulated value, equally in every unit. The arms of one unit are 0.36 um
apart, so that the pSD that Magic grows 0.18 um round each arm closes between them.
Neighbouring units are 0.84 um apart, which keeps pSD (0.31 um) and SalBlock (0.42 um)
spacing between their separate shapes. The outer arms run 0.42 um past the bends at each
end before their heads, because SalBlock must keep 0.2 um from a head that is not its own.

Magic works out a bent resistor whose two ends share a node with a negative width, and
LVS then refuses it, so the dummy is not folded. Its two straight arms give the end
units the neighbour at 0.84 um that every other unit has.

In a cap_cmim unit the MIM lies between the Metal5 bottom plate and TopMetal1, which is
the top plate. A dummy's top plate is joined to its bottom plate beside the MIM, so that
LVS drops it. Every tiled cell carries its own substrate ties, because
rule LU.b wants a pSD-PWell tie within 20 um of any N+ active.

Procedures
----------

The package is loaded with ``lappend auto_path lib; package require rebar``. The pattern
and plan procedures are pure Tcl. The tilers run inside Magic.

Patterns
~~~~~~~~

``rebar::pattern::interdigitated {name count ...}`` returns one row of unit names with a
``dummy`` at each end. Each unit is put at its ideal place, (k + 1/2) N / count, so a lone
reference lands mid-row: ``{ref 1 out 4}`` gives ``dummy out out ref out out dummy``.

``rebar::pattern::abba count`` returns ``dummy A B B A ... dummy`` for an even count per
device.

``rebar::pattern::centroid {name count ...} rows`` returns rows of equal length in which
every place and its mirror through the array centre hold the same device, so every
device's centroid is the centre. At most one device may have an odd count, and it takes
the centre place. Every row ends in a dummy on both sides.

A row holds at most 64 units. A count that is not a whole number of at least 1, a name
given twice, the reserved name ``dummy``, or units that do not fill equal rows fail with
a message that says so.

Plans and the netlister
~~~~~~~~~~~~~~~~~~~~~~~

``rebar::plan family parameters`` checks the parameters and returns the cell's plan: its
ports in order, its devices, and what the family's tiler needs. An unknown family or key,
a missing key, or parameters that are no dictionary fail.
``rebar::netlist::cell name plan`` returns the LVS subcircuit. Dummies appear in it with
all terminals on VSS, as the shorted devices that LVS drops.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Family
     - Parameters
     - Ports
   * - cmim_array
     - leaf, rows, units (groups and their unit counts, for example ``{a 1 b 4}``)
     - TOP, a bottom plate for each group (its name in capitals), VSS
   * - mirror
     - arrange interdigitated, finger, units (for example ``{ref 1 out 16}``)
     - DREF DOUT G VSS (a drain for each unit name, D and the name)
   * - mirror_cc
     - finger, rows, units (for example ``{ref 1 a 16 b 16 c 16 d 16}``)
     - DREF DA ... G VSS
   * - pair
     - finger, count (units per device, even)
     - DA DB GA GB VSS, or DA DB GA GB S NW for a PMOS finger
   * - ring
     - tie (p or n), width and height of the inner box in whole um, content
       (``{finger LEAF}`` or ``{family mirror|pair parameters {...}}``)
     - D G S and the tie net (VSS or VNW), or the row's ports and the tie net
   * - rppd_array
     - connect (series or parallel), leaf, units
     - NAME_A NAME_B for each section, then VSS
   * - cascode
     - finger, units (for example ``{a 6 b 6 c 6 d 6}``), interdigitated in one row, and
       optionally current (mA in each device)
     - DA GA SA for each device, then VSS

Size tables
~~~~~~~~~~~

Each line of a table in cells/ names a cell, its family and its parameters.
``lib/rebar/build.tcl`` builds every cell of the tables in Magic, and
``lib/rebar/netlists.tcl`` writes their netlists. ``make`` runs both, into build/mag and
build/spice.

Wiring
------

A finger row has its gate tracks and a Metal1/Metal2 tie bus below the fingers and one
Metal2 drain track for every drain net above them. A track's height follows the most
units its net has in one row. Every drain column meets its track through the same via,
since a larger via on a wider track would lower the output fingers' resistance against
the reference finger's. Vias along a strap or bus are painted as bars across the current
path, because Magic's resistance extraction takes a whole via area as one node and would
hide the strap's resistance.

A source that is not the bulk, the common source S of a PMOS row or the source of each
device of a cascode row, has a Metal2 track of its own between the fingers and the gate
tracks, met by every source column through the same via. Dummies keep their source
column down to the bus. A cascode entry that gives a current gets drain and source
tracks of at least 1.5 um a mA, met by every column through a via as tall as the track,
and labels as tall as the track, so that the wiring above can come down onto the whole
track. At 2 mA a track is 3 um tall, and the drop along a 56 um row stays under 2 mV.
The ratio of a cascode row does not depend on its wiring, so the larger vias are allowed
there.

A PMOS row's bus carries its well net NW, and the row has a second n+ tie row above its
drain tracks, because rule LU.a wants every part of a PMOS diffusion within 20 um of a
well tie and a 20 um finger with its tracks below is farther than that from the lower row. Metal1 at both ends of the row joins the upper tie row to
the bus, and one NWell covers both tie rows and the fingers, 0.62 um past the tie rows
and the row's ends.

An NMOS row on the substrate must keep every part of its fingers within 20 um of a p+
tie (rule LU.b). The tiler works out the farthest part of a finger from the nearer of the
tie rows below and above it. A single row whose bus leaves the top of its fingers farther
than that gets a second p+ tie row right over its fingers, 1.1 um above their diffusion and under
the drain tracks, drawn from the over form of its tie strip. Metal1 at both ends of the
row joins it to the bus. The rows of an array use the next row's bus as their upper tie
row, and the top row gets a closing tie row where a further row's bus would lie, joined
to its own bus in the same way, so every row sees the same tie rows. The tiler refuses a
row that still lies farther than 20 um from both tie rows, or whose tie strip has no over
form when it needs one. tests/rows.test holds these distances, and the layout check holds
both tie rows of every such row to its plan.

============== ============ =================================== ==============
Cell           Second row   Farthest part of a finger (um)      Bus alone (um)
============== ============ =================================== ==============
cascode_m      over         10.75                               20.40
cascode_l      over         11.10                               23.40
mirror_cc_w20  closing      14.45 (s), 15.45 (m), 16.45 (l)     22.40
sink4_array    closing      16.45                               22.40
sink4_cascodes over         11.10                               29.40
sink4_amp_n    over         12.25                               23.40
sink4_ar_n     over         12.50                               23.90
sink4_bias_n   over         13.25                               25.40
sink4_switch_n over         11.10                               31.40
============== ============ =================================== ==============

The distances are the tiler's, from the plan. Every other NMOS row keeps the bus alone,
at most 15.4 um from the top of its fingers (cascode_s).

A single row is labelled mid-row on its tracks. Rows of a common-centroid array are
stacked in one orientation and joined by vertical straps of Metal3 and Metal4 over the
middle of the array. The straps share 80 % of the array width in proportion to the units
they collect, a net held by the middle row alone (the reference) has its strap over the
middle column, and every port is labelled on its strap at the middle row.

Guard rings are edge leaves placed along each side of the inner box with a corner leaf at
each corner, and the tie net is labelled on a Metal1 pad over the lower left corner. A
ring cell encloses a device, since a ring alone holds nothing for LVS to compare.
``rebar::ring`` draws the same ring in the edit cell around a box of placed cells, for a
layout script such as the sink's. Its inner box lies at least 1 um from the box, grown up
and to the right to whole edges, each side is one arrayed use of the edge leaf, and it has
no label, so the script ties it to its net.

Capacitor arrays
~~~~~~~~~~~~~~~~

A cmim_array holds its units on a grid of the given rows, framed by a ring of dummy
units, with the top plates of all units joined and a bottom plate for each group. The
top plate is common because it is the node that must carry the least parasitic
capacitance, the comparator input of a SAR DAC or the first stage output that a Miller
capacitor feeds. The Metal5 bottom plates carry the capacitance to the substrate.

Units are dealt out in pairs on places that mirror each other through the centre of the
grid, in the interdigitated order of the halved counts, so every group of even count has
its centroid at the centre. A group of odd count puts its odd unit at the centre when the
grid has one. Otherwise the odd units of two such groups take a mirrored pair of the
places nearest the centre, as the two single units of a binary-weighted array do.

Top plates are joined by TopMetal1 bridges, 2 um wide, across the gap to each
neighbouring unit. Where the neighbour is a dummy, a stub of the same width ends 0.3 um
past the bottom plate instead, so the edge of every unit's bottom plate lies under the
top plate on all four sides. An earlier layout without the stubs, simulated during
design with ``signoff sim`` of the same bench at ff, left the two corner units of the
2-unit group of cmim_array_l 0.24 % low against the single unit at the centre.

Each bottom plate leaves its Metal4 landing on a Metal4 jog to a Metal3 track of its
group. Every row has one track for each group and one for VSS, under its MIMs, and the
tracks end on Metal4 straps right of the array, one for each net, which carry the port
labels at the middle row. TOP is labelled on the unit nearest the centre. The jogs and
tracks run under the bottom plates, which screen them from the top plate.

Layout check
------------

Shorted dummies drop out of LVS, and a ring with a gap is still one net, so neither a lost
dummy nor an open ring shows in LVS or in the extracted netlist. ``make check-layout``
runs ``tclsh lib/rebar/check.tcl -path mag/leaf -table cells/rebar.cells ...`` on every
built cell and on the whole sink, with every size table given once. It reads the built layout and its leaves,
finds the cell's entry in the size tables by the layout's name and works out its plan as
the tiler and the netlister do, has Magic flatten and extract a copy in a temporary
folder, and judges the flat paint and the extracted devices. A cell fails when:

- a device is met by tie diffusion of one kind on three or four sides but lies in no
  closed ring (the ring is not closed);
- a ring has no contact, a point of its diffusion lies more than 0.5 um from a contact,
  or its contacts reach no labelled metal (the ring is not tied);
- the first or last device of a row is not a dummy. A row is a line of devices of one
  model at the spacing of their nearest neighbours, broken by a gap of more than two
  pitches. A dummy transistor has its gate, source and drain on one node, a dummy
  resistor both ends and a dummy capacitor both plates. Capacitor arrays are laid out
  with dummies all round, so their columns are rows as well, and a column must end in a
  dummy at the bottom and at the top.

Every ring that the plan holds is also compared with the layout, as LVS compares the
layout with the netlist. A ring cell's plan holds one ring, with its tie kind, its net,
its well and the devices it encloses. The ring of the plan is matched to the closed ring
of its kind that encloses the most of those devices, which are counted by model at the
point Magic gives for each.

======================= ===================================================================
Rule                    The cell fails when
======================= ===================================================================
closed                  no closed ring of the planned kind encloses the devices of the
                        plan, whatever tie diffusion is left, or the best one encloses
                        only some of them
tied to its own net     the ring's contacts reach a label other than the planned net (VSS
                        for a p+ ring, VNW for an n+ ring), or no label
one node for its net    Magic extracts the planned net on more than one node
in its own well         an n+ ring leaves NWell anywhere along its length, or a p+ ring,
                        whose plan names no well, overlaps NWell
======================= ===================================================================

The plan of a PMOS row also holds its two n+ tie rows, on the row's well net NW and in
NWell, and the check holds them to the layout in the same way. So does the plan of an
NMOS row that the tiler gives an upper tie row (see Wiring), with two p+ tie rows on VSS
in no well. Each row of the plan takes the next row of devices of its model and size in
the layout, from the bottom up, and its tie rows are the nearest pieces of tie diffusion
of the planned kind below and above it that reach under its gates.

======================= ===================================================================
Rule                    The cell fails when
======================= ===================================================================
a row for the plan      no row of devices of the planned model and size is left
continuous              a side has no such piece, or the piece does not run in one stretch
                        from the left edge of the row's first gate to the right edge of
                        its last
tied to its own net     a point of the tie row lies more than 0.5 um from a contact, or its
                        contacts reach a label other than the bulk net (NW or VSS), or no
                        label
one node for its net    Magic extracts the bulk net on more than one node
in its own well         an n+ tie row leaves NWell anywhere, or lies in another piece of
                        NWell than the row's devices, or a p+ tie row overlaps NWell
======================= ===================================================================

A cell that a layout script composes from placed cells, such as sink4, has an entry of
the floorplan family, which lists its rings by the instances each one encloses. The sink's
entry is in sink4/layout.cells. Each ring of a floorplan is matched to the closed ring of
its kind that encloses the boxes of the most of its instances and, of equals, the fewest
other instances. An instance's box is read from its use in the cell's own layout. The
ring must enclose the boxes of its instances and of no other instance, and a ring that
crosses a box does not enclose it. Its net is judged among the labels of the cell's own
layout only, because the flat copy carries the labels of every subcell under their
hierarchical names. The rules of one node and of the well are those above. A floorplan
ring with no closed ring around any of its instances is not closed when some piece of tie
diffusion of its kind spans one of them, and missing otherwise. The search for devices met
on three sides is left out in a floorplan cell, because the ties of other cells meet most
devices there from afar, and its plan names every ring.

The sink's rings are several hundred micrometres round, so the contact reach of a piece
larger than 20 um is found in windows of 20 um, each grown by 2 um. A distance up to 2 um
is then exact, and a window with a larger distance, or with no contact, is measured again
over the whole piece. The check of the sink takes about 80 s.

Two tie rows that each reach a label NW and are joined only through their well pass,
because Magic extracts the well and both ties as one node.

Magic does not keep two separate wires that carry the same label apart in its netlist. It
warns that the label is attached to more than one unconnected node, writes both nodes
under that name, and ext2spice puts both on one net, so LVS passes. The check reads the
node names from the extraction for that reason.

A layout that is missing, garbled, drawn for another kit or holds no device fails as
well, and so does one that is in none of the size tables, whose table or plan cannot be
read, or that Magic cannot flatten or extract within 120 s. The check still cannot see
the following:

- In a cell whose plan holds no ring, rings are inferred from the geometry alone. Tie
  diffusion that meets a device on two sides only, as the tie strips of a finger row do,
  is not taken for a ring, and a ring found there counts as tied when it reaches any
  label.
- Devices are matched to a planned ring by model and count, not by name, and the ring's
  size and place are not compared with the inner box of the plan.
- Labels are followed through the flat cell's contacts, metal and vias only, so a net that
  is joined in a parent cell is not seen as joined. Only the planned ring's net is held to
  one node.
- The NWell under an n+ ring is not checked to be the well of the enclosed PMOS devices.
- The p+ tie strips of NMOS rows with no upper tie row are held to no plan, so a gap in
  one is not seen unless it leaves a device met by tie diffusion on three sides.

The check's first three planted faults in tests/faults, which signoff applies to a copy of
the project, are end_dummy.patch, which leaves out the right-end dummy of the first row
of every finger row, ring_segment.patch, which leaves out one edge leaf of every ring,
and ring_two_sides.patch, which leaves the bottom side, the right side and the corner
between them out of ring_s. Only the comparison with the plan catches the last one, since
what is left meets the finger on two sides. At commit b4de126, ``tclsh tests/all.tcl`` passed its 298 tests, ``make
check-layout`` passed the fifteen cells, and ``signoff run signoff/rebar.toml`` ended in
SIGNOFF PASS with the three faults caught. The review's forty random faults were not drawn
again against this check.

A fourth fault, tie_row_gap.patch, leaves out the middle leaf of every upper tie row, and
the comparison of the tie rows with the plan catches it in pair_p_s, pair_p_m and
pair_p_l. It cuts the n+ rows of every PMOS row, the p+ rows over the fingers of the NMOS
rows listed in Wiring and the closing rows of the w20 arrays. Applied to a copy of the
project at commit 49ac6b9, it made ``make check-layout`` fail all 20 cells that have an
upper tie row.
At commit 860b66c, ``make test`` from an empty build folder ran ``tclsh tests/all.tcl``,
which passed its 421 tests, ``make check-layout``, which passed the 27 cells, and
``signoff run signoff/rebar.toml``, which ended in SIGNOFF PASS with the four faults
caught.

Two more faults cover the resistor and capacitor arrays. rppd_end_dummy.patch places a
unit leaf in place of the dummy at the right end of every rppd array, and
cmim_frame.patch places a unit leaf in place of the dummy in the middle of the top row of
every cmim array. Each unit is left with one terminal on VSS and the other on nothing, so
it is no dummy.

Latch-up check
--------------

Rule LU.b of the SG13G2 layout rules (section 7.2, Latch-up) wants every part of N+ active
in PWell within 20 um of a substrate tie. The kit's KLayout deck passes an N+ area when
any part of it reaches the 20 um zone, and so does the sign-off, which runs that deck.
``make check-latchup`` holds the library's cells, the amplifier and bias blocks and the
whole sink to the rule as it is written. It writes each cell's GDS with Magic and the
kit's magicrc (``lib/rebar/gds.tcl``), and ``lib/rebar/latchup.py`` derives PWell, the
ties (pSD active in PWell) and the N+ active as the kit's deck does, grows the ties in 40
octagonal steps of 0.5 um and reports what of the N+ active lies outside. A failing
cell's line gives the number of pieces outside, the centres of the first three sorted by
y and then x, and the farthest distance from a tie, found by growing further in 0.1 um
steps. A passing cell's line gives the farthest distance too.

A cell also fails when its GDS is missing or cannot be read, when its top cell is absent,
when it has N+ active in PWell and no tie, and when it holds no Activ at all, unless it
is a cmim array, which is drawn without diffusion. The report is written to
``build/latchup/report.txt``, and its last line counts the cells that passed and failed.
tests/latchup.test holds the check to cases drawn in tests/cases, among them N+ active
exactly 20.00 um and 20.01 um from a tie. The planted fault tie_reach.patch sets the
tiler's reach to 30 um, so the rows listed in Wiring lose their second tie row, and
signoff's fault run of ``signoff/rebar.toml`` expects the check to name cascode_l.

In the clean-clone run of ``bash .ci/run`` at commit ea04ab7 the check passed all 57 cells
in 6.7 s. The farthest part of any N+ active from a tie lay 16.5 um away, in the whole
sink, where sink4_array sets it.

Cells
-----

The first release holds fifteen cells. Every figure below comes from
``signoff run signoff/rebar.toml`` at commit 0dac8d5 (SIGNOFF PASS, 2026-12-20). The error
is the extracted systematic ratio at the library's working point, VG = 1.6 V with every
drain at 0.2 V for the transistor arrays and 0.25 V across every unit for the rppd arrays,
with limit 0.5 %. For a common-centroid mirror one figure is given for each output.

============== ================================== ========= ============================= ============================= =============================
Cell           Contents                           Area      error_pct tt                  error_pct ss                  error_pct ff
                                                  (um2)     (%)                           (%)                           (%)
============== ================================== ========= ============================= ============================= =============================
mirror_ic_s    1:4, one row                       450.3     0.047                         0.050                         0.039
mirror_ic_m    1:8, one row                       739.8     0.075                         0.081                         0.062
mirror_ic_l    1:16, one row                      1400.5    0.155                         0.171                         0.127
mirror_cc_s    2 outputs of 4 and a reference,    1017.3    0.092, 0.032                  0.102, 0.036                  0.075, 0.026
               3 rows
mirror_cc_m    4 outputs of 6 and a reference,    2604.4    0.292, 0.270, 0.166, 0.222    0.324, 0.298, 0.184, 0.244    0.239, 0.220, 0.135, 0.182
               5 rows
mirror_cc_l    4 outputs of 16 and a reference,   6030.2    0.143, 0.173, 0.198, 0.289    0.163, 0.195, 0.220, 0.318    0.115, 0.140, 0.161, 0.237
               5 rows
pair_s         2 + 2 units, ABBA                  397.9     0.011                         0.012                         0.009
pair_m         4 + 4 units                        690.8     0.046                         0.049                         0.038
pair_l         8 + 8 units                        1358.3    0.057                         0.061                         0.047
ring_s         p+ ring, 6 um x 14 um, around one  121.8     no bench                      no bench                      no bench
               hvn_w10_l2
ring_m         n+ ring in NWell, 7 um x 14 um,    155.2     no bench                      no bench                      no bench
               around one hvp_w10_l2
ring_l         p+ ring, 24 um x 24 um, around an  662.6     no bench                      no bench                      no bench
               ABBA pair of 2 + 2 units
rppd_array_s   1 + 4 units in series              245.8     0.020                         0.018                         0.021
rppd_array_m   1 + 8 units in series              385.7     0.008                         0.008                         0.009
rppd_array_l   1 + 16 units in series             665.3     0.003                         0.003                         0.003
============== ================================== ========= ============================= ============================= =============================

Every common-centroid output reads low against its reference, because the outputs share
the drop along their tracks and straps and the reference, alone in its row, does not. The
mirror_cc bench also prints the signed error as signed_pct, which runs from -0.324 % to
-0.036 % at ss (``signoff sim signoff/rebar.toml mirror_cc --corner ss`` on the same
layout). An earlier layout with straps of Metal3 alone, 0.25 um wide for each unit they collect,
simulated the same way during design, left the outputs 0.25 % to 0.55 % low at ss.

Cells for the sink
~~~~~~~~~~~~~~~~~~

cells/sink_devices.cells tiles the sink's own devices, four families at three sizes each.
The largest size of each is exactly an entry of the sink's table (sink4/sink4.cells) or
its hand-written cascodes: mirror_cc_w20_l is sink4_array, pair_p_l is sink4_input,
pair_long_l is sink4_load, and cascode_l holds the four cascodes of six 10 um x 0.45 um
fingers each. sink4_cascodes differs from cascode_l only by its current of 2 mA, which
gives it taller drain and source tracks. The sink's pairs have two units per device, the fewest an ABBA pair can
have, so the two smaller pairs of each kind take a smaller finger: hvp_w10_l2 for the
PMOS pair and hvn_w3p5_l14, of the same W/L as the load, for the long NMOS pair.

The PMOS pairs are measured at the library's working point turned over: source and well
at 3.3 V, gates at 1.7 V and every drain at 3.1 V, so the gate is 1.6 V and the drain
0.2 V below the source. Every figure below comes from ``signoff run signoff/rebar.toml``
at commit c03d2a2 (SIGNOFF PASS). The ss corner is -40 C and ff is 125 C.

=============== ================================ ========= ============================= ============================= =============================
Cell            Contents                         Area      error_pct tt                  error_pct ss                  error_pct ff
                                                 (um2)     (%)                           (%)                           (%)
=============== ================================ ========= ============================= ============================= =============================
mirror_cc_w20_s hvn_w20_l4, 2 outputs of 4 and   2423.5    0.009, 0.009                  0.007, 0.008                  0.008, 0.008
                a reference, 3 rows
mirror_cc_w20_m hvn_w20_l4, 4 outputs of 6 and   6019.4    0.159, 0.151, 0.098, 0.179    0.177, 0.168, 0.110, 0.196    0.128, 0.122, 0.080, 0.147
                a reference, 5 rows
mirror_cc_w20_l hvn_w20_l4, 4 outputs of 16 and  13617     0.114, 0.158, 0.211, 0.339    0.130, 0.176, 0.232, 0.369    0.091, 0.127, 0.172, 0.280
                a reference, 5 rows
pair_p_s        hvp_w10_l2, 2 + 2 units          480.8     0.009                         0.009                         0.008
pair_p_m        hvp_w10_l2, 4 + 4 units          853.5     0.014                         0.014                         0.013
pair_p_l        hvp_w20_l5, 2 + 2 units          1277.2    0.016                         0.017                         0.014
pair_long_s     hvn_w3p5_l14, 2 + 2 units        1161.8    0.006                         0.007                         0.005
pair_long_m     hvn_w3p5_l14, 4 + 4 units        2086.3    0.005                         0.006                         0.004
pair_long_l     hvn_w7_l28, 2 + 2 units          2831.0    0.013                         0.014                         0.011
cascode_s       hvn_w10_l0p45, 2 devices of 2    284.8     no bench                      no bench                      no bench
cascode_m       hvn_w10_l0p45, 4 devices of 3    896.7     no bench                      no bench                      no bench
cascode_l       hvn_w10_l0p45, 4 devices of 6    1993.6    no bench                      no bench                      no bench
=============== ================================ ========= ============================= ============================= =============================

The outputs of mirror_cc_w20_m and mirror_cc_w20_l read low against their references, as
in mirror_cc_m and mirror_cc_l, by up to 0.369 % at ss (signed_pct of the same run), which
leaves 0.13 % of the 0.5 % limit. Those of mirror_cc_w20_s read 0.007 % and 0.008 % high
at ss.

The cascode row has no ratio row. Each cascode carries the current that its channel's
mirror output sets, and its channel amplifier holds its source at VDREF, so a difference
between the four devices moves no channel current to first order. The cascode cells are
held by DRC, by LVS against the netlist of their plan, which gives every device its drain,
gate and source and the size of every finger, by the layout check's end dummies, and by
extraction.

Resistor and capacitor arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The arrays of rppd_w0p5_l126 and cap_cmim units are signed off with the others. Every
figure below comes from ``signoff run signoff/rebar.toml`` at commit b581805 (SIGNOFF
PASS, all five planted faults caught). The rppd_array bench drives each rppd_long cell
with the voltage a unit sees in the sink: 0.25 V a unit for the bias form, 0.05 V a unit
for the divider forms and 1 V across RSET's form. Its error for a parallel section is
``|8 R(set)/R(ref) - 1|``. The cmim_array bench drives the top plate with 1 V at 1 MHz and
holds every bottom plate at 0 V through its own source, whose current gives the group's
capacitance to the top plate alone. Its error is ``|(C/n of a group)/(C/n of the cell's first group) - 1|``, held to 0.5 % at tt, ss and ff by the project's row cmim_ratio.

============== ================================ ============ ======== ============================ ============================ ============================
Cell           Contents                         Size         Area     error_pct tt                 error_pct ss                 error_pct ff
                                                (um)         (um2)    (%)                          (%)                          (%)
============== ================================ ============ ======== ============================ ============================ ============================
rppd_long_s    1 + 3 units in series, the bias  18.4 x 54.2  998.7    0.0005                       0.0005                       0.0006
               resistor's form
rppd_long_m    10 + 2 units in series           42.9 x 55.2  2368.9   0.0055                       0.0051                       0.0060
rppd_long_l    20 + 4 units in series, the      79.6 x 56.2  4476.2   0.0075                       0.0069                       0.0082
               sink's divider
rppd_long_p    1 unit and 8 in parallel,        33.7 x 52.2  1760.9   0.0137                       0.0126                       0.0150
               RSET's form
cmim_array_s   2 + 2 units in 2 rows            68.9 x 71.2  4905.7   0.0023                       0.0021                       0.0025
cmim_array_m   1 + 4 units in 1 row             118.7 x 53.4 6338.6   0.027                        0.024                        0.029
cmim_array_l   1, 1, 2, 4, 8 and 16 units in    170.9 x      18252.1  0.044, 0.141, 0.110, 0.119,  0.040, 0.128, 0.101, 0.108,  0.048, 0.156, 0.123, 0.132,
               4 rows (C, B0 to B4)             106.8                 0.135                        0.123                        0.149
============== ================================ ============ ======== ============================ ============================ ============================

The rppd_w0p5_l126 unit reads 64.16 kohm at tt, 69.89 kohm at ss and 58.93 kohm at ff
(long_unit_kohm), and a cap_cmim unit with its share of wiring 298.4 fF, 327.7 fF and
269.1 fF (unit_ff, the first group of cmim_array_s). The figures for cmim_array_l are
B0 to B4 against the single unit C at the centre. Besides its MIMs, each group couples to
the top plate through its plate edges and wiring, 2.68 fF for C and 2.25 to 2.55 fF a
unit for the other groups in the extracted netlist
(``signoff extract signoff/rebar.toml cmim_array_l``). C therefore reads highest, and the
difference is the largest share of the unit at ff, where the MIM is smallest. The frame
of dummies costs most in the small cells: cmim_array_s holds 4 units in 16 places.

rppd_long_l is the sink's RDIV, 24 units or 1.54 Mohm at tt, in 4476 um2. The issue
behind these cells hoped for a few hundred square micrometres, which rppd cannot give. At
the unit's 254 ohm a square (64.16 kohm over 252 squares), 1.54 Mohm takes 6050 squares,
and at the kit's narrowest rppd, 0.5 um (Rppd.a), the bodies alone cover 1510 um2. The
arms of a unit stand 0.36 um apart and the units 0.84 um apart, so the bodies fill half
of the row, and the heads, the two dummies, the Metal2 tracks and the tie strip with its
bus bring the cell to 4476 um2. A divider of a few hundred square micrometres would need
a poly resistor of a higher sheet resistance, such as rhigh, while the sink's netlist
names rppd.

The sink's cells
~~~~~~~~~~~~~~~~

``make`` also tiles every cell of the sink's own table, sink4/sink4.cells, into build/mag
and writes its LVS netlist into build/spice, beside the library's cells. ``make
check-layout`` checks them, and signoff/rebar.toml lists them for DRC, LVS and extraction.
They have no ratio bench, because the library's cells of the same families and fingers
are measured already. Five of them hold exactly the entry of a library cell under another
name, given in brackets, and have its area. Every area below comes from ``signoff run
signoff/rebar.toml`` in the clean-clone run of ``bash .ci/run`` at commit ea04ab7, which
printed ``SIGNOFF PASS rebar: 6 passed; not applicable: lef, rebuilt, goals`` with all
seven planted faults caught. In the same run ``tclsh tests/all.tcl`` passed its 837 tests
and ``make check-layout`` passed the 54 cells.

================ ========== ============================================== =========
Cell             Family     Contents                                       Area
                                                                           (um2)
================ ========== ============================================== =========
sink4_array      mirror_cc  hvn_w20_l4, 4 outputs of 16 and a reference,   13969.0
                            5 rows (mirror_cc_w20_l)
sink4_cascodes   cascode    hvn_w10_l0p45, 4 devices of 6, 2 mA tracks     2801.4
sink4_input      pair       hvp_w20_l5, 2 + 2 units (pair_p_l)             1277.2
sink4_load       pair       hvn_w7_l28, 2 + 2 units (pair_long_l)          2831.0
sink4_amp_p      cascode    hvp_w20_l5, tail 1 and source 3                1316.8
sink4_amp_n      cascode    hvn_w20_l4, second 1                           517.4
sink4_ar_p       cascode    hvp_w20_l5, tail 1 and source 10               3100.6
sink4_ar_n       cascode    hvn_w20_l4, second 4                           1029.1
sink4_miller     cmim_array cmim_w14_l14, 8 units in 2 rows                7226.8
sink4_miller_ref cmim_array cmim_w14_l14, 12 units in 3 rows               9033.5
sink4_rnull      rppd_array rppd_w0p5_l126, 1 unit                         464.0
sink4_rset       rppd_array rppd_w0p5_l126, 8 units in parallel            1539.7
sink4_rdiv       rppd_array rppd_w0p5_l126, 20 + 4 units in series         4476.2
                            (rppd_long_l)
sink4_rbias      rppd_array rppd_w0p5_l126, 3 units in series              802.1
sink4_bias_n     cascode    hvn_w20_l4, m1 1 and m2 1                      745.6
sink4_bias_p     cascode    hvp_w20_l5, m3 1 and m4 1                      878.2
sink4_switch_n   cascode    hvn_w10_l0p45, 10 devices of 1, with a p+ tie  1273.2
                            row over its fingers
sink4_switch_p   cascode    hvp_w10_l2, inv 1 and pbias 1                  337.2
sink4_weak       cascode    hvp_w0p5_l100, pull 1                          3121.6
================ ========== ============================================== =========

The areas of the table add up to 56741 um2. Each of the four channel amplifiers places
sink4_input, sink4_load, sink4_amp_p, sink4_amp_n and sink4_miller (13169.3 um2), and the
reference amplifier places sink4_input, sink4_load, sink4_ar_p, sink4_ar_n, sink4_rnull
and sink4_miller_ref (17735.5 um2). The bias block places sink4_bias_n, sink4_bias_p,
sink4_rbias and sink4_weak, and the top cell places sink4_array, sink4_cascodes,
sink4_rset, sink4_rdiv and both switch rows. As sink4/sink4.spice places them, the sink's
cells take 100357 um2 before wiring and guard rings.

sink4_weak holds a single device but is larger than the cascode row of 26 fingers,
because its finger and both dummies are 101.4 um long. Its row is 304.2 um long, so the
floorplan must give it a long edge. Six of the sink's NMOS rows have a second tie row
under rule LU.b (see Wiring).
