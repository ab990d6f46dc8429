Design review
=============

This table lists the failing cases found in the plan of gridbuffer, with the fix for each case and the check that covers it. Rows 1 to 10 come from *Design review of the architecture*. Rows 11 and 12 come from a second review of the plan (issue 7), and row 13 was found while the first three cells were built. Row 14 comes from the later probes of *Design review of the architecture*, rows 15 and 16 were found while inv_4, clkbuf_8 and the extracted-netlist check were built (issue 3), rows 17 to 19 while the characteriser was built (issue 4), rows 20 to 24 while the platform and the routed block were built (issue 5), rows 25 to 28 come from the probes after the first five cells and the review of the macro plan in *Design review of the architecture*, with the repair issue that followed (issue 13), row 29 from the cells' wiring resistance (issue 14), rows 30 to 32 from the clock buffers' extracted path, its mismatch and the wiring of clkbuf_16 (issue 15), rows 33 to 36 from the review of the last leaf cells in *Design review of the architecture* (its rows 25 and 26) and the repair issue that followed (issue 22), rows 37 to 39 from the macro's layout (issue 16), row 37 being row 19 of *Design review of the architecture*, and rows 40 to 44 from the input diode and the benches of the specification (issue 17), which also settle rows 6, 10, 15 and 17 of *Design review of the architecture*, row 45 from the buffers' Verilog models (issue 37) and row 46 from the documents' corrections (issue 38). You can repeat the checks named here with ``signoff run signoff/gbhv.toml`` and, for the macro, ``signoff run signoff/clkfan.toml``. When a row's test belongs to a part that is not built yet, the last column says so and names that part. Heights (y) are measured from the VGND edge of an unflipped cell, and rows of ``gbhv__abut_array`` are counted from 0 at the bottom. Positions in the array are given as (x, y) in um.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - An hvntm shape drawn around each N+ diffusion stops 0.005 um inside the cell edge. Abutted cells then leave gaps of 0.01 um (inv_1 beside inv_1), 0.49 um (inv_1, fill_1, inv_1) and 2(y - 0.185) um across a shared VGND rail, where y is the height of the lowest N+ diffusion. All are under the 0.7 um of hvntm.2, and only the KLayout deck reports them because Magic rebuilds hvntm.
     - high
     - Each row cell, fill_1 included, has one hvntm band from y = 0.35 um to 1.47 um, which is 0.185 um above the top of the N+ diffusion (0.535 to 1.285 um). The band runs 0.11 um past each side edge, so a lone fill_1 still has a 0.70 um band and the bands of neighbours overlap. gbhv__tap_2 has no band and is two sites wide.
     - drc on the single cells and on gbhv__abut_array, and abutment. The fault hvntm_inside_cell (abutment) ends the band at the side edges. Run that way, abutment failed hvntm.1 on fill_1 between two taps and drc failed hvntm.1 in the array.
   * - 2
     - With the n-well stopped at the side edges, a cell at the end of a row has 0.19 um of well around its MV P diffusion and MV N-tap, against the 0.33 um of diff/tap.17 and diff/tap.19.
     - high
     - The n-well runs from y = 1.625 um to 4.37 um and 0.19 um past both side edges, and hvi covers it. Neighbours and rows that share VPWR merge their wells.
     - drc on the single cells and on gbhv__abut_array. The fault well_inside_cell (drc) stops the well at the side edges. Run that way, Magic reported diff/tap.17 and diff/tap.19 in each cell. Signoff's routed check runs DRC on the routed block fanout, whose 38 row ends each hold a tap.
   * - 3
     - ORFS with default settings runs remove_buffers in timing-driven placement, and its repair steps delete buffer instances and resize inverters. The routed block then no longer uses all the row cells.
     - high
     - The block sets GPL_TIMING_DRIVEN to 0 and applies set_dont_touch to every instance in PRE_FLOORPLAN_TCL.
     - ``make blockcheck`` (``blocks/check_block.py``), which compares the routed instance list with the netlist, and signoff's routed check. The fault block_without_dont_touch (``make blockcheck`` says removed) runs the flow with timing-driven placement and no dont-touch; the flow then removed every buffer and every inv_4 of the netlist (two of five buffers when the root was a clkbuf_8). See doc/block.rst.
   * - 4
     - A buffer path balanced for equal rise and fall at tt shows about +20 ps of duty-cycle distortion at sf and -20 ps at fs in a lumped probe, because the first inverter's switching point moves by about 127 mV between the skewed corners. The first sizing (pFET twice the nFET) gives over 50 ps at tt. Either way the 15 ps limit fails.
     - medium
     - The clock cells are sized for the smallest worst-case distortion over all five corners, on schematics, before clkbuf_8 is drawn. The limit stays, and a miss after three recorded attempts is listed.
     - The five-corner schematic study in doc/sizing.rst. The first sizing gave 55.5 ps at tt and 76.6 ps at sf. The chosen sizing gives at most 4.7 ps at any corner (-4.7 ps at ss) with the kit's ngspice settings, from ``benches/sizing/sizing.py --only chosen``. The trim on the extracted path is row 30, and the dcd rows of the extracted macro give at most 5.9 ps at any corner (doc/skew_dcd.rst).
   * - 5
     - The planned stretch row for the quiet supply put ripple on VPWR. Because all final drivers sit on VPWR, skew moves the same with or without the split, even with the marker fault planted. A separate source on VPWRQ would drive about 29 A through the 12 mohm straps.
     - medium
     - VPWRQ is an internal net joined to VPWR at a star point beside the VPWR pin, and it has no LEF pin. The stretch row is dropped until a second layout with the branch stages on VPWR can be compared.
     - signoff's lvs of the macro, with VPWRQ labelled and no port, and the fault tests/faults/removed_m3_marker.patch (rows 37 to 39).
   * - 6
     - One 40 ns transient of a stand-in macro netlist (820 devices, lumped C) took 57 to 76 s. Five corners and 30 mismatch samples then cost about 2,600 s of one thread (22 minutes on 2 cores), which takes CI past its 60-minute budget.
     - high
     - The bench starts from the DC operating point and measures only the second clock period (about 15 ns). Characterisation drives one cell copy per load, so a 7 by 7 table costs 7 transients.
     - ``.ci/run`` prints the time of each step, and ``make test`` the time of its own steps. On two cores, ``.ci/run`` on a fresh clone of commit 13bfe0d took 588 s: 24 s to build the generator and cells, 16 s for the unit tests and 546 s for ``make test``, of which the characterisation of five cells at three corners took 83 s, the routed block 37 s and the ten planted faults 324 s. With the same decks, the characterisation took 112 s at commit bddae8c and 154 s at ce96703, so the load on the machine moves it by up to a factor of two. At commit 3bba3ce, with the faults compiled through ccache, ``.ci/run`` took 641 s on two cores: 56 s for the generator and cells, 40 s for the unit tests and 542 s for ``make test``, of which the characterisation took 177 s, the routed block 64 s and the nine faults 159 s. The macro bench time comes with the benches.
   * - 7
     - clkbuf_16, the macro with its supply split, the diode, two faults and two full verification passes do not fit one issue of three hours.
     - medium
     - The work is split into separate issues for clkbuf_16, for the macro with its split and the marker fault, and for the diode with its fault and the benches.
     - No test applies. The split shows in the issue list.
   * - 8
     - One root that drives all branch inputs gives 1.85 to 1.91 ns of insertion delay at ss for 128 outputs in a lumped probe, over the 1500 ps limit, for the larger trees of the next release.
     - medium
     - No driver sees more than 8 inputs. A larger tree gets another buffered level, equal on all paths. That tree still comes to about 1.6 ns at ss for 64 or 128 outputs (row 20 of *Design review of the architecture*), so a larger tree gets its own insertion row, and doc/macro.rst gives the estimate for each size.
     - The plan's checks in tests/unit/plan_test.cpp (fan-out, stages and trunk length at 16, 64 and 128 outputs, each with a hand-built faulty plan that names the driver or path), the ctest ``tree_estimate``, which prints each plan's insertion estimate at ss, and the lengths of every output wire and trunk path as drawn in tests/unit/clkfan_test.cpp.
   * - 9
     - The corner table claimed high and low R and C wiring corners, but the kit's res and cap settings move only device-model parameters and leave extracted capacitors at nominal.
     - medium
     - No wiring corner is claimed, and extraction is at nominal.
     - The corner table in signoff/clkfan.limits.toml and signoff/gbhv.limits.toml, which gives process, supply and temperature only.
   * - 10
     - A C-only extraction, which the kit suggests for cells with diodes, leaves out the trunk's resistance, so the skew row cannot see it.
     - medium
     - The macro is extracted with "rc". If Magic fails on the diode, "c" is used, the fallback is written down, and an Elmore bound checked against one ngspice run covers the trunk.
     - signoff's pex check of the macro on its netlist with wiring resistance (13,787 resistors, the input diode included), which ``make macro-extract`` builds because Magic fails on the metal3 resistors (row 38). Magic's resistance extraction takes the diode (row 40), so no fallback and no Elmore bound are needed, and the spec rows simulate the trunk's resistance (doc/skew_dcd.rst).
   * - 11
     - The macro's rows 1 and 2 have n-wells on VPWRQ. When a VPWR row cell is placed against the macro at its tile edge, the two wells overlap by 0.38 um and join VPWR to VPWRQ without passing the star point. Any gap under 2.38 um also breaks the 2.0 um spacing between HV n-wells, and the macro is signed off alone, so no check reports it.
     - high
     - The macro's LEF boundary must lie at least 2.3 um outside its outermost n-wells on every side. DRC and LVS are run once with row cells placed against all four sides.
     - drc and lvs of gbhv__clkfan_16_halo in signoff/clkfan.toml, the macro with row cells against all four sides, inv_1 level with the root tile's quiet rows, all on the macro's VPWR and VGND. The well clears the boundary by 2.69 um at the sides and 3.77 um at the ends (``ClkfanHalo.WellClearsTheBoundary`` in tests/unit/clkfan_test.cpp).
   * - 12
     - With hvntm bands that reach the VGND edge, two taps one site apart across a shared VGND rail leave band ends facing each other under 0.7 um apart. Drawn that way, gbhv__abut_array failed hvntm.2 at (9.84, 8.14), where the taps of rows 1 and 2 are one site apart, and hvntm.1 at (8.64, 16.28), where those of rows 3 and 4 are two sites apart.
     - high
     - The bands end 0.35 um short of the VGND edge and the N+ diffusion starts 0.535 um from it. The n-well edge moved to 1.625 um, 0.34 um above the top of the N+ diffusion.
     - drc on gbhv__abut_array, whose rows put taps level, one site apart and two sites apart across both VGND and VPWR. The fault hvntm_to_vgnd_edge (drc) draws the bands to the VGND edge.
   * - 13
     - A tap cell with full-width psdm below the well edge and nsdm above it, the reverse of the logic cells, meets the same implant of each neighbour only at a corner. KLayout reported nsdm.1, nsdm.2, psdm.1 and psdm.2 (0.38 um spacing and width) for each cell placed beside a tap.
     - high
     - gbhv__tap_2 keeps a 0.38 um strip of the row implants along both rails and draws its opposite implant as an island around each tap (P-tap from y = 0.505 to 0.915 um, N-tap from 3.155 to 3.565 um). The islands stay at least 0.38 um from the well edge, so taps of neighbouring rows can be offset by any number of sites.
     - drc on all cells and on gbhv__abut_array. The fault tap_implant_bands (drc).
   * - 14
     - A schematic probe of the root, branch and final path with the first sizing (first stages as inv_2 and inv_4, P/N ratio 2 in every stage) gave 54 ps of distortion at tt, 65 at ss, 41 at ff, 73 at sf and 35 at fs. 0.1 of P/N ratio in a first stage moved the typical figure by about 12 ps, so layout parasitics alone can undo a schematic optimum.
     - high
     - Every finger width is a parameter of the generator on the 5 nm grid. The ratios are chosen on schematics now and trimmed on the extracted path after the first layout of clkbuf_16.
     - doc/sizing.rst, which ran the first sizing again (55.5, 67.0, 41.0, 76.6 and 34.2 ps with the kit's ngspice settings) and shows how steep the optimum is: 0.05 um more on the output nFET of clkbuf_8 moves the typical figure by -30 ps. The trim on the extracted path is row 30.
   * - 15
     - The split-transistor fault splits the nFET of inv_1 along its length, not its width. Magic extracts an nfet_01v8 and an nfet_g5v0d10v5, each 0.75 by 0.25 um, one with both ends on Y and one with both on VGND. ``signoff extract`` writes no netlist for a cell that fails LVS, so the extracted-netlist check never sees the planted fault's netlist.
     - low
     - ``char/netcheck.py`` reports a split along the length as well as across the width. The case was taken from Magic's own netlist of the patched cell, with Magic's net labels replaced by the port names. LVS stays the check that catches the planted fault.
     - pytest case nc_split_length in tests/char. The fault split_hv_transistor (lvs).
   * - 16
     - A diode's scale factors cannot be judged from Magic's raw output. Magic 8.3.629 wrote the diode of a kit cell as area=4.347e+11 and perim=2.64e+06 with the kit's technology file, and as area=0.4347 and perim=2.64 from a scratch copy without the factors. A fault planted in the technology file therefore says nothing about the netlist that is characterised.
     - medium
     - The extracted-netlist check reads only build/extracted/CELL.spice, the netlist that is characterised, and wants the area in um2 and the perimeter in um within 1%. The unscaled-diode fault is planted, as planned, by rewriting the diode lines of that netlist.
     - pytest cases nc_diode_scaled and nc_diode_unscaled in tests/char, and the macro's input diode with its fault tests/faults/unscaled_diode.patch, which ``make netcheck`` must fail (row 40).
   * - 17
     - Leakage taken at ngspice's default gmin of 1e-12 S is mostly the conductance that ngspice adds at every node. gbhv__inv_1 with A high gave 10.9 pW at tt, against 0.032 pW with gmin at 1e-15 S, and the ff corner at -40 C gave about 13 pW in both states for the same reason.
     - low
     - The characteriser sets gmin to 1e-15 S for its two leakage operating points and back to 1e-12 S for the transients.
     - The leakage items of signoff's arcs check, which print the figure at both settings.
   * - 18
     - The first slew index (0.02, 0.05, 0.1, 0.2, 0.5, 1.2 and 3.0 ns) left a wide step between 1.2 and 3.0 ns. At the midpoint, 1.9 ns, linear interpolation was 56 ps off the simulated fall transition of gbhv__inv_1 at ss and 0.134 pF (3.3%), while signoff compares tables only at grid points.
     - medium
     - The slews are 0.02, 0.06, 0.2, 0.5, 1.0, 1.8 and 3.0 ns, and the loads were spread the same way. The largest error between points fell to 39 ps (2.6%) for the inverters and from 14 ps to 7.5 ps for gbhv__clkbuf_8.
     - The interpolation study in doc/characterisation.rst (``char/interpolation.py`` against ``char/midpoints.toml``).
   * - 19
     - The pin capacitance was taken at a slew index, not a slew. When the grid changed, it moved from 0.2 ns to 0.5 ns without notice.
     - low
     - The characteriser takes it at 0.2 ns by value and fails when the grid lacks that slew.
     - pytest case test_pin_capacitance_is_taken_at_0p2_ns in tests/char.
   * - 20
     - OpenROAD's ``global_connect`` skips instances marked dont-touch. With the dont-touch set first, the logic cells of fanout had no supply pins in the database, and signoff's LVS of the routed block found each cell's VPWR, VGND, VPB and VNB as nets of their own.
     - high
     - The block connects the supplies (``platform/gbhv/supplies.tcl``) before it marks the instances dont-touch.
     - The lvs item of signoff's routed check.
   * - 21
     - OpenROAD's resizer leaves out every cell whose name contains "clkbuf" when it looks for buffers. gbhv__clkbuf_8 is the only buffer of the library, so the floorplan stage stopped with "no buffers found", and so would every repair step.
     - medium
     - ``platform/gbhv/platform.tcl`` sets the resizer's clock-buffer name pattern to one that no cell matches as each stage loads its design. It goes when the library has buf_2 and buf_4.
     - ``make block``, which stops on the error.
   * - 22
     - Clock tree synthesis crashed (signal 11) when it walked the hand-built tree of fanout down into the inverters.
     - medium
     - The block gives CTS the input net alone as its root (``CTS_ARGS = -clk_nets clk``). That net has one sink, so no tree is built.
     - ``make block``, and the instance check, which fails on any instance that CTS adds.
   * - 23
     - With an ideal clock, no pin of fanout has a slew check, and the flow's metric report read an undefined slew limit. The CTS stage failed with "domain error" on two threads and passed on eight.
     - medium
     - The constraints propagate the clock through the hand-built tree, which gives every pin its slew check.
     - ``make block`` in CI, which runs on two cores.
   * - 24
     - The flow's usual ``tapcell -distance 14`` staggers taps 28 um apart but places none at the row ends. In fanout, every other row had its first tap 27.84 um from the row start, against the 14 um of the tap policy.
     - high
     - The platform also places gbhv__tap_2 at both ends of every row (``-endcap_master``).
     - The tap part of ``make blockcheck``, with pytest cases at 14 and 28 um and one DEF unit past each.
   * - 25
     - A script of the characteriser compared input capacitance, internal energy and one delay of gbhv__clkbuf_8 with hand values and a second ngspice run. Signoff's arcs check already simulates each of these kinds of figure again, so the script was a second simulation of what sign-off checks. It also kept a reduced copy of kit model data in the tests, and its fault rebuilt the Liberty in every CI run.
     - low
     - The script, its tests, fixtures, make target and fault entry are removed. The Liberty figures are judged by arcs alone.
     - signoff's arcs check, and the fault liberty_swapped_edges (arcs).
   * - 26
     - Two random-draw probes of the project's own checks (60 mutants at seed 20261220, 30 at seed 20261221) left 18 guards that no test pinned down. With one of these guards removed or changed, every test still passed, while for example a stray ``END FOO`` in a DEF hid the next ROW from the tap check, a manifest diode with a stray ``w_um`` was dropped, ``.include`` and a three-terminal transistor were accepted in an extracted netlist, a repeated measure or Liberty attribute took the later value, the sizing study read a pFET width from the wrong field, and the interpolation study extrapolated from the second interval where it should interpolate in the first.
     - medium
     - No check was wrong. A pytest case was written for each behaviour, and each was run against a copy of its script with the guard removed or changed, where it failed.
     - The cases stray_end and component_typo in tests/blocks; nc_manifest_diode_width, nc_include, nc_end_card, nc_outside_subckt, nc_three_terminals, nc_diode_area_0100 and nc_diode_perimeter_0100 in tests/char/test_netcheck.py; repeated_measure in tests/char/test_characterise.py; repeated.lib in tests/char/test_views.py; the new cases in tests/sizing, tests/char/test_interpolation.py and tests/char/test_verilog.py.
   * - 27
     - The characteriser and the sizing study ran ngspice without the kit's settings (``ngbehavior=hsa`` and ``ng_nomodcheck``), which sign-off's runs use. ``ngbehavior=hsa`` picks another model bin for an nFET exactly 0.75 um wide, so the project's figures and sign-off's came from different models at ss and ff. The falling delay of gbhv__inv_1 at 0.2 ns and 0.02 pF moved by 1.04 ps at ss, and the chosen sizing's worst distortion from -4.2 to -4.7 ps at ss.
     - medium
     - Every ngspice run of the project writes the kit's settings into its run folder's ``.spiceinit``. The Liberty files and doc/sizing.rst were made again with them. The set-up time of these decks, which hold at most 192 devices, did not change measurably.
     - tests/char/test_ngspice_init.py, which reads the settings that a stand-in ngspice finds in the run folder of each runner and compare them with the kit's own file, and the ``[[rebuilt]]`` check of the Liberty files.
   * - 28
     - The planted faults rebuilt the generator from nothing in each copy of the project, because a CMake build made for another folder is removed. On two cores the ten faults took 412 s of ``.ci/run`` at commit ce6d3c8, and each ``make cells`` build of a fault took 49 to 81 s.
     - medium
     - The generator is compiled through ccache, with the cache in ``build/ccache`` and ``CCACHE_BASEDIR`` set to the checkout, so the copy that sign-off makes carries a warm cache and compiles only the sources its patch changes. What each fault builds is unchanged.
     - The time of signoff's faults check, which ``.ci/run`` prints. On a fresh clone of commit 3bba3ce pinned to two cores, the nine faults took 159 s, against 412 s for the ten faults of commit ce6d3c8 run the same way just before. Each ``make cells`` build of a fault took 7.5 to 27.5 s, against 49 to 81 s. The longest is well_inside_cell, whose patch changes a header that four sources include. The fault block_without_dont_touch runs the flow and still takes about 60 s.
   * - 29
     - The cells were extracted with capacitance only, but their own wiring resistance is not small. Extracted rc at the middle table point at tt (0.2 ns, fourth load), gbhv__clkbuf_8's rising delay grew from 298.02 to 324.67 ps (8.9%) and gbhv__inv_4's by 7.3%. Half or more of it sat in the source connections (their contacts and 0.17 um li1 straps) and most of the rest in the gates, which a poly strap fed from one end, so the Liberty was optimistic by up to 9% and the clock buffers' trim saw no resistance.
     - medium
     - Every cell with devices is extracted, characterised and signed off with ``parasitics = "rc"``. The source straps run to the rails in li1 as wide as the drains allow, a stage with several fingers has a licon on every gate finger under an li1 bar, and its drains are joined in met1, so the output pin of inv_4 and clkbuf_8 is on met1. The rc delay at the middle point at tt is now within 3.92%, 4.59% and 4.99% of the C-only delay (inv_1, inv_4, clkbuf_8), against the project's target of 5%. No cell grew.
     - signoff's pex and arcs checks on the rc netlists, and the routed check of fanout with the met1 pins. The 5% target is measured by ``make wiring``, which CI does not run. Its figures, the three attempts and the hand check of the gate resistance are in doc/characterisation.rst.
   * - 30
     - The sizing path with the extracted gbhv__clkbuf_8 in place of its schematic (clkbuf_16 still a schematic) gave -11.8 ps of distortion at tt, -17.8 at ss, -2.0 at ff, -13.2 at sf and -10.3 at fs, against at most 4.2 ps on schematics, so ss was past the 15 ps row. With both buffers drawn and extracted rc, the schematic optimum gave -12.3, -16.2, -3.1, -15.8 and -8.8 ps, and the mean insertion delay at ss grew from 958 to 1229 ps for the rising edge.
     - high
     - Both clock buffers were trimmed on the rc-extracted path in three recorded attempts. The third (clkbuf_8 output pFET 1.175 um, clkbuf_16 first stage 0.635/1.18 um and output stage 0.45/1.2 um) gives -2.1, -3.7, 4.2, -3.2 and -1.0 ps, within the project's 8 ps target at every corner.
     - ``benches/sizing/sizing.py --extracted``, whose tables are in doc/sizing.rst with every attempt and the command that made it. CI does not run the path. The macro's dcd rows judge the distortion with the wires, at most 5.9 ps at any corner (doc/skew_dcd.rst).
   * - 31
     - The architecture's probe put mismatch at a distortion sigma of about 2 ps and a skew sigma of about 1 ps over 30 samples at tt. On the trimmed path with both buffers extracted rc, 30 samples gave a distortion sigma of 4.48 ps with its mean 3.0 ps below the nominal figure (worst sample -11.14 ps), and an output skew of 4.18 ps on average with five samples past the project's stretch target of 5 ps (worst 6.53 ps), with no wires in the path.
     - medium
     - None in the cells. Every sample is inside the specification's mismatch rows (25 ps and 30 ps). The stretch target of 5 ps of skew is likely to be missed by the macro, whose wires add to the skew.
     - ``benches/sizing/mismatch.py``, with fixed seeds, whose table is in doc/sizing.rst. The macro's mismatch rows judge the figures with the wires: its skew is 6.04 ps on average and 8.32 ps in the worst sample, past the stretch target of 5 ps in 27 of 30 samples, and its distortion at most 8.62 ps (doc/skew_dcd.rst).
   * - 32
     - gbhv__clkbuf_16, drawn with the same straps as the other cells, misses the project's wiring target of 5%. At its middle point at tt (0.2 ns, 0.16 pF) the rc netlist's rising delay is 5.97% and its falling delay 5.43% longer than the C-only netlist's. The trimmed gbhv__clkbuf_8 gives +5.00% on its rising delay, at the edge of the target.
     - low
     - None yet. Any change to the layout of clkbuf_16 needs the trim on the extracted path again, so it is left for a later issue. The Liberty is characterised on the rc netlist, so its figures include the loss.
     - ``make wiring``, which CI does not run. The miss is listed in doc/characterisation.rst.
   * - 33
     - The CI budget's measured column left out that the faults took 435 s on a loaded two-core run, and no issue owned the characterisation speed-up although characterisation, at 676 s on two cores at commit 4878932, was past its 10-minute line. Scaled by extracted devices, the five cells still to come would take it to 17 to 19 minutes. Its decks stepped at most 10 ps through every hold, and the ``gbhv__clkbuf_16`` deck at tt took about 280 s on one thread. The extracted path of the sizing study took 273 s a run, and every one of its operating points fell back to source stepping without any runner saying so.
     - medium
     - The characteriser's decks, the sizing bench and the mismatch runner use KLU with ``pivrel=0.1`` and ``trtol=0.003`` and a 200 ps step limit, and the path bench measures the first period of an 8 ns run. Every runner prints a note for an operating point that needed gmin or source stepping. The characteriser starts the largest netlists first. Every Liberty value moved by at most 0.6 ps in a delay, 1.7 ps in a transition and 1.3% in an energy, and every figure of the path bench by at most 0.09 ps. The path bench takes 53 s a run against 273 s, side by side on one thread each.
     - The characterisation time that ``.ci/run`` prints, 354 s on two cores at commit f4c5b80 against 821 s for commit 4878932 side by side (doc/characterisation.rst, *Run time*), and signoff's arcs check on the Liberty made with the new settings. The shift tables come from ``char/lib_shift.py`` (doc/characterisation.rst, *Solver settings*) and the path figures from ``benches/sizing/sizing.py --extracted`` (doc/sizing.rst, *Bench time*). The stepping notes are tested in tests/char/test_characterise.py and tests/sizing/test_run_limits.py, on lines that ngspice 45 printed for the extracted path.
   * - 34
     - The path bench stops at 8 ns. A tree of 64 or 128 outputs at about 1.6 ns of insertion delay at ss ends its last output edge near 7.5 ns, 0.5 ns short of the 1 ns to spare, and 35 runs of a tree four to eight times larger take about 48 to 92 minutes on two cores.
     - medium, next release
     - The macro's stop time follows its tree plan: 5.67 ns, plus the insertion estimate at ss, plus the slowest output edge as a full ramp, plus 1 ns. ``benches/tree_plan.py`` prints it for 16, 64 and 128 outputs, from the plans that ``gridbuffer plan N`` writes and the committed Liberty, with the projected CI minutes of 35 runs at 53 s for each 984 devices and 8 ns. For 16 outputs it gives 1.240 ns of insertion, a stop of 8.21 ns and 15.9 minutes, for 64 outputs 1.614 ns, 8.58 ns and 66.7 minutes, and for 128 outputs 1.766 ns, 8.74 ns and 135.5 minutes, without trunk wires. The estimate for 16 outputs lies 2.0% above the insertion that the path bench measures at ss (1215.9 ps, the mean of 1217.8 and 1214.0 ps). How the 35 runs of a larger tree fit CI is decided with the release that adds it, and both larger trees are past the 1500 ps of the 16-output specification.
     - The ctest ``tree_estimate`` (``make unit``), which runs ``benches/tree_plan.py`` and whose figures are worked by hand on a linear Liberty in tests/sizing/test_tree_plan.py, and the plan's checks of fan-out, stage count and trunk length in tests/unit/plan_test.cpp, tested on hand-built plans with a ninth input, an extra stage and a moved tile. Open for the larger trees.
   * - 35
     - A draw of 50 changed guards in char/wiring.py, char/gate_rc.py, char/netcheck.py, benches/sizing/mismatch.py and benches/sizing/sizing.py (seed 20261222) left six alive: a result with two ``cell_rise`` values, a delay of zero, the exit code of ``gate_rc.py merge``, 30 samples when ``--samples`` is left out, the widths of the device-current deck and a pFET line without ``l=``. Probes made while their cases were written found two more. The sizing runner kept the last of two device lines of one kind on one gate and dropped the first, and the Liberty reader read ``0.004_000``, ``nan`` and ``inf`` as numbers, because Python's ``float`` takes them.
     - low
     - A pytest case for each of the six, each run against a copy of its script with the guard changed (13 changes in all), where it failed. The sizing runner refuses a second device line of one kind on a gate, and the Liberty reader takes only plain decimal numbers.
     - ``test_unreadable_result_fails[two values]``, ``test_zero_delay_fails`` and ``test_delay_just_above_zero_passes`` in tests/char/test_wiring.py, ``test_merge_command_writes_the_netlist`` in tests/char/test_gate_rc.py, ``test_default_is_thirty_samples`` in tests/sizing/test_mismatch.py, ``test_device_currents_use_the_default_widths`` and ``test_bad_schematic_fails`` in tests/sizing/test_sizing.py, and ``test_underscore_in_a_number_fails`` with the nan and inf cases in tests/char/test_lib_shift.py.
   * - 36
     - The characteriser failed a run after 1800 s, a limit in seconds that moves with the machine's load, and the sizing and mismatch runners had no limit at all.
     - low
     - Every ngspice run of the project is bounded by counts: ngspice's own iteration limits at each operating point and time point, and ``stop after 20000`` before each transient, which is at least 22 times the time points of the longest transient of any deck of the library (907) or of the path at tt and ss (594). A run that meets it fails with ``ran past its limit of 20000 time points``.
     - tests/char/test_characterise.py (``time_point_budget``) and tests/sizing/test_run_limits.py, which also run ngspice 45 on a small RC deck with a budget below and above its needs.
   * - 37
     - The manifest was to list every drawn device, the macro's four resistor markers among them. The extracted-netlist check read an entry with no fingers as a diode of area 0, refused one with fingers, and took the extracted resistor lines as wiring, so it would fail a correct macro.
     - medium
     - The manifest lists the markers as resistors of their own kind (sky130_fd_pr__res_generic_m3) with W and L, and the check matches them with the model resistor lines of the netlist by count, kind, W and L.
     - ``make netcheck`` on the macro's netlist, and the nc_res cases in tests/char/test_netcheck.py (one missing, one extra, W and L just past the tolerance, W and L swapped, a line without l, a manifest entry without l_um, plain wiring). ``make markers`` compares each resistor with the kit's sheet resistance times L/W within 10% (tests/char/test_marker_check.py).
   * - 38
     - Magic 8.3.629 stops with a segmentation fault in ``extresist`` on the macro (``ResNodeAddDevice`` with no node, on each sky130_fd_pr__res_generic_m3), so signoff's extraction with wiring resistance cannot give the macro's netlist. The same fault is reported upstream for metal resistors of another kit (RTimothyEdwards/magic, issue 528).
     - high
     - The generator also writes a cut view without the met3 under the markers, whose wiring signoff extracts with resistance, and ``char/macro_rc.py`` puts back the four resistors of the C-only extraction of the whole layout between VPWR and VPWRQ. signoff/clkfan.toml names the result as the macro's ``extracted`` netlist.
     - signoff's pex check, which matches that netlist with the schematic and compares its capacitance with Magic's, and tests/char/test_macro_rc.py (a resistor missing or extra, on other nets or without l, a cut view without VPWRQ, missing and garbled inputs).
   * - 39
     - The joined netlist ties the resistors to the VPWR port node, which lies at a VPWR label in the middle of the straps, about 6 um above the joint. About 0.2 ohm of strap that the quiet supply shares with the drivers in the layout is left out, so the netlist shows VPWRQ slightly quieter than it is.
     - low
     - None yet. The difference is written down in doc/macro.rst. The quiet supply's benefit is no specification row.
     - No test applies.
   * - 40
     - The macro's input needs an antenna diode, and a diode whose area and perimeter lack the 1E12 and 1E6 scale factors, as Magic wrote them before the kit's fix, would simulate as a diode 1E12 times too small, and LVS, which reads the layout, would not see it.
     - medium
     - The generator draws a sky130_fd_pr__diode_pw2nd_11v0 of 0.9 um2 and 3.9 um under the kit's diode marker on CLK, in a four-site cell of the root tile's row 1, and records it in the manifest. Magic's resistance extraction takes the diode, so the macro keeps ``parasitics = "rc"`` and the Elmore fallback of *Design review of the architecture*, row 10, is not needed.
     - ``make netcheck`` compares the macro's diode with the manifest. The fault tests/faults/unscaled_diode.patch rewrites the diode line of the macro's netlist without the factors, and signoff's faults check requires ``make netcheck`` to fail and print ``area=9e-13 perimeter=3.9e-06, drawn area=0.9 um2 perimeter=3.9 um``. The unit test ``ClkfanDiode.OneDiodeUnderItsMarkersOnClk`` checks the marker, implants, well spacing and the via onto CLK, and ``Mag.DiodeMarkerMakesThickOxideDiode`` the Magic types.
   * - 41
     - The bench with the characteriser's solver settings took 556 s a run on the extracted macro at tt, with 11,722 Newton iterations, so the 35 runs of a sign-off would take about 2.7 hours of two-core CI. Every transistor's body lies on a node of the extracted well, whose junctions converge slowly at ngspice's default gmin, and a 0 V source on VGND gave KLU's factors 29% more fill-in.
     - high
     - The bench sets ``gmin=1e-9`` and uses node 0 as the macro's VGND. A run takes 72 to 84 s, and every figure at tt moved by at most 0.02 ps. Tying every body to its source instead moved the insertion delay by 6.2 ps at tt, and shorting the supply wiring moved it by 46 ps at ss.
     - The solver table of doc/skew_dcd.rst (*Settings and run time*), and the step times that ``.ci/run`` prints.
   * - 42
     - The measured period must land inside the run with 1 ns to spare at every output and corner (*Design review of the architecture*, rows 6, 15 and 17), and nothing else checks the bench's own skew, distortion and insertion figures.
     - medium
     - The bench measures the first period of an 8.5 ns run, which agrees with the second period within 0.04 ps at tt, and prints the spare time of the run. Known-answer cases replace the macro by ideal sources whose edges are moved by known amounts.
     - The row ``window`` of signoff/clkfan.toml (at least 1000 ps at every corner), the period table of doc/skew_dcd.rst, and tests/benches/test_tree.py (known skew, distortion with either sign, insertion, slew and spare within 0.1 ps, worst values in both orders, a stuck output).
   * - 43
     - The tables of doc/skew_dcd.rst are written from signoff's report and values, so a missing corner, a sample short or a garbled value would leave a wrong table.
     - low
     - ``benches/skew_dcd_report.py`` fails on a row without a value at some corner, on fewer or more than 30 samples, on a repeated sample, on a value that is no finite number, on a report without its spec check and on a missing or garbled delay in the bench log.
     - tests/benches/test_skew_dcd_report.py, with a mean, sigma and worst sample worked by hand and the worst sample first and last.
   * - 44
     - The macro's extracted netlist is not the same from run to run. Magic numbers the pieces of a net differently each time, and signoff's netlist merges resistors and spreads capacitance in the order of those names. Two ``.ci/run`` on the same layout (commits 2550a95 and 6d39338) gave 13,791 and 13,780 resistors, corner figures up to 0.35 ps apart and mismatch samples up to 1.5 ps apart.
     - low
     - None in the project, because the netlist is signoff's. The means and sigmas of the 30 samples agreed within 0.11 ps, and every row's margin is far wider. doc/skew_dcd.rst (*Run to run*) gives the spread.
     - signoff's spec rows on each run's own netlist. No test fixes the order.
   * - 45
     - The buffers' models (``assign X = A``) gave z for a floating A, so a pull could win in gate-level simulation.
     - low
     - Written as ``buf (X, A)``, which drives x.
     - tests/char/test_verilog_models.py
   * - 46
     - doc/skew_dcd.rst called the skew target met at ss from one extraction, but another extraction of the same layout exceeded 5 ps there.
     - low
     - Listed as a miss, with a ``gridbuffer:target`` row.
     - signoff/pending, kept by hand.

The split-transistor fault is a fault of the specification rather than a review case. The patch tests/faults/split_hv_transistor.patch moves the thick-oxide edge across the nFET gate of gbhv__inv_1, so part of the device extracts as a thin-oxide transistor, and lvs must fail on it.

Two more faults guard the views that the generator writes beside the GDS. The patch tests/faults/mag_contact_pitch.patch joins contacts up to two pitches apart into one Magic contact region, so Magic fills each region with cuts at its own pitch and ``make roundtrip`` must report an mcon XOR. The patch tests/faults/manifest_total_width.patch writes a device's total width where the manifest gives the width of one finger, and ``make netcheck`` must report extracted devices that are not in the manifest.

The patch tests/faults/liberty_swapped_edges.patch makes the Liberty writer put the falling-output delays in ``cell_rise`` and the rising ones in ``cell_fall``. Signoff's arcs check must fail on the Liberty it writes.

The patch tests/faults/block_without_dont_touch.patch turns timing-driven placement back on and removes the dont-touch of the block fanout. ``make blockcheck`` must report the instances that the flow removes.
