Clock buffer sizing
===================

The clock buffers ``gbhv__clkbuf_8`` and ``gbhv__clkbuf_16`` are sized so that the duty-cycle distortion (DCD) at the outputs of ``gbhv__clkfan_16`` is smallest at the worst of the five corners of the specification. They were first sized on schematics, which have no wiring and no diffusion capacitance, and then trimmed on the same path built from the rc-extracted layouts of both cells. The trimmed sizing gives at most 4.2 ps at any corner on the extracted path. The schematic optimum gave 16.2 ps there, the project's design target is 8 ps, and the ``dcd`` row of ``signoff/clkfan.limits.toml`` allows 15 ps.

Path and bench
--------------

The bench ``benches/sizing/clkfan_16.spice`` holds the whole tree of the macro, 25 cells with 16 outputs:

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - level
     - cells
     - load
   * - root
     - one ``gbhv__clkbuf_8``, input ``CLK``
     - the inputs of the eight branch cells
   * - branch
     - four tiles, each with a mirrored pair of ``gbhv__clkbuf_8`` whose inputs and outputs are joined
     - the inputs of the tile's four leaf cells
   * - leaf
     - 16 ``gbhv__clkbuf_16``
     - 100 fF on each output

An ideal source drives ``CLK`` at 100 MHz and 50% duty, with 333 ps edges from 0 to 100% (200 ps from 20 to 80%). The transient starts from the DC operating point and runs to 8 ns, and every figure is measured on the first period, from the rising edge at 0.67 ns and the falling edge at 5.67 ns. At ss the last output edge ends at about 7.03 ns (5.67 ns, a mean falling delay of 1214 ps and half of a 304 ps edge), so 8 ns leaves 0.97 ns. The deck selects ngspice's KLU solver with a pivot threshold of 0.1 and a truncation-error tolerance of 0.003, with a step limit of 200 ps (``.option klu pivrel=0.1 trtol=0.003`` and ``.tran 5p 8n 0 200p``), and ``stop after 20000`` halts a transient past 20,000 time points. Each run uses one ngspice thread and the kit's ngspice settings (``set ngbehavior=hsa`` and ``set ng_nomodcheck`` in the ``.spiceinit`` of its run folder). The kit's combined library is selected with ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` and the process name of the corner. Up to commit 4878932 the bench ran to 17.5 ns with a 5 ps step limit and KLU's default pivot threshold and measured the second period. The figures of this document that name an earlier commit come from that bench, and the section *Bench time* shows how far the change moved them.

Each cell copy is its own X line, because ngspice scales an X line's m wrongly when the subcircuit holds kit devices. Besides the figures below, the bench measures when the trunk and branch nets cross 50% and the delay of each buffer from its own input, for the stage sum in the section *Stage by stage*.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - DCD
     - high time of an output minus high time of ``CLK``, both at 50% of VDD. The bench reports, for each corner, the output with the largest magnitude, with its sign. A positive DCD is a stretched high phase.
   * - insertion delay
     - ``CLK`` at 50% to the output at 50%, for the rising and the falling edge, as the mean of the 16 outputs
   * - transition
     - 20 to 80% of VDD at an output, the slowest of the 16 outputs for each edge

The schematics give no source and drain areas (as in ``cells/gbhv__inv_1.spice``), so junction capacitance is left out and only gate and overlap capacitance load each stage. The extracted path replaces them with the netlists that ``signoff extract`` writes with ``parasitics = "rc"``, which carry junction, wiring and contact resistance and capacitance inside each cell. Because all cells of a level are equal and the bench has no wires between cells, the 16 outputs switch together and the tree shows no skew outside mismatch.

The kit's settings moved the ``ss`` and ``ff`` figures of every candidate with 0.75 um nFETs. The nFET model is binned by width, and at L = 0.5 um a width of 0.75 um lies exactly on the edge between ``nhv_model.56`` (0.42 to 0.75 um) and ``nhv_model.49`` (0.75 to 1 um). With ``ngbehavior=hsa`` ngspice picks ``nhv_model.49`` for a 0.75 um finger, where it picked ``nhv_model.56`` before. The two bins give the same currents at ``tt``, ``sf`` and ``fs``, so only ``ss`` and ``ff`` moved, and no pFET current moved. The worst corner of the chosen sizing is still ``ss``, and its DCD went from -4.2 to -4.7 ps.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - corner
     - process
     - VDD (V)
     - temperature (C)
   * - tt_025C_3v30
     - tt
     - 3.30
     - 25
   * - ss_100C_3v00
     - ss
     - 3.00
     - 100
   * - ff_n40C_3v60
     - ff
     - 3.60
     - -40
   * - sf_025C_3v30
     - sf
     - 3.30
     - 25
   * - fs_025C_3v30
     - fs
     - 3.30
     - 25

