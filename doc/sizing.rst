Clock buffer sizing
===================

The clock buffers ``gbhv__clkbuf_8`` and ``gbhv__clkbuf_16`` are sized on schematics, before their layout, so that the duty-cycle distortion (DCD) at the outputs of ``gbhv__clkfan_16`` is smallest at the worst of the five corners of the specification. The chosen sizing gives at most 4.7 ps at any corner, against 76.6 ps for the first sizing and the 15 ps limit of the ``dcd`` row in ``signoff/clkfan.limits.toml``. The study has no wiring and no diffusion capacitance, so the final widths are trimmed later on the extracted path.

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

An ideal source drives ``CLK`` at 100 MHz and 50% duty, with 333 ps edges from 0 to 100% (200 ps from 20 to 80%). The transient starts from the DC operating point, runs to 17.5 ns with a 5 ps step limit, and every figure is measured on the second period, from the rising edge at 10.5 ns and the falling edge that follows. Each run uses one ngspice thread and the kit's ngspice settings (``set ngbehavior=hsa`` and ``set ng_nomodcheck`` in the ``.spiceinit`` of its run folder). The kit's combined library is selected with ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` and the process name of the corner.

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

The schematics give no source and drain areas (as in ``cells/gbhv__inv_1.spice``), so junction capacitance is left out and only gate and overlap capacitance load each stage. Because all cells of a level are equal and there are no wires, the 16 outputs switch together and the tree shows no skew.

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
   "$PYTHON_EXE" benches/sizing/sizing.py --currents --nfet-width 0.42 --pfet-width 1.08

``--jobs`` sets the number of ngspice processes at a time (2 if it is left out), and each runs with one thread. The candidates are read from ``benches/sizing/candidates.txt``, one row each, with the finger count and the nFET and pFET widths per finger of each stage. The row ``chosen cells`` runs ``cells/gbhv__clkbuf_8.spice`` with ``benches/sizing/gbhv__clkbuf_16.spice``, and every other row is written as a schematic into its run folder. Before any transient, each schematic is read back and checked against the layout limits below. Use ``--only NAME ...`` and ``--corners CORNER ...`` to run a subset.

Every run has its own folder ``build/sizing/CANDIDATE/CORNER/`` with the deck, the ngspice log and the command line. The tables are printed and written to ``build/sizing/summary.txt``, and the figures to ``build/sizing/results.json``. The run fails, naming the candidate and the corner, when ngspice exits with an error or prints one, when a measurement fails, is missing, repeated or unreadable, or when the bench stops before its end. It also fails on a sizing outside the limits and on a missing ngspice or kit. The tests of the runner are run with ``"$PYTHON_EXE" -m pytest tests/sizing`` and use the inputs in ``tests/cases/sizing/``.

A run takes about 10 to 15 s, most of it to read the model library. The runs named in this document were pinned to two cores with ``taskset -c 2,3``. On them the full sweep of 9 candidates at 5 corners took 299 s with ``--jobs 2``, and the chosen sizing alone took 74 s, both including the device currents. The times with ``--jobs 3`` were not measured with the kit's settings.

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
   * - chosen (cells)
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

Chosen sizing
-------------

The chosen sizing is ``fitted_8``. ``cells/gbhv__clkbuf_8.spice`` holds it for ``gbhv__clkbuf_8``, and ``benches/sizing/gbhv__clkbuf_16.spice`` holds the ``gbhv__clkbuf_16`` used by the bench until that cell is drawn. The row ``chosen`` runs these two files and gives the same figures as the ``fitted_8`` row.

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

All devices have L = 0.5 um. The figures of the chosen sizing were printed by ``"$PYTHON_EXE" benches/sizing/sizing.py --only chosen --jobs 2``, with the code of commit 32a3d5f and the kit's ngspice settings (times in ps):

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

Hand check
----------

The output transition of ``gbhv__clkbuf_16`` is checked at ``sf``, where the two edges differ most. With the output stage fully on, its 16 fingers charge or discharge the 100 fF load through 60% of VDD, so t = C x 0.6 VDD / (16 I), with I per finger at Vds = VDD/2 from ``"$PYTHON_EXE" benches/sizing/sizing.py --currents --nfet-width 0.42 --pfet-width 1.08 --jobs 2``, with the code of commit 32a3d5f and the kit's ngspice settings. The bench figures are those of the chosen sizing above.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - edge
     - I per finger at sf (uA)
     - hand estimate (ps)
     - bench (ps)
     - bench / hand
   * - rise (pFET)
     - 134.9
     - 100 fF x 1.98 V / 2.158 mA = 91.7
     - 114.4
     - 1.25
   * - fall (nFET)
     - 154.9
     - 100 fF x 1.98 V / 2.478 mA = 79.9
     - 101.3
     - 1.27

Both edges come out 25% slower in the bench, because the output stage's gate is still moving during the transition and the gate-drain overlap adds to the load. The hand estimate puts the rise 12 ps behind the fall, and the bench puts it 13 ps behind, so a factor of two in the load or the current, or a swapped edge, would show at once.
