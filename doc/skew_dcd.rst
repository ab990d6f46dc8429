Skew and duty-cycle distortion of gbhv__clkfan_16
=================================================

The specification's rows for the macro (``signoff/clkfan.limits.toml``) are judged by signoff's spec check on the extracted macro, the netlist with wiring resistance that ``make macro-extract`` builds (doc/macro.rst, *Extraction*). The bench is ``benches/tree.sp``. It drives CLK with a 100 MHz clock with 200 ps edges (20 to 80%), puts 100 fF on every output, starts from the DC operating point and measures the first clock period. signoff runs it at the five corners of the specification and at 30 mismatch samples of the typical corner (the kit's ``tt_mm`` section, one seed for each sample), so one ``signoff run signoff/clkfan.toml`` makes 35 runs.

The bench
---------

Every crossing is taken at 50% of the corner's VDD, and every transition from 20 to 80%. The bench prints these figures, in ps:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - ``skew_ps``
     - the larger of ``skew_rise_ps`` and ``skew_fall_ps``, each the latest less the earliest arrival of the 16 outputs after that edge of CLK
   * - ``dcd_ps``
     - the largest magnitude, over the 16 outputs, of an output's high time less CLK's high time. ``dcd_signed_ps`` is the same output's difference with its sign, positive for a stretched high phase
   * - ``insertion_ps``
     - the mean of the 32 delays from CLK to the outputs, both edges. ``insertion_rise_ps`` and ``insertion_fall_ps`` are the means of each edge
   * - ``slew_ps``
     - the slowest 20 to 80% transition of any output, either edge
   * - ``spare_ps``
     - the end of the run less the time at which the last output's falling edge crosses 20%

The spec rows skew, dcd, insertion and slew take ``skew_ps``, ``dcd_ps``, ``insertion_ps`` and ``slew_ps``, and skew_mismatch and dcd_mismatch take the same figures in every sample. signoff/clkfan.toml adds the row ``window``, which needs at least 1000 ps of ``spare_ps`` at every corner, so that a slower corner or a later change cannot move the measured edges out of the run.

The bench's own figures are checked in ``tests/benches/test_tree.py``. Each case runs a copy of the deck in which the macro is replaced by ideal sources, each output a copy of CLK delayed by 700 ps with some of its edges moved by a known amount. Among them one output stays high 7 ps longer and another arrives 12 ps late, which must give a skew of 12 ps, a distortion of +7 ps and the mean delay by hand, all within 0.1 ps. Moving the 7 ps to the rising edge must turn the distortion to -7 ps, and one late edge alone must appear in the skew of that edge only. Further cases put the worst output first and last, an early output beside a late one, the larger distortion on the negative side, and the slowest transition on either edge. An output that never switches must fail its measures, so signoff voids the run.

Settings and run time
---------------------

The bench runs with ``.option klu pivrel=0.1 trtol=0.003 gmin=1e-9``, a 200 ps step limit, and the macro's VGND as node 0. Its stop time is 8.5 ns.

The first version of the bench, with the characteriser's settings (``.option klu pivrel=0.1 trtol=0.003``) and a 0 V source on VGND, took 556 s for one run at tt. It needed 11,722 Newton iterations for 1,020 time points. The extracted netlist puts every transistor's body on a node of its own in the well or the substrate, reached through the resistance of the extracted well. A gmin of 1e-9 S across every junction, in place of ngspice's default of 1e-12 S, and VGND as node 0 rather than a node of its own behind a 0 V source, cut the run to 84 s and 2,137 iterations. Every substrate capacitance of the netlist ends on VGND, and with VGND as a node of its own KLU's factors held 309,290 fill-in entries against 239,744. The runs below point to the body junctions as the cause of the many iterations, because tying each body to its transistor's source converged as fast. These runs were made by hand with ngspice 45 on copies of the deck that ``signoff sim signoff/clkfan.toml tree`` wrote, with a stop of 9 ns, on one thread each, beside four to five other such runs on an eight-core machine. The copies were not kept.

.. list-table:: Solver settings at tt_025C_3v30
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - settings
     - run (s)
     - skew (ps)
     - dcd (ps)
     - insertion (ps)
     - slew (ps)
     - spare (ps)
   * - first version
     - 556
     - 3.6781
     - 1.0860
     - 954.1193
     - 138.8509
     - 2305.61
   * - gmin 1e-9, VGND as node 0
     - 84
     - 3.6778
     - 1.0840
     - 954.1015
     - 138.8332
     - 2305.66

Every figure moved by at most 0.02 ps. Other settings were tried in the same way. A shunt of 1 Gohm from every node to ground (``rshunt``) gave 203 s and moved the figures by up to 0.09 ps, 100 Mohm gave 167 s and moved the insertion delay by 0.9 ps, ``abstol=1e-10`` gave 252 s, a looser ``trtol=0.005`` saved nothing, and Gear integration took longer. Tying every body to its transistor's source gave 73 s but moved the insertion delay by 6.2 ps, so the resistance of the extracted wells is part of the delay and stays in the netlist. Shorting the supply wiring of VPWR, VPWRQ and VGND (at ss, with the first settings) gave 34 s and moved the insertion delay from 1303.2 to 1256.7 ps and the distortion from 3.7 to 6.1 ps, so the supply straps and rails stay in it too.

The window was checked at tt with the committed deck. ``signoff sim signoff/clkfan.toml tree --corner tt_025C_3v30 --samples 0`` measures the first period, and the same command with ``--at period=2`` measures the second period of a run 10 ns longer:

.. list-table:: First and second period at tt_025C_3v30
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - period
     - skew (ps)
     - dcd (ps)
     - insertion (ps)
     - slew (ps)
     - spare (ps)
   * - first
     - 3.6778
     - 1.084
     - 954.1015
     - 138.8332
     - 1805.66
   * - second
     - 3.6768
     - 1.088
     - 954.1010
     - 138.8671
     - 1805.62

The two agree within 0.04 ps, so the first period stands for the second. At ss the last output edge ends 1424 ps before the stop (``--corner ss_100C_3v00``), which is the least spare of the five corners.

Each pinned to a core of its own with ``taskset``, beside two or three other runs on other cores, a corner run at tt took 75 s, a run at ss 72 s, and a mismatch sample 78 to 84 s (``signoff sim`` with ``--corner tt_025C_3v30 --samples 2 -j 2``, and the two commands above). In ``.ci/run`` on two cores, signoff's spec check took 1584 s for the 35 runs at commit 2550a95 and 1601 s at commit 6d39338, each with another ``.ci/run`` on two other cores of the machine, and the whole ``signoff run signoff/clkfan.toml`` 1646 and 1653 s.

Results
-------

``signoff run signoff/clkfan.toml`` on the tree of the commit that added this document ended in SIGNOFF PASS, with every row met at every corner and in every sample. ``make skew-dcd`` (``benches/skew_dcd_report.py``) wrote the tables below from that run's ``build/signoff/clkfan/report.json``, ``build/signoff/clkfan/spec/values.csv`` and the bench's log at tt. The design targets are signoff's stretch rows, which gate nothing.

.. include:: skew_dcd_tables.inc

Run to run
----------

Magic's resistance extraction of the cut view numbers the pieces of a net differently from run to run (the VPWR terminal of the same transistor was piece t540 in one run and t549 in another), and signoff's netlist merges resistors and spreads each net's capacitance over its pieces in the order of those names. The two ``.ci/run`` named above, on the same layout, gave netlists with 13,791 and 13,780 wiring resistors. Their figures at the corners differed by up to 0.35 ps (distortion at ss), with the insertion delay, skew and transition at ss within 0.26 ps. Other extractions of the same layout differ more, and on one of them the skew at ss_100C_3v00 exceeded the 5 ps skew target. The two runs' mismatch samples differed by up to 1.5 ps in one sample, while the 30 samples' means agreed within 0.06 ps and their sigmas within 0.11 ps. Why the samples differ more than the corners was not traced. Every margin to the limits is far wider than these differences.

Misses
------

No limit of the specification is missed. Each missed design target stands on the pending list as a ``gridbuffer:target`` row with its measured value. The skew under mismatch exceeds its target of 5 ps in 27 of the 30 samples, with a mean of 6.04 ps and a worst sample of 8.32 ps, against a limit of 30 ps. No attempt has been made on it. The skew at the corners without mismatch is already 3.5 to 4.2 ps, of which mismatch adds about 2.4 ps on average. The skew target is missed at ss_100C_3v00 on some extractions of the same layout, although the netlist of the run above meets it.

Wires and trunk
---------------

doc/sizing.rst gives the same three stages as a path of extracted cells without wires between them. At tt that path has delays of 888.6 ps (rising) and 886.5 ps (falling), transitions of 123.3 ps and 127.5 ps, a distortion of -2.1 ps and no skew outside mismatch. The macro adds the trunk, the wires inside each tile, the 39.135 um output wires and the resistance of the supply straps and wells. The figures of the macro below come from the bench's own lines (``insertion_rise_ps``, ``insertion_fall_ps``, ``dcd_signed_ps``) in the corner logs of the sign-off run above (``build/signoff/clkfan/spec/tree/CORNER/run.log``).

.. list-table:: Path of doc/sizing.rst and macro, in ps
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - corner
     - path delay, rise
     - macro delay, rise
     - path delay, fall
     - macro delay, fall
     - path DCD
     - macro DCD
   * - tt_025C_3v30
     - 888.6
     - 954.2
     - 886.5
     - 954.0
     - -2.1
     - +1.1
   * - ss_100C_3v00
     - 1217.7
     - 1302.3
     - 1214.0
     - 1304.0
     - -3.7
     - +3.7
   * - ff_n40C_3v60
     - 677.9
     - 730.3
     - 682.1
     - 735.5
     - +4.2
     - +5.9
   * - sf_025C_3v30
     - 882.3
     - 948.3
     - 879.1
     - 945.7
     - -3.2
     - -3.5
   * - fs_025C_3v30
     - 900.0
     - 965.6
     - 899.0
     - 967.9
     - -1.0
     - +3.6

The wiring adds 52 to 90 ps of delay, most of it at ss, and moves the distortion by -0.3 to +7.4 ps, towards a longer high phase at four corners. The output transition grows from 123 to 128 ps on the path to 139 ps at tt, from the output wire and its capacitance ahead of the 100 fF load.

The skew comes from inside the tiles, not from the trunk. In the table *Output delays at tt_025C_3v30*, the bottom left output of every tile is 1.3 to 1.8 ps early and the bottom right output of three tiles 1.1 to 1.8 ps late on both edges, while the means of the four tiles lie within 1 ps of each other. The trunk's equal lengths therefore hold to about 1 ps, and the two mirrored drivers of a tile's bottom row differ by about 3 ps, which is the larger part of the 3.7 ps skew at tt. The cause within the tile has not been traced.

Under mismatch the path gave a skew of 4.18 ps on average (sigma 1.00 ps, worst 6.53 ps) and the macro gives 6.04 ps (sigma 0.86 ps, worst 8.32 ps), which is the path's spread with the macro's 3.7 ps of wiring skew beneath it. The distortion of the 30 samples, with its sign, has a mean of -0.17 ps and a sigma of 5.38 ps on the macro (from ``dcd_signed_ps`` in the sample logs), against -5.08 ps and 4.48 ps on the path.
