Platform and routed block
=========================

The library comes with a platform for OpenROAD-flow-scripts, ``gbhv``, so that you can place and route a block of gbhv cells with the flow in ``$FLOW_HOME``. The block ``fanout`` in ``blocks/fanout`` is routed with it on every build. It proves that the cells abut, take taps and fill, and route in a real block, and signoff's routed check reads its final database and GDS.

The platform
------------

``platform/gbhv`` holds the files written for this library. ``make platform`` copies them to ``build/platform/gbhv`` with ``platform/assemble.sh`` and adds the views of the build there. Nothing of ``$FLOW_HOME`` is copied. Point the flow at the copy with ``PLATFORM=gbhv`` and ``PLATFORM_DIR=build/platform/gbhv`` (an absolute path).

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - File
     - Contents
   * - config.mk
     - the flow variables: views, corners, site, tap and fill cells, routing layers, supplies
   * - lef/gbhv.tlef
     - the kit's technology LEF (sky130_fd_sc_hd__nom.tlef from ``$PDK_ROOT``) with the site ``gbhv`` (0.48 x 4.07 um) added at run time
   * - lef/gbhv_merged.lef, gds/, lib/
     - the cell LEF, GDS and Liberty of the five library cells from ``build/``, added at run time
   * - make_tracks.tcl
     - li1, met1 and met2 tracks at x = 0.24 + 0.48 k and y = 0.185 + 0.37 k um; met3 to met5 from the technology LEF
   * - pdn.tcl, supplies.tcl
     - VPWR and VGND with the wells tied to them, met1 follow-pins 0.48 um wide on the rails, met4 straps every 27.6 um and met5 straps every 24.42 um, 1.6 um wide, with pins on met5
   * - tapcell.tcl
     - gbhv__tap_2 at both ends of every row and every 28 um between them, staggered by 14 um from row to row
   * - setRC.tcl, fastroute.tcl
     - wire RC taken from the technology LEF, and routing on met1 to met5 (clock nets from met2)
   * - platform.tcl
     - lets the resizer use gbhv__clkbuf_8 as its buffer (see below)
   * - gbhv.lyt
     - KLayout technology for the final GDS, with the LEF/DEF layer map of li1 to met5 and their vias; pin shapes go to both the pin (16) and the drawing (20) datatype

Select the corner with ``CORNER`` (``TT``, ``SS`` or ``FF``; the default is ``TT``). Fill is ``gbhv__fill_1``, which fills every gap because all cells are whole sites wide. The library has no tie cell yet, so the platform sets ``SKIP_REPAIR_TIE_FANOUT``.

Keeping the netlist
-------------------

The flow changes a netlist unless it is told not to. Timing-driven placement calls ``remove_buffers``, and the repair steps resize cells and buffer long nets. A hand-built clock tree must keep every instance, so ``fanout`` sets ``GPL_TIMING_DRIVEN`` to 0 and ``DONT_BUFFER_PORTS`` to 1, and its ``PRE_FLOORPLAN_TCL`` marks every net and instance dont-touch. Do the same in a block of your own where the netlist is the design.

Four settings of the platform and the block work around the flow's behaviour with this library. Each was found when the block was first run:

- ``global_connect`` skips dont-touch instances. The block therefore connects the supplies (``supplies.tcl``) before it marks the instances. Without that, the logic cells had no supply pins in the database and LVS failed.
- The resizer leaves out every cell whose name contains "clkbuf", and the library has no data buffer yet, so every repair step stopped with "no buffers found". ``platform.tcl`` sets the resizer's clock-buffer name pattern to one that no cell matches, each time a stage loads its design. Drop it when ``buf_2`` and ``buf_4`` are in the library.
- Clock tree synthesis crashed when it walked down the hand-built tree into the inverters. ``fanout`` names the input net as the only clock root (``CTS_ARGS = -clk_nets clk``), which has one sink, so no tree is built.
- With an ideal clock, no pin of ``fanout`` has a slew check. The flow's metric report then read an undefined slew limit, which failed the CTS stage on two threads and passed on eight. The constraints propagate the clock.

