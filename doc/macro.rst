The clock fan-out macro
=======================

gbhv__clkfan_16 takes one clock and drives 16 balanced outputs. It is a stack of identical tiles with a root tile in the middle, built from the library's own cells: the input clkbuf_8 drives four mirrored pairs of clkbuf_8, and each pair drives four clkbuf_16. Every path from CLK to an output passes the same three stages and the same length of wire. The root and branch buffers run from a quiet supply, VPWRQ, which joins the drivers' supply VPWR at one point through four metal3 resistors, as the kit's VDDIO and VDDIO_Q pads are split (*Changes in support of correctly reading and extracting the SkyWater I/O cells*, item 1).

The macro is 48.96 um wide and 89.54 um tall (22 rows of 4.07 um), and its LEF is ``lef/gbhv__clkfan_16.lef`` (CLASS BLOCK).

.. image:: clkfan_16.png
   :width: 60%

The picture is drawn from the built GDS with ``make macro-picture`` (``scripts/layout_picture.py``). The trunk runs up the left side, the outputs leave on met3 at the right edge, and the met4 supply straps cover both row ends.

Ports
-----

=============  =========  =====  ===============================================================
Port           Direction  Layer  Place
=============  =========  =====  ===============================================================
CLK            input      met3   left edge, 0.6 um long, to the root tile's input buffer and diode
CLKOUT[15:0]   output     met3   right edge, 0.6 um long, numbered up the stack
VPWR           power      met4   two straps 1 um wide over the height of the rows, at both row ends
VGND           ground     met4   two straps 1 um wide over the height of the rows, at both row ends
=============  =========  =====  ===============================================================

Each tile drives four outputs. Tile t gives CLKOUT[4t] and CLKOUT[4t+1] from its bottom row (left and right driver) and CLKOUT[4t+2] and CLKOUT[4t+3] from its top row. Tiles 0 and 1 lie below the root tile and tiles 2 and 3 above it.

The load that the benches of the specification put on every output is 100 fF, and the input is a 100 MHz clock with 200 ps edges (signoff/clkfan.limits.toml). The figures of doc/skew_dcd.rst hold for a linear ramp with equal 200 ps edges (20 to 80%) from an ideal source. The distortion follows the rate and shape of the edges at CLK: a gbhv__clkbuf_8 driving CLK gives more than the 8 ps target at sf_025C_3v30, and faster edges, such as those of a gbhv__inv_4 on CLK, take it past the 15 ps limit there.

Building it
-----------

You build the macro and its views with::

    make macro          # gridbuffer macro build --outputs 16
    make macro-extract  # the netlist with wiring resistance, build/macro/gbhv__clkfan_16.spice
    signoff run signoff/clkfan.toml

``gridbuffer macro OUT --outputs N`` writes these views under OUT:

====================================  =============================================================
Path                                  Contents
====================================  =============================================================
gds/gbhv__clkfan_N.gds                the signed-off layout
mag/gbhv__clkfan_N.mag                the same in Magic's types, with the tile and root cells
lef/gbhv__clkfan_N.lef                the abstract, committed in lef/ for N = 16
manifest/gbhv__clkfan_N.json          every device drawn, the four metal3 resistors with W and L
gds/gbhv__clkfan_N_halo.gds           the macro with row cells against all four sides
gds/gbhv__clkfan_N_cut.gds            the macro without its resistor bodies, for extraction
====================================  =============================================================

N must be 8 times a power of two, because a tile holds four outputs and the trunk splits in two at every level. N = 16 is signed off. Larger trees build (``gridbuffer macro OUT --outputs 64``) and are not signed off. The 64-output macro passed signoff's drc, and its lvs against a schematic written for that one run and not kept, at the commit that added this sentence.

Tiles
-----

A tile is four rows high (16.28 um) and 90 sites wide (43.2 um). Rows 0 and 2 are flipped, so rows 0 and 1 share VGND, rows 1 and 2 share VPWRQ, and rows 2 and 3 share VGND. Adjacent tiles share the VPWR rails at their edges.

=====  ======  =========================================================================
Row    Supply  Contents, left to right (sites)
=====  ======  =========================================================================
3      VPWR    tap, clkbuf_16 mirrored, tap (44), clkbuf_16, tap
2      VPWRQ   tap, fill, tap (32), clkbuf_8, tap (56), fill, tap
1      VPWRQ   tap, fill, tap (32), clkbuf_8, tap (56), fill, tap
0      VPWR    tap, clkbuf_16 mirrored, tap (44), clkbuf_16, tap
=====  ======  =========================================================================