The runner reads these corners from ``signoff/clkfan.limits.toml``. In the combined library, ``sf`` is a fast nFET with a slow pFET, the reverse of the library's header comment. Every sweep first simulates one finger of each device at each corner (``benches/sizing/device_current.spice``) and fails unless the currents confirm this. The table below was printed by ``"$PYTHON_EXE" benches/sizing/sizing.py --currents --jobs 2``, with the code of commit 32a3d5f and the kit's ngspice settings (nFET 0.75 um, pFET 1.5 um, L = 0.5 um, gate at full drive).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - corner
     - nFET, Vds = VDD (uA)
     - pFET, Vds = VDD (uA)
     - nFET, Vds = VDD/2 (uA)
     - pFET, Vds = VDD/2 (uA)
   * - tt_025C_3v30
     - 261.5
     - 235.6
     - 244.0
     - 202.0
   * - ss_100C_3v00
     - 175.5
     - 160.3
     - 159.5
     - 135.7
   * - ff_n40C_3v60
     - 361.3
     - 339.5
     - 344.9
     - 296.0
   * - sf_025C_3v30
     - 280.6
     - 217.0
     - 262.3
     - 186.9
   * - fs_025C_3v30
     - 242.5
     - 254.8
     - 225.8
     - 217.4

The signs of the skewed-corner results agree with these currents. At ``sf`` the weak pFET slows every rising edge, so the outputs' 20 to 80% rise is 13 ps slower than their fall for the chosen sizing, and at ``fs`` the fall is the slower edge by 14 ps.

Running the study
-----------------

You run the sweep from the top of the repository:

.. code-block:: sh

   "$PYTHON_EXE" benches/sizing/sizing.py --jobs 3
   "$PYTHON_EXE" benches/sizing/sizing.py --only chosen --jobs 3
   "$PYTHON_EXE" benches/sizing/sizing.py --currents --nfet-width 0.45 --pfet-width 1.2
   make extract
   "$PYTHON_EXE" benches/sizing/sizing.py --extracted --only chosen trim_3 --jobs 5

``--jobs`` sets the number of ngspice processes at a time (2 if it is left out), and each runs with one thread. The candidates are read from ``benches/sizing/candidates.txt``, one row each, with the finger count and the nFET and pFET widths per finger of each stage. The row ``chosen cells`` runs ``cells/gbhv__clkbuf_8.spice`` with ``cells/gbhv__clkbuf_16.spice``, and every other row is written as a schematic into its run folder. Before any transient, each schematic is read back and checked against the layout limits below. Use ``--only NAME ...`` and ``--corners CORNER ...`` to run a subset.

With ``--extracted`` every candidate runs on rc-extracted layouts, in ``build/sizing/extracted/``. The row ``chosen`` takes the netlists of ``make extract`` from ``build/extracted``. Any other row is drawn by the generator's chain command (``build/gen/gridbuffer chain OUT NAME X FINGERS:NWIDTH:PWIDTH ...``, widths in nm) and extracted by ``signoff extract`` with ``benches/sizing/extract.toml``, which checks each layout against the schematic written for the row before it writes the netlist. The layouts, logs and netlists of a row are kept in its run folder.

Every run has its own folder ``build/sizing/CANDIDATE/CORNER/`` with the deck, the ngspice log and the command line. The tables are printed and written to ``build/sizing/summary.txt``, and the figures to ``build/sizing/results.json``. The run fails, naming the candidate and the corner, when ngspice exits with an error or prints one, when a measurement fails, is missing, repeated or unreadable, when the transient runs past its 20,000 time points, when the bench stops before its end, or when an output's stage sum and its DCD differ by more than 1 ps. An operating point that needed gmin or source stepping does not fail the run, but the runner prints a ``note:`` line for it. An extracted run also fails when the generator or ``signoff extract`` fails or writes no netlist. It also fails on a sizing outside the limits and on a missing ngspice or kit. The tests of the runner are run with ``"$PYTHON_EXE" -m pytest tests/sizing`` and use the inputs in ``tests/cases/sizing/`` and ``tests/cases/mismatch/``.

A schematic run takes about 10 to 15 s, most of it to read the model library. The schematic runs named in this document up to commit 32a3d5f were pinned to two cores with ``taskset -c 2,3``. On them the full sweep of 9 candidates at 5 corners took 299 s with ``--jobs 2``, and the chosen sizing alone took 74 s, both including the device currents. The times with ``--jobs 3`` were not measured with the kit's settings. The runs of the trim shared eight cores with other work, and the section *Bench time* gives the time of one extracted run.

Layout limits
-------------

Every stage is an inverter whose nFET and pFET share their poly lines, so both have the same finger count. Each candidate must meet these limits:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - limit
   * - finger width
     - nFET 0.42 to 0.75 um, pFET 0.42 to 1.5 um, on the 5 nm grid, L = 0.5 um
   * - ``gbhv__clkbuf_8``
     - output stage of 8 fingers, first stage of at most 4 fingers
   * - ``gbhv__clkbuf_16``
     - output stage of 16 fingers

Candidates
----------

Each stage is written as fingers x nFET / pFET width in um, and the DCD is in ps. The table was printed by ``"$PYTHON_EXE" benches/sizing/sizing.py --jobs 2``, with the code of commit 32a3d5f and the kit's ngspice settings.