The block fanout
----------------

``fanout`` is a structural netlist of a clock fan-out tree. The input ``clk`` drives one ``gbhv__clkbuf_16``, which drives four ``gbhv__clkbuf_8``, one for each side of the die. Each of those drives four ``gbhv__inv_4``, and each ``gbhv__inv_4`` drives one ``gbhv__inv_1`` and one output, so ``clk_out[15:0]`` are in phase with ``clk``. The pins are fixed by ``io.tcl``: ``clk`` at the middle of the left side, and four outputs spread along each side, so that each branch net spans the die. The constraints give a 10 ns clock on ``clk``.

.. image:: fanout.png
   :width: 100%

The picture shows the routed GDS with wells, diffusion, poly and the metal stack. The taps are the small squares at both ends of each row and in the staggered columns, the purple columns are the met4 straps, and the long met2 and met3 wires are the root and branch nets. It was drawn with ``make picture``, which runs::

    klayout -zz -rd gds=build/block/results/gbhv/fanout/base/6_final.gds -rd out=doc/fanout.png \
      -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp -r scripts/layout_picture.py

Run the block with::

    make block        # the platform, then the flow in build/block
    make blockcheck   # instances and taps of build/block/.../6_final.def
    signoff run signoff/gbhv.toml --only routed

The table gives the figures of the run named below it. The instance count is signoff's ``routed_instances``; the areas and the wire length come from the flow's ``6_report.json`` and ``5_2_route.json`` in ``build/block/logs/gbhv/fanout/base``.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - instances, all
     - 2681
   * - gbhv__clkbuf_16, gbhv__clkbuf_8, gbhv__inv_4, gbhv__inv_1
     - 1, 4, 16, 16
   * - gbhv__tap_2
     - 90
   * - gbhv__fill_1
     - 2554
   * - die (um)
     - 86.40 x 85.47 (7384.6 um2)
   * - core (um)
     - 76.80 x 77.33, 19 rows of 160 sites (5938.9 um2)
   * - cell area without fill
     - 949.5 um2 (16.0% of the core)
   * - wire length after detailed routing
     - 494 um (met1 94, met2 245, met3 154), 133 vias
   * - router violations
     - 0

These figures come from a run of ``make block`` on eight cores with the cells of commit 1c29c54. The flow is seeded (``OR_SEED = 1``), and the fresh-clone CI run of commit ed59a80 on two cores, in which ``make block`` took 67 s, wrote the same final DEF.

The instance check
------------------

``blocks/check_block.py`` reads the routed DEF and fails on any instance of the netlist that is removed, added or resized; taps and fill that the flow adds are allowed. It also holds the tap policy of the row template: every row has taps, the first within 14 um of the row start, the last within 14 um of the row end, and at most 28 um between the left edges of neighbouring taps. The flow's default of ``tapcell -distance 14`` alone put taps 28 um apart with the stagger, but left the first tap of every other row 27.84 um from the row start, so the platform also places a tap at each row end.

The planted fault ``block_without_dont_touch`` (``tests/faults/block_without_dont_touch.patch``) runs the flow with timing-driven placement and no dont-touch. In the fault run of signoff at commit 1c29c54, the flow removed the ``gbhv__clkbuf_16``, the four ``gbhv__clkbuf_8`` and the 16 ``gbhv__inv_4``, put 16 ``gbhv__inv_4`` back under new names and let CTS add three ``gbhv__clkbuf_8``, and ``make blockcheck`` reported 40 problems. The fault is judged by ``make blockcheck`` alone. At commit 13bfe0d, with a ``gbhv__clkbuf_8`` as the root, the flow removed only two buffers, and signoff's routed check did not catch the fault, because the block still used every cell.
