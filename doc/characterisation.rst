Characterisation
================

The Liberty files in ``lib/`` and the Verilog models in ``verilog/`` are written from ngspice runs of the netlists that ``signoff extract`` writes from the layout, after ``make netcheck`` has passed on them. Nothing is taken from the schematics. You get one Liberty file for each corner of the specification:

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 28

   * - file
     - process
     - VDD (V)
     - temperature (C)
     - library and operating conditions
   * - ``lib/gbhv__tt_025C_3v30.lib``
     - tt
     - 3.3
     - 25
     - ``gbhv__tt_025C_3v30``, ``tt_025C_3v30``
   * - ``lib/gbhv__ss_100C_3v00.lib``
     - ss
     - 3.0
     - 100
     - ``gbhv__ss_100C_3v00``, ``ss_100C_3v00``
   * - ``lib/gbhv__ff_n40C_3v60.lib``
     - ff
     - 3.6
     - -40
     - ``gbhv__ff_n40C_3v60``, ``ff_n40C_3v60``

Both views are generated and say so in their first lines. Do not edit them. After a change to a layout or to ``char/``, run ``make views`` and commit what it copies into ``lib/`` and ``verilog/``. Sign-off compares the committed files with a fresh build (``[[rebuilt]]`` in ``signoff/gbhv.toml``) and simulates the tables again (logic, liberty and arcs).

Definitions
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - input transition (``index_1``)
     - 20% to 80% time of a straight input ramp, so the ramp takes index_1 / 0.6 from rail to rail. ``slew_derate_from_library`` is 1.
   * - delay
     - input at 50% of VDD to output at 50% of VDD
   * - output transition
     - 20% to 80% of VDD, for both edges
   * - internal energy
     - energy drawn from VPWR and VPB over the edge and its settling, less leakage over the same time and, for a rising output, less the load's C VDD\ :sup:`2`. The table unit is pJ. A falling output can show a small negative figure, because the rising input pushes charge into VPWR through the pFET's gate overlap.
   * - pin capacitance
     - charge drawn from the input source over a whole edge and its settling, divided by VDD, at input transition 0.2 ns with the middle load on the output. ``capacitance`` is the larger of ``rise_capacitance`` and ``fall_capacitance``.
   * - leakage
     - DC power of all sources with the input low (``!A``) and high (``A``), taken with ngspice's gmin at 1e-15 S. With the default of 1e-12 S the conductance that ngspice adds at every node would dominate: inv_1 with A high gives 10.9 pW at the default and 0.032 pW at 1e-15 S at tt. ``cell_leakage_power`` is the mean of the two states.
   * - area
     - width times height from the cell's LEF, which the generator writes from the layout

The tap and fill cells have no devices, so they are not simulated. Their Liberty cells carry the area, the supply pins and zero leakage, and are marked ``dont_use`` and ``dont_touch``.

Index values
------------

Every table is 7 slews by 7 loads. The slews are the same for every cell, and each cell's loads run up to its ``max_capacitance``:

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - cell
     - index_2, loads (pF)
     - max_capacitance (pF)
   * - all cells, index_1
     - slews 0.02, 0.06, 0.2, 0.5, 1.0, 1.8, 3.0 ns
     -
   * - ``gbhv__inv_1``
     - 0.001, 0.003, 0.008, 0.02, 0.045, 0.1, 0.2
     - 0.2
   * - ``gbhv__inv_4``
     - 0.004, 0.012, 0.032, 0.08, 0.18, 0.4, 0.8
     - 0.8
   * - ``gbhv__clkbuf_8``
     - 0.004, 0.012, 0.032, 0.08, 0.18, 0.4, 0.8
     - 0.8

At its largest load each cell gives an output transition of about 3 ns at ss (2.2 ns for ``gbhv__clkbuf_8``), the top of the slew index, so a net that stays within ``max_capacitance`` never drives a table past its range. The points are closer together at the low end, where delay bends against slew and load.

The first grid (slews 0.02, 0.05, 0.1, 0.2, 0.5, 1.2 and 3.0 ns, loads 0.001, 0.004, 0.01, 0.02, 0.04, 0.09 and 0.2 pF for ``gbhv__inv_1``) left a wide step between 1.2 and 3.0 ns. The grid above was chosen by simulating each cell again at the geometric midpoints between grid points and comparing the tables' linear interpolation with that run. You can repeat the comparison with these commands, which simulate the midpoints in ``char/midpoints.toml`` and compare each table with them:

.. code-block:: sh

   $PYTHON_EXE char/characterise.py --cells-file char/midpoints.toml --out build/midpoints \
       gbhv__inv_1 gbhv__inv_4 gbhv__clkbuf_8
   $PYTHON_EXE char/interpolation.py --between build/midpoints --corner tt_025C_3v30 \
       --corner ss_100C_3v00 --corner ff_n40C_3v60 gbhv__inv_1 gbhv__inv_4 gbhv__clkbuf_8

The largest error between grid points, over the four delay and transition tables and the three corners, is:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - cell
     - first grid
     - chosen grid
   * - ``gbhv__inv_1``
     - +56.4 ps (3.3%), fall transition at ss, 1.9 ns, 0.134 pF
     - -38.8 ps (2.6%), rising delay at ss, 2.3 ns, 0.067 pF
   * - ``gbhv__inv_4``
     - +56.3 ps (2.8%), rise transition at ss, 1.9 ns, 0.537 pF
     - -39.1 ps (2.6%), rising delay at ss, 2.3 ns, 0.268 pF
   * - ``gbhv__clkbuf_8``
     - -13.7 ps (2.7%), falling delay at ss, 1.9 ns, 0.025 pF
     - -7.5 ps (1.1%), rising delay at ss, 2.3 ns, 0.051 pF