The two clkbuf_8 in rows 1 and 2 are a mirrored pair with joined inputs and outputs. Their inputs are joined on met2 at x = 16.56 um in the tile, where the trunk arrives at the tile's centre height. Their outputs are joined on a met2 line on the tile's vertical centre line (x = 21.6 um), which runs up and down to a met1 bar in rows 0 and 3. Each bar reaches the inputs of the two clkbuf_16 of its row, which face each other across the centre tap, so the four final drivers of a tile see the same wire. The taps keep every cell within 14 um of a tap, as the tap policy of the library asks.

Each output leaves its driver at the middle of the driver's met1 output spine. The left driver's wire runs right on met3 to just short of the centre line, jogs up on met2 by 0.7 um and runs on to the right edge. The right driver's wire runs left to just past the centre line, jogs up by 1.74 um and runs back to the right edge. Its run to the edge starts 1.04 um further right than the left driver's, and its longer jog makes that up, so every output's wire is 39.135 um long from its driver's output via to the macro's edge. Row 3 is the mirror image of row 0.

The root tile has the same rows. Its row 1 holds the input clkbuf_8 and the input diode, and its other rows hold taps and fill.

Input diode
-----------

CLK carries an antenna diode to VGND, because its met3 runs over long distances to thick-oxide gates. It is a sky130_fd_pr__diode_pw2nd_11v0, an N+ diffusion of 1.2 x 0.75 um (0.9 um2, 3.9 um of perimeter) in the substrate, with the kit's diode marker (GDS 81/23) drawn exactly over it. It sits in the nFET zone of the root tile's row 1, at sites 14 to 17, in a cell of its own (gbhv__clkfan_16_diode) that is a four-site fill cell with the diffusion added, so the row's nsdm, hvi and hvntm cover it as they cover the nFETs. Its contacts are strapped on li1 to the height of the input buffer's pin, where a via stack lands on CLK's met3 wire, 9.96 um from the macro's left edge.

The schematic gives the diode in the root subcircuit (``XD0 VGND CLK sky130_fd_pr__diode_pw2nd_11v0 area=0.9 perim=3.9``), and the manifest lists it with ``area_um2`` 0.9 and ``perimeter_um`` 3.9. Magic's resistance extraction of the cut view handles the diode, so the macro keeps ``parasitics = "rc"`` and needs no C-only fallback. The extracted netlist gives the diode's area and perimeter in the model's units, um2 and um, which are the values in m2 and m times 1E12 and 1E6, and ``make netcheck`` fails a diode whose figures are not the drawn ones in those units. The fault ``tests/faults/unscaled_diode.patch`` makes ``char/macro_rc.py`` write the diode line without those factors, as Magic did before the kit's fix (*Changes in support of correctly reading and extracting the SkyWater I/O cells*, item 6), and signoff's faults check requires ``make netcheck`` to fail on it and to print the diode's extracted and drawn values.

Trunk
-----

The trunk is a binary tree. Its vertical runs are met2 columns in a channel left of the rows, one column for each level of the tree, and its jogs are met3. The root's output goes to the first column at the root tile's centre height, each run splits at the midpoint of the tiles it feeds, and the last runs end at the tiles' centre heights, where a met3 feed goes to the pair's input. The tile pitch is uniform, so every path from the root's output to a pair's input is 76.005 um long for 16 outputs. The generator's unit tests (tests/unit/clkfan_test.cpp) compare the lengths of every output wire and every trunk path as drawn, for 16, 64 and 128 outputs.

No driver sees more than 8 inputs. The root of the 16-output tree drives four pairs (8 inputs), a pair drives four clkbuf_16, and a larger tree adds a buffered trunk level of clkbuf_8, equal on every path. The plan and its checks are in ``src/macro/plan.cpp``, and ``gridbuffer plan N`` prints it. ``benches/tree_plan.py`` estimates each plan's insertion delay at ss from the stage delays of the committed Liberty (ctest ``tree_estimate``):

=======  ==============================================  =========  ===========  =========================
Outputs  Stages                                          Insertion  Bench stop   CI minutes of 35 bench runs
=======  ==============================================  =========  ===========  =========================
16       clkbuf_8, 4 clkbuf_8 pairs, 16 clkbuf_16        1.240 ns   8.21 ns      15.9
64       clkbuf_8, 4 clkbuf_8, 16 pairs, 64 clkbuf_16    1.614 ns   8.58 ns      66.7
128      clkbuf_8, 8 clkbuf_8, 32 pairs, 128 clkbuf_16   1.766 ns   8.74 ns      135.5
=======  ==============================================  =========  ===========  =========================

The estimate leaves out the trunk's wire, which the benches of the extracted macro measure. The 16-output tree is within the 1500 ps insertion limit of its specification. A tree of 64 or 128 outputs is not: it needs its own insertion row of about 1.7 ns, or a final stage that drives its load faster than clkbuf_16, and its 35 bench runs would take 67 to 136 minutes of two-core CI, past the 60-minute budget. How a larger tree is judged is decided with the release that adds it.