.. list-table::
   :header-rows: 1
   :widths: 13 17 17 8 8 8 8 8 13

   * - candidate
     - clkbuf_8 stages
     - clkbuf_16 stages
     - tt
     - ss
     - ff
     - sf
     - fs
     - worst
   * - first_sizing
     - 2 x 0.75/1.5, 8 x 0.75/1.5
     - 4 x 0.75/1.5, 16 x 0.75/1.5
     - 55.5
     - 67.0
     - 41.0
     - 76.6
     - 34.2
     - sf, 76.6
   * - larger_first
     - 4 x 0.75/1.5, 8 x 0.75/1.5
     - 8 x 0.75/1.5, 16 x 0.75/1.5
     - 15.4
     - 8.4
     - 22.6
     - 23.9
     - 7.0
     - sf, 23.9
   * - trimmed_output
     - 4 x 0.75/1.5, 8 x 0.6/1.2
     - 8 x 0.75/1.5, 16 x 0.6/1.2
     - -1.0
     - -13.3
     - 13.0
     - 0.8
     - -2.8
     - ss, 13.3
   * - ratio_2_4
     - 4 x 0.625/1.5, 8 x 0.52/1.2
     - 6 x 0.625/1.5, 16 x 0.52/1.2
     - -0.6
     - -7.4
     - 9.0
     - 3.3
     - -4.4
     - ff, 9.0
   * - fitted_6
     - 4 x 0.42/1.5, 8 x 0.42/1.195
     - 6 x 0.75/1.41, 16 x 0.42/1.01
     - -3.6
     - -5.5
     - 2.8
     - -2.1
     - -5.0
     - ss, 5.5
   * - fitted_8
     - 4 x 0.42/1.5, 8 x 0.42/1.15
     - 8 x 0.75/1.325, 16 x 0.42/1.08
     - -3.3
     - -4.7
     - 4.1
     - -3.4
     - -3.1
     - ss, 4.7
   * - chosen (cells at 32a3d5f)
     - as fitted_8
     - as fitted_8
     - -3.3
     - -4.7
     - 4.1
     - -3.4
     - -3.1
     - ss, 4.7
   * - wider_out_nfet
     - 4 x 0.42/1.5, 8 x 0.47/1.15
     - 8 x 0.75/1.325, 16 x 0.42/1.08
     - -33.2
     - -50.5
     - -17.8
     - -31.9
     - -34.5
     - ss, 50.5
   * - wider_out_pfet
     - 4 x 0.42/1.5, 8 x 0.42/1.2
     - 8 x 0.75/1.325, 16 x 0.42/1.08
     - 8.1
     - 11.4
     - 12.4
     - 8.4
     - 8.1
     - ff, 12.4

The path has six inverting stages, and the DCD is the sum of each stage's difference between its rising and falling delay, with alternating sign. In the first sizing every pull-up is slower than its pull-down, and the first stages, with a fan-out of 4, are slower than the output stages, so the first stages' differences outweigh those of the output stages. A skewed corner moves each stage's difference in proportion to its delay, so ``sf`` adds to the error and ``fs`` takes from it. Larger first stages (``larger_first``) and narrower output stages (``trimmed_output``) make the first stages faster and the output stages slower, which brings ``sf`` and ``fs`` within 4 ps of each other. A higher P/N ratio then centres the typical corner, but ``ss`` and ``ff`` still drift apart by about 16 to 26 ps, because supply and temperature change the nFET and pFET in different measure.

The rows ``fitted_6`` and ``fitted_8`` came from a local linear fit. The five DCD values were simulated for a starting sizing and for a 0.05 um change of each of the eight finger widths, the widths with the smallest predicted worst-corner DCD magnitude were simulated again, and this was repeated. Those search runs used a scratch copy of the path in which the equal cells of a level were merged into one cell with multiplied finger counts, and only the table rows above are the runner's figures for them. The runner repeats the search on the full bench with ``--fit``, as described in the next section. The scratch search got no lower than about 4 ps at the worst corner for these finger counts, where the spread between ``ss`` and ``ff`` sets the limit. That search predates the kit's ngspice settings in the runner, and its scratch copy is not in the repository, so the floor cannot be reproduced with the present settings. With them ``fitted_8`` gives 4.7 ps, and the search in the runner has not confirmed a floor. The last two rows widen one device of the chosen ``gbhv__clkbuf_8`` output stage by 0.05 um to show how steep the optimum is.

Fit search
----------

``--fit START`` searches the eight finger widths from the candidate row ``START``, and the finger counts stay as in that row. Each iteration simulates the five corners for a 0.05 um step of each width (a step down where a step up would pass the limit), fits each corner's DCD as a linear function of the widths, and picks the widths on the 5 nm grid with the least predicted worst-corner DCD magnitude within the layout limits. No width moves by more than ``--move-limit`` (0.05 um if it is left out) in one iteration, because the slopes change noticeably over larger moves. The picked widths are simulated, and the search ends after ``--iterations`` iterations (3 if it is left out), when the fit predicts no gain, or when the worst corner is no better than at the iteration before. Each iteration takes 45 runs of the full tree bench.