In the chosen grid, relative errors above 3% occur in two places, both where the figure is small. At the two fastest midpoint slews (0.035 and 0.11 ns) and light loads, delays and transitions are off by up to 7.4%, which is at most 5.3 ps. At slow slews and the lightest loads the falling delay of the inverters crosses zero, so its relative error is large, but it is at most 3.5 ps. The first grid's figures come from the same two commands with its own settings file and midpoints, which are not kept.

Running it
----------

``make`` runs the characterisation after the extraction and ``make netcheck``, and then writes Liberty and Verilog into ``build/``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - command
     - what it does
   * - ``make char``
     - extracts, checks and characterises every library cell at every corner (``char/characterise.py``)
   * - ``make liberty``
     - writes ``build/lib/gbhv__CORNER.lib`` from the results in ``build/char`` (``char/liberty.py``)
   * - ``make verilog``
     - writes ``build/verilog/CELL.v`` from the typical Liberty (``char/verilog.py``)
   * - ``make views``
     - all three, then copies the Liberty and Verilog into ``lib/`` and ``verilog/``
   * - ``make crosscheck``
     - compares three figures with hand calculations and a plain transient (``char/crosscheck.py``)

``char/cells.toml`` holds each cell's function, loads and settling time. One ngspice deck is written for each cell and corner in ``build/char/CORNER/CELL/deck.spice``. It loads the kit's combined model library once, runs two operating points for leakage and then loops over the seven slews in a ``.control`` block. Each transient drives eight copies of the cell from the same straight ramp: copy 0 carries the middle load and has its own input source and supply for the pin capacitance, and copies 1 to 7 carry the seven loads, each with its own supply for the energy. The input rises, is held, falls and is held again, so one transient gives both edges. The step limit is 10 ps.

The run fails, naming the cell, the corner and the point, when ngspice exits with an error or prints one, when a measure fails, is missing or cannot be read, when an output has not settled within 2% of its rail before the next edge, or when a delay table does not grow with load at every slew. One ngspice process runs per worker, with one thread, and there are as many workers as cores the process may use (``--jobs`` sets another number).

Run time
--------

``make char`` prints the time of each run, and ``build/char/CORNER/CELL/result.json`` keeps it. These times come from ``.ci/run`` on a fresh clone of commit bddae8c, pinned to two cores, so two ngspice runs shared them:

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - cell
     - tt_025C_3v30 (s)
     - ss_100C_3v00 (s)
     - ff_n40C_3v60 (s)
   * - ``gbhv__inv_1``
     - 11.6
     - 12.2
     - 9.6
   * - ``gbhv__inv_4``
     - 16.5
     - 19.5
     - 15.5
   * - ``gbhv__clkbuf_8``
     - 42.8
     - 34.8
     - 32.3

The tap and fill cells take no time. The whole characterisation took 112 s of that run. An ngspice run that only loads the models and solves one operating point of gbhv__clkbuf_8 took 8.8 s on this machine, so most of the time of the small cells goes to loading the models.

Verilog
-------

Each model in ``verilog/`` has the cell's ports in LEF order, a continuous assignment for the function and a ``specify`` block. The delays in the block are the typical Liberty's ``cell_rise`` and ``cell_fall`` at input transition 0.2 ns and the fourth load of the cell's index (0.02 pF for ``gbhv__inv_1``, 0.08 pF for the other two). The first lines of each file state the point.

Cross-checks
------------

``make crosscheck`` (``char/crosscheck.py``) compares three kinds of figure with an independent value at one point each, at tt. The hand values read the oxide thickness, overlap and junction parameters of the g5v0d10v5 devices from the kit's model cards at run time. The delay comparison runs its own ngspice deck of one ``gbhv__clkbuf_8`` with a PWL ramp and measures the crossings in NumPy, not with ``meas``.

.. list-table::
   :header-rows: 1
   :widths: 30 13 13 12 12 20

   * - figure
     - characterised
     - independent
     - agreement
     - bound
     - independent value
   * - ``gbhv__inv_1`` A, rise capacitance
     - 4.293 fF
     - 3.784 fF
     - ratio 1.134
     - 1/1.4 to 1.4
     - Cox W L of both gates plus the extracted wiring on A
   * - ``gbhv__inv_1`` A, fall capacitance
     - 4.286 fF
     - 3.784 fF
     - ratio 1.133
     - 1/1.4 to 1.4
     - the same
   * - ``gbhv__inv_1`` rise plus fall energy, 0.02 ns, 0.001 pF
     - 27.59 fJ
     - 26.84 fJ
     - ratio 1.028
     - 1/1.4 to 1.4
     - C V\ :sup:`2` of Y: wiring, drain junctions at zero bias, and twice the wiring and gate overlap to A
   * - ``gbhv__clkbuf_8`` rising delay, 0.2 ns, 0.4 pF
     - 687.01 ps
     - 687.00 ps
     - +0.01 ps
     - 3 ps
     - plain transient
   * - ``gbhv__clkbuf_8`` falling delay, 0.2 ns, 0.4 pF
     - 737.20 ps
     - 737.18 ps
     - +0.02 ps
     - 3 ps
     - plain transient

The hand capacitance leaves out the overlap and Miller charge, so it reads about 12% low. The hand energy leaves out short-circuit current and channel charge, which add, and the fall of junction capacitance with reverse bias and the charge returned at a fast edge, which subtract, so its close agreement is partly a cancellation. A bound of 1.4 either way still puts a factor of two outside. The delay point is chosen where rise and fall differ by 50 ps, and the script refuses a point where they differ by less than twice the bound, so a swapped edge cannot pass. The figures above are from ``make crosscheck`` in the same ``.ci/run`` of commit bddae8c.