A buffered trunk level puts its clkbuf_8 in row 1 of the tile just above the branch point, left of the pair. That tile is drawn as a second tile cell, ``gbhv__clkfan_N_trunk_tile``.

Supplies
--------

==========  ============================================================================
Net         Wiring
==========  ============================================================================
VPWR        met1 rails of rows 0 and 3; met2 and met4 straps at both row ends, joined at every VPWR rail
VGND        met1 rails between rows 0 and 1 and between rows 2 and 3; met2 and met4 straps at both row ends
VPWRQ       met1 rails between rows 1 and 2; one met2 strap at the left row ends
==========  ============================================================================

The met4 straps are the VPWR and VGND pins, so your power grid can reach them from met4 or met5. Each is tied to the met2 strap below it at every rail of its net by a met3 patch beside the rail.

VPWRQ feeds only the root and branch buffers. It joins VPWR at one point, in the root tile's row 0 beside the left VPWR strap, through four met3 straps 0.5 um wide, each crossed by the kit's metal3 resistor marker (GDS 70/13) over 0.6 um. Extraction gives four sky130_fd_pr__res_generic_m3 devices between VPWR and VPWRQ. The drivers' current flows from the VPWR pins into the VPWR straps and rails and never through the quiet rails. VPWRQ is labelled for LVS, on its strap at the joint, and it is no LEF pin, because a second source on VPWRQ would push large currents through the straps. VGND is shared by both supplies, because two grounds that both tap the substrate are shorted in extraction.

``make markers`` (``char/marker_check.py``) compares each resistor of the netlist with the kit's sheet resistance times L/W. The kit's tt library gives 0.046 ohm per square, so the hand value is 0.0552 ohm. ngspice gives 0.0581 ohm at 27 C, 5.3% more, because the model narrows the strap by 0.0125 um on each side. The check fails a resistor outside 10%.

Halo
----

The LEF boundary lies 2.69 um outside the outermost n-well on the left and right and 3.77 um at the bottom and top, at least the 2.3 um that keeps a VPWR row cell placed against the macro from merging its well with the quiet well (*Design review of the architecture*, row 11). The test cell gbhv__clkfan_16_halo places the macro with row cells against all four sides: a row below and a row above with a tap and an inv_1, and on each side a column of rows of a tap and fill, with an inv_1 against the macro level with the root tile's quiet rows. All its rows are tied to the macro's VPWR and VGND, so a merged well would short the four resistors. It passes drc and lvs under signoff/clkfan.toml.

Extraction
----------

The macro is signed off on a netlist with wiring resistance. Magic 8.3.629, which signoff runs, stops with a segmentation fault in its resistance extraction of the macro (``extresist``, in ``ResNodeAddDevice`` with no node) because of the metal3 resistor devices; the same fault is reported upstream for metal resistors of another kit (RTimothyEdwards/magic, issue 528). The layout without the markers extracts in about 3 s. ``make macro-extract`` therefore builds the netlist in three steps:

1. ``signoff extract char/macro/cut.toml`` extracts the cut view (the macro without the met3 under the markers, with VPWRQ as a port) with wiring resistance, against the schematic ``char/macro/gbhv__clkfan_16_cut.spice``.
2. ``signoff extract char/macro/c_only.toml`` extracts the whole layout without wiring resistance, which gives the four resistors as Magic sees them.
3. ``char/macro_rc.py`` puts the four resistors between the cut view's VPWR and VPWRQ ports and makes VPWRQ an inner node. It fails unless it finds exactly as many resistors as the manifest lists, each between VPWR and VPWRQ with its W and L.

signoff/clkfan.toml names the result as the macro's ``extracted`` netlist, so signoff's pex check matches it with the schematic and compares its capacitance with Magic's. It holds 984 transistors, the input diode, 13,787 wiring resistors and 862 fF of wiring capacitance (``signoff run signoff/clkfan.toml``, pex). The resistors join the VPWR port node, which Magic places at a VPWR label in the middle of the straps, about 6 um above the joint. The netlist therefore leaves out about 0.2 ohm of strap that the quiet supply shares with the drivers in the layout. ``make netcheck`` compares the netlist with the manifest, resistors included.

Sign-off
--------

``signoff run signoff/clkfan.toml`` judges the macro and its halo test cell. The schematic ``cells/gbhv__clkfan_16.spice`` is written by hand as root, branch and tile subcircuits of the library cells and the four resistors. drc, lvs, pex, lef and the committed LEF pass. The fault ``tests/faults/removed_m3_marker.patch``, which leaves one marker out so that its strap shorts VPWRQ to VPWR, must fail lvs, and the fault ``tests/faults/unscaled_diode.patch`` must make ``make netcheck`` fail. The specification's rows (skew, distortion, insertion and output transition, at five corners and over 30 mismatch samples) are simulated on the extracted netlist with ``benches/tree.sp``, as doc/skew_dcd.rst describes.