.. code-block:: sh

   "$PYTHON_EXE" benches/sizing/sizing.py --fit ratio_2_4 --jobs 3

The runs of iteration N are placed in ``build/sizing/fit/START/iteration_N/CORNER/``, and the steps from it in ``build/sizing/fit/START/iteration_N_WIDTH/CORNER/``, where ``WIDTH`` names the cell, stage and device (for example ``clkbuf_16_output_pfet``). The iterations are printed and written to ``build/sizing/fit/START/summary.txt`` and ``iterations.json``. A run that fails or cannot be read fails the search, as it fails a sweep. The search itself sees only widths and DCD values (``search`` in ``benches/sizing/sizing.py``), so the trim on the extracted path can use it with its own bench.

The table below was printed by ``"$PYTHON_EXE" benches/sizing/sizing.py --fit ratio_2_4 --jobs 2``, with the code of commit 32a3d5f and the kit's ngspice settings. It took 1052 s on two cores. Each stage is written as fingers x nFET / pFET width in um, and the DCD is in ps.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 15 15

   * - iteration
     - clkbuf_8 stages
     - clkbuf_16 stages
     - worst
     - predicted
   * - 0
     - 4 x 0.625/1.5, 8 x 0.52/1.2
     - 6 x 0.625/1.5, 16 x 0.52/1.2
     - ff, 9.0
     - start
   * - 1
     - 4 x 0.575/1.5, 8 x 0.47/1.16
     - 6 x 0.6/1.5, 16 x 0.47/1.15
     - ff, 8.3
     - 7.1
   * - 2
     - 4 x 0.525/1.5, 8 x 0.42/1.11
     - 6 x 0.57/1.495, 16 x 0.425/1.1
     - ff, 6.7
     - 5.3
   * - 3
     - 4 x 0.475/1.5, 8 x 0.42/1.155
     - 6 x 0.615/1.49, 16 x 0.42/1.05
     - ss, 7.4
     - 4.1

The search keeps iteration 2 and ends at iteration 3, which is worse at ``ss``. No nFET of the search reaches 0.75 um, so its widths, worst corners and predictions are the same as in the earlier run without the kit's settings, and it keeps the same iteration. It does not reach ``fitted_6`` (5.5 ps with the same finger counts) or ``fitted_8`` (4.7 ps), and note that ``fitted_8`` has 8 fingers in the first stage of ``gbhv__clkbuf_16``, which a search from ``ratio_2_4`` cannot change. Every iteration came out 1.2 to 3.3 ps worse than predicted, so the linear fit holds only roughly over a 0.05 um move. The chosen sizing stays ``fitted_8``.

Schematic optimum
-----------------

The schematic study chose ``fitted_8``. Until the trim below, ``cells/gbhv__clkbuf_8.spice`` held it, and so did the schematic of ``gbhv__clkbuf_16`` that the bench used before that cell was drawn. At commit 32a3d5f the row ``chosen`` ran these two files and gave the same figures as the ``fitted_8`` row.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 16 16 16

   * - cell
     - stage
     - fingers
     - nFET W (um)
     - pFET W (um)
     - P/N
   * - gbhv__clkbuf_8
     - first
     - 4
     - 0.42
     - 1.5
     - 3.57
   * - gbhv__clkbuf_8
     - output
     - 8
     - 0.42
     - 1.15
     - 2.74
   * - gbhv__clkbuf_16
     - first
     - 8
     - 0.75
     - 1.325
     - 1.77
   * - gbhv__clkbuf_16
     - output
     - 16
     - 0.42
     - 1.08
     - 2.57

All devices have L = 0.5 um. The figures of this sizing were printed by ``"$PYTHON_EXE" benches/sizing/sizing.py --only chosen --jobs 2``, with the code of commit 32a3d5f and the kit's ngspice settings (times in ps):

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - corner
     - DCD
     - delay, rise
     - delay, fall
     - transition, rise
     - transition, fall
     - limits met
   * - tt_025C_3v30
     - -3.3
     - 696.2
     - 692.9
     - 107.0
     - 107.3
     - yes
   * - ss_100C_3v00
     - -4.7
     - 958.4
     - 953.7
     - 147.5
     - 156.8
     - yes
   * - ff_n40C_3v60
     - 4.1
     - 526.9
     - 531.0
     - 78.8
     - 79.5
     - yes
   * - sf_025C_3v30
     - -3.4
     - 691.3
     - 688.0
     - 114.4
     - 101.3
     - yes
   * - fs_025C_3v30
     - -3.1
     - 705.1
     - 702.1
     - 100.8
     - 114.8
     - yes

The last column compares each row with the ``dcd``, ``insertion`` and ``slew`` rows of ``signoff/clkfan.limits.toml``. Note that three of the four stages have their nFET at the 0.42 um minimum, so a trim on the extracted path that calls for a weaker pull-down must come from wider pFETs instead. The optimum is steep: 0.05 um more on the output nFET of ``gbhv__clkbuf_8`` moves the typical DCD by -30 ps, and 0.05 um more on its output pFET by +11 ps (rows ``wider_out_nfet`` and ``wider_out_pfet``), so the trim needs the extracted path, not these schematics.

Trim on the extracted path
--------------------------

On the path built from the rc-extracted layouts, the schematic optimum lost its balance. Every corner moved towards a shorter high phase, by 5.7 to 12.4 ps, and the mean insertion delay at ``ss`` grew from 958 to 1229 ps for the rising edge. Stage by stage at tt, the root's contribution went from -27.7 to -36.4 ps, the branch pair's from -16.0 to -25.1 ps and the final stage's from +40.4 to +49.3 ps.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - schematic (ps)
     - extracted (ps)
     - shift (ps)
   * - tt_025C_3v30
     - -3.3
     - -12.3
     - -9.0
   * - ss_100C_3v00
     - -4.7
     - -16.2
     - -11.5
   * - ff_n40C_3v60
     - 4.1
     - -3.1
     - -7.2
   * - sf_025C_3v30
     - -3.4
     - -15.8
     - -12.4
   * - fs_025C_3v30
     - -3.1
     - -8.8
     - -5.7

An extracted run takes 10 to 40 times as long as a schematic run, so the fit search was not run on extracted layouts, which would take 45 of them for each iteration. The trim used the search on schematics with ``--shift`` instead. The runner first simulates the start row on its schematics and on its extracted layouts at every corner, and then adds each corner's difference (the shift) to every schematic result of the search. The widths it picks are drawn, extracted and run with ``--extracted``. The fit search's runs go to ``build/sizing/fit/START_shifted/``.

.. code-block:: sh

   "$PYTHON_EXE" benches/sizing/sizing.py --fit chosen --shift --iterations 2 --jobs 5

Each attempt below names its row in ``benches/sizing/candidates.txt``. Its widths come from the command in the last column, and its figures from ``sizing.py --extracted --only ROW`` and ``sizing.py --only ROW``. Each stage is written as fingers x nFET / pFET width in um, the DCD is in ps at tt, ss, ff, sf and fs, and the insertion delay is the mean of the outputs at ``ss`` for the rising and the falling edge. All runs used the runner and bench of commit 1c29c54.

.. list-table::
   :header-rows: 1
   :widths: 9 19 9 21 12 30

   * - attempt
     - clkbuf_8 | clkbuf_16
     - path
     - DCD (worst)
     - insertion at ss (ps)
     - widths from
   * - start
     - 4 x 0.42/1.5, 8 x 0.42/1.15 | 8 x 0.75/1.325, 16 x 0.42/1.08
     - extracted
     - -12.3, -16.2, -3.1, -15.8, -8.8 (ss, 16.2)
     - 1229.2, 1213.0
     - ``fitted_8``, the schematic optimum
   * -
     -
     - schematic
     - -3.3, -4.7, 4.1, -3.4, -3.1 (ss, 4.7)
     - 958.4, 953.7
     -
   * - 1, ``trim_1``
     - 4 x 0.42/1.5, 8 x 0.42/1.215 | 8 x 0.655/1.225, 16 x 0.47/1.175
     - extracted
     - 1.5, 1.1, 6.8, 0.5, 2.4 (ff, 6.8)
     - 1212.2, 1213.4
     - iteration 2 of ``--fit chosen --shift --iterations 2 --jobs 5``, which predicted -2.5, -3.7, 3.5, -3.2, -1.8
   * -
     -
     - schematic
     - 6.5, 7.8, 10.7, 9.2, 4.0 (ff, 10.7)
     - 945.4, 953.2
     -
   * - 2, ``trim_2``
     - 4 x 0.42/1.5, 8 x 0.42/1.13 | 8 x 0.615/1.125, 16 x 0.425/1.235
     - extracted
     - -7.2, -9.5, -0.1, -8.6, -5.8 (ss, 9.5)
     - 1225.3, 1215.8
     - iteration 2 of ``--fit trim_1 --shift --iterations 2 --jobs 6``, which predicted -2.7, -4.0, 3.6, -3.8, -1.5
   * -
     -
     - schematic
     - 2.3, 2.7, 7.5, 4.9, -0.0 (ff, 7.5)
     - 951.0, 953.7
     -
   * - 3, ``trim_3``
     - 4 x 0.42/1.5, 8 x 0.42/1.175 | 8 x 0.635/1.18, 16 x 0.45/1.2
     - extracted
     - -2.1, -3.7, 4.2, -3.2, -1.0 (ff, 4.2)
     - 1217.7, 1214.0
     - the straight line from ``trim_1`` to ``trim_2``, 0.45 of the way, on the 5 nm grid, which predicted -2.4, -3.7, 3.7, -3.6, -1.3
   * -
     -
     - schematic
     - 3.8, 4.3, 8.6, 6.4, 1.3 (ff, 8.6)
     - 948.1, 952.4
     -

Attempt 1 met the target of 8 ps. Both fit searches missed their prediction by 3.3 to 5.5 ps, in opposite directions, because the extracted path moves 1.3 to 2.2 times as far as the schematics for the same change of widths, which the shift does not model. From ``trim_1`` to ``trim_2`` the schematic DCD fell by 3.2 to 5.1 ps and the extracted DCD by 6.9 to 10.6 ps. Attempt 3 therefore took each corner's extracted DCD as linear along the line between the two attempts, and chose the point where ``ff`` and ``ss`` balance. It landed within 0.5 ps of that line at every corner.

The ``ss`` and ``ff`` corners set the floor. Supply and temperature move the nFET and the pFET in different measure, so the two corners cannot be balanced by the P/N ratio alone, and the three attempts keep them 5.7 to 9.4 ps apart.

Trimmed sizing
--------------

The trimmed sizing is ``trim_3``. ``cells/gbhv__clkbuf_8.spice`` and ``cells/gbhv__clkbuf_16.spice`` hold it, the generator draws it, and the row ``chosen`` runs it. The netlists that ``make extract`` writes for the two cells are the same, byte for byte, as those that ``--extracted --only trim_3`` drew and extracted, so the figures of ``trim_3`` are those of the library's cells.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 16 16 16

   * - cell
     - stage
     - fingers
     - nFET W (um)
     - pFET W (um)
     - P/N
   * - gbhv__clkbuf_8
     - first
     - 4
     - 0.42
     - 1.5
     - 3.57
   * - gbhv__clkbuf_8
     - output
     - 8
     - 0.42
     - 1.175
     - 2.80
   * - gbhv__clkbuf_16
     - first
     - 8
     - 0.635
     - 1.18
     - 1.86
   * - gbhv__clkbuf_16
     - output
     - 16
     - 0.45
     - 1.2
     - 2.67

These figures on the extracted path were printed by ``"$PYTHON_EXE" benches/sizing/sizing.py --extracted --only trim_3 --jobs 5`` (times in ps):

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - corner
     - DCD
     - delay, rise
     - delay, fall
     - transition, rise
     - transition, fall
     - limits met
   * - tt_025C_3v30
     - -2.1
     - 888.6
     - 886.5
     - 123.3
     - 127.5
     - yes
   * - ss_100C_3v00
     - -3.7
     - 1217.7
     - 1214.0
     - 167.2
     - 182.5
     - yes
   * - ff_n40C_3v60
     - 4.2
     - 677.9
     - 682.1
     - 92.9
     - 95.8
     - yes
   * - sf_025C_3v30
     - -3.2
     - 882.3
     - 879.1
     - 130.0
     - 122.0
     - yes
   * - fs_025C_3v30
     - -1.0
     - 900.0
     - 899.0
     - 117.9
     - 134.6
     - yes

The last column compares each row with the ``dcd`` (15 ps), ``insertion`` (1500 ps) and ``slew`` (250 ps) rows of ``signoff/clkfan.limits.toml``. The path has no wires between the cells, so the macro's trunk and tile wiring will add to the insertion delay, which has 282 ps left at ``ss``, and to the DCD.

Stage by stage
--------------

Each buffer of the path is non-inverting, so an output's high time exceeds that of ``CLK`` by the sum over the three buffers (root, branch pair, final) of each buffer's falling delay minus its rising delay. The bench measures each buffer's delays from its own input net (``trunk`` to ``branchK``, ``branchK`` to ``outN``), apart from the high times, and the runner fails a run in which an output's sum and its DCD differ by more than 1 ps. A sign error in either figure doubles the difference. At ``sf`` on the extracted path of ``trim_3`` (output 0, in ps):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - root
     - branch
     - final
     - sum
     - DCD from the high time
   * - -42.01
     - -13.80
     - +52.56
     - -3.25
     - -3.25

For the worst output, the two agree to 0.01 ps in every run of the trim, and every output of those runs passed the 1 ps check. The root and branch stages shorten the high phase, because their rising edge is the slower one at their heavy fan-out, and the final stage lengthens it by about as much.

Mismatch
--------

The trimmed path was run 30 times at tt with the kit's mismatch (the section ``tt_mm`` of the combined library, which varies the threshold voltage of each device). Every finger of an extracted netlist is its own device and draws its own value. Sample N runs with ``.option seed=N+1000`` under the deck's title line, so you can run any sample again on its own. The runner runs sample 1 twice and fails unless both runs print the same figures, and it fails when two samples print the same figures, which would mean that the seed did not reach the draw. It checks every sample's stage sums as the corner runs do.

.. code-block:: sh

   "$PYTHON_EXE" benches/sizing/mismatch.py --netlists build/extracted --jobs 6

Without ``--samples`` the runner runs 30 samples. Each sample gives four figures:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - DCD
     - as at the corners, the output with the largest magnitude, with its sign
   * - output skew
     - latest minus earliest 50% crossing of the 16 outputs, for the rising and the falling edge, the larger of the two
   * - branch skew
     - the same over the four branch nets, one for each tile
   * - insertion delay
     - mean of the rising and falling insertion delays, each the mean of the 16 outputs

These are the figures of that command with the bench of commit d5d2ab1, in ps, with sigma as the sample standard deviation (ddof = 1). The run of commit ed59a80, on the same netlists with the bench before its solver settings changed, gave the same figures to 0.01 ps:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - figure
     - mean
     - sigma
     - worst sample
   * - DCD
     - -5.08
     - 4.48
     - -11.14 (sample 9)
   * - output skew
     - 4.18
     - 1.00
     - 6.53 (sample 7)
   * - branch skew
     - 2.39
     - 0.74
     - 3.80 (sample 28)
   * - insertion delay
     - 887.56
     - 0.89
     - 889.39 (sample 28)

The skews were computed a second way for sample 7, the worst in output skew, from its log with a few lines of Python that are not kept. Each output's arrival was rebuilt as the trunk's delay plus the branch stage's plus the final stage's, as in the stage sums. The rebuilt arrivals differ from the measured ones by at most 0.0001 ps, and give the same spread (3.44 ps rising, 6.53 ps falling), the same latest outputs (1 and 10) and the same earliest (15 and 0). The branch skew came out 3.07 ps either way.

The path has no wires between its cells, so all of its skew comes from mismatch. The DCD's mean lies 3.0 ps below the nominal -2.1 ps at tt, and 26 of the 30 samples are negative. Every sample is inside the specification's mismatch rows (25 ps of DCD and 30 ps of skew), which the macro's benches will judge with its wires. Note that the project's stretch target of 5 ps of skew in each sample is already missed by five samples (7, 9, 15, 17 and 28) on this path, before the macro adds its wires. The DCD stays inside the stretch target of 12 ps in every sample, with 0.9 ps to spare in the worst. The same 30 seeds on the schematic optimum's extracted netlists (``make extract`` before the trim, run with ``--jobs 3``) gave a DCD of -16.06 ps on average against -12.31 ps nominal, a sigma of 2.85 ps and a worst sample of -21.31 ps, an output skew of 4.14 ps on average (worst 6.35 ps) and a branch skew of 2.44 ps (worst 3.86 ps). Both sizings lose 3 to 4 ps of mean DCD under mismatch, and the trimmed sizing spreads more (sigma 4.48 against 2.85 ps). The cause of either was not studied.

Bench time
----------

One run of the extracted path at a corner takes about 55 s on one thread, and one mismatch sample takes the same. A schematic run takes 10 to 25 s. These runs decide how the macro's benches must be set up to fit the CI budget.

The bench of commit 4878932 took 273 s at tt and that of commit d5d2ab1 took 53 s, both run with ``sizing.py --extracted --only chosen --corners tt_025C_3v30 --jobs 1`` at the same time, each on one thread, on the trimmed netlists of ``make extract``. Three settings changed: KLU's pivot threshold (``pivrel=0.1``), so the operating point converges without source stepping, a step set by truncation error up to 200 ps (``trtol=0.003``) in place of a fixed 5 ps limit, and a window of 8 ns with the figures taken on the first period in place of 17.5 ns and the second. The operating point of the extracted path took 122 s with the default threshold and 17 s with 0.1, measured as runs of 0.05 ns, one after the other on the loaded machine. The tree now takes 565 time points at tt and 594 at ss, counted with a copy of the deck that printed ``length(time)``, against 3,532 before. The table below gives each corner's figures with both benches, from ``sizing.py --extracted --only chosen --jobs 5`` on each commit, run one after the other on the loaded eight-core machine (times in s, figures in ps, each shift the new value less the old):

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 14 12

   * - corner
     - DCD
     - delay, rise
     - delay, fall
     - transition, rise
     - transition, fall
     - run time
   * - tt_025C_3v30
     - -2.146 to -2.151
     - +0.007
     - +0.001
     - +0.049
     - +0.039
     - 301 to 77
   * - ss_100C_3v00
     - -3.724 to -3.753
     - +0.061
     - +0.032
     - +0.020
     - +0.081
     - 306 to 79
   * - ff_n40C_3v60
     - 4.160 to 4.176
     - -0.053
     - -0.037
     - +0.006
     - -0.047
     - 272 to 83
   * - sf_025C_3v30
     - -3.248 to -3.239
     - +0.002
     - +0.010
     - +0.090
     - -0.039
     - 264 to 80
   * - fs_025C_3v30
     - -1.024 to -1.037
     - +0.013
     - +0.000
     - +0.065
     - +0.070
     - 364 to 82

No figure moved by more than 0.09 ps, in line with the architecture's side-by-side trial of the same settings (0.081 ps over 131 figures). The 30 mismatch samples gave the same statistics to 0.01 ps (section *Mismatch*).

The variants below were run at tt on the extracted netlists of the schematic optimum, one thread each, with a copy of the bench of commit 4878932 whose solver, step, window or analysis was edited for each variant. The copy and the scripts that edited it are not kept in the repository. Other runs kept the eight-core machine at a load of 3 to 10, and the same run took 133 to 177 s at different loads, so the times are good to about 20%. The shifts are against the reference, in ps.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 16 16

   * - variant
     - time (s)
     - time points
     - Newton iterations
     - DCD shift
     - mean delay shift, rise and fall
   * - default solver, 5 ps step, 17.5 ns, second period (reference)
     - 644
     - 3532
     - 8056
     - 0
     - 0, 0
   * - KLU, 5 ps, 17.5 ns (the bench as committed)
     - 305
     - 3532
     - 15444
     - 0.000
     - 0.000, 0.000
   * - default solver, 10 ps step
     - 353
     - 1782
     - 4413
     - -0.034
     - +0.226, +0.192
   * - default solver, 2.5 ps step
     - 1393
     - 7032
     - 15876
     - -0.007
     - -0.055, -0.062
   * - KLU, 10 ps step
     - 1039
     - 2485
     - 53490
     - -0.034
     - +0.226, +0.192
   * - first period, 5 ps, 7.5 ns
     - 378
     - 1520
     - 3539
     - 0.000
     - 0.000, 0.000
   * - first period, 10 ps, 7.5 ns
     - 145
     - 770
     - 1833
     - -0.034
     - +0.226, +0.192
   * - first period, 20 ps, 7.5 ns
     - 130
     - 395
     - 1143
     - -0.124
     - +1.015, +0.892
   * - KLU, first period, 5 ps
     - 184
     - 1520
     - 9655
     - 0.000
     - 0.000, 0.000
   * - operating point only, default solver
     - 12
     -
     - 8
     -
     -
   * - operating point only, KLU
     - 90
     -
     - 4627
     -
     -
   * - model library only
     - 8 to 9
     -
     - 3
     -
     -

The time is the number of Newton iterations times the cost of one. At 5 ps every run is held to the step limit, so the window divided by the step sets the number of time points. An iteration costs 78 ms with the default solver and 19 ms with KLU, but KLU needs more iterations for each point (3.1 against 2.3 at 5 ps, and 17 to 32 at 10 ps, with rejected steps). Every KLU run's operating point failed plain Newton and gmin stepping and converged by source stepping, which cost about 75 s. The runner did not report this then, and since commit d5d2ab1 it prints a note for every stepped operating point. Reading the model library takes 8 to 9 s of the 13 to 15 s before the transient. The mismatch section costs nothing measurable: a sample with ``tt_mm`` took 731 s with the default solver and 316 s with KLU, against 644 and 305 s at ``tt``, with the same settings.

The first period after the operating point gave the same figures as the second to 0.001 ps, because the tree settles well within each half period. For the macro's benches, the first period with a 10 ps step and the default solver (``.tran 10p 7.5n``, measures at ``RISE=1`` and ``FALL=1``) takes about 145 s and moves the DCD by 0.03 ps, the mean delays by 0.2 ps and the skews of a mismatch sample by 0.04 ps at most. A 20 ps step moves the delays by 1 ps and saves only another 10%. With KLU's default pivot threshold, a fixed step of 10 ps cost more than one of 5 ps, because of rejected steps. The settings of commit d5d2ab1 above replace all of these variants.

The runs of this document took these times, each on one thread with other runs beside it:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - run
     - time per run (s)
     - runs at a time
   * - extracted path, one corner, ``chosen``, bench of d5d2ab1
     - 77 to 83
     - 5
   * - mismatch sample of ``chosen``, bench of d5d2ab1
     - 51 to 72, 57 on average
     - 6
   * - extracted path, one corner, ``trim_3``, bench of 1c29c54
     - 316 to 415
     - 5
   * - extracted path, one corner, ``trim_2``, bench of 1c29c54
     - 201 to 273
     - 5
   * - mismatch sample of ``trim_3``, bench of ed59a80
     - 192 to 505, 281 on average
     - 5
   * - mismatch sample of the schematic optimum, bench of ed59a80
     - 240 to 474, 329 on average
     - 3
   * - schematic path, one corner
     - 9 to 29
     - 1 to 5

Hand check
----------

The output transition of ``gbhv__clkbuf_16`` is checked at ``sf``, where the two edges differ most, on the schematics of the trimmed sizing. With the output stage fully on, its 16 fingers charge or discharge the 100 fF load through 60% of VDD, so t = C x 0.6 VDD / (16 I), with I per finger at Vds = VDD/2 from ``"$PYTHON_EXE" benches/sizing/sizing.py --currents --nfet-width 0.45 --pfet-width 1.2 --jobs 2``. The bench figures come from ``"$PYTHON_EXE" benches/sizing/sizing.py --only trim_3 --jobs 1``. Both ran with the code of commit 1c29c54.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - edge
     - I per finger at sf (uA)
     - hand estimate (ps)
     - bench (ps)
     - bench / hand
   * - rise (pFET)
     - 149.8
     - 100 fF x 1.98 V / 2.397 mA = 82.6
     - 106.0
     - 1.28
   * - fall (nFET)
     - 164.6
     - 100 fF x 1.98 V / 2.634 mA = 75.2
     - 99.0
     - 1.32

Both edges come out about 30% slower in the bench, because the output stage's gate is still moving during the transition and the gate-drain overlap adds to the load. The hand estimate puts the rise 7.4 ps behind the fall, and the bench puts it 7.0 ps behind, so a factor of two in the load or the current, or a swapped edge, would show at once. On the extracted path the same edges take 130.0 and 122.0 ps.
