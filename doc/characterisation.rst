Characterisation
================

The Liberty files in ``lib/`` and the Verilog models in ``verilog/`` are written from ngspice runs of the netlists that ``signoff extract`` writes from the layout, after ``make netcheck`` has passed on them. Every cell with devices is extracted with ``parasitics = "rc"`` in ``signoff/gbhv.toml``, so the netlists carry the resistance of the cell's own wires, contacts and poly as well as its capacitance, and the Liberty is characterised on them. Nothing is taken from the schematics. You get one Liberty file for each corner of the specification:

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
   * - ``gbhv__clkbuf_16``
     - 0.008, 0.024, 0.064, 0.16, 0.36, 0.8, 1.6
     - 1.6

At its largest load each cell gives an output transition of about 3 ns at ss (2.3 ns for ``gbhv__clkbuf_8`` and 2.1 ns for ``gbhv__clkbuf_16``), the top of the slew index, and with a 3 ns input ``gbhv__inv_1`` and ``gbhv__inv_4`` reach 3.17 and 3.19 ns at ``max_capacitance`` in the ss Liberty, just past the top of the slew index and ``max_transition``. The points are closer together at the low end, where delay bends against slew and load.

The first grid (slews 0.02, 0.05, 0.1, 0.2, 0.5, 1.2 and 3.0 ns, loads 0.001, 0.004, 0.01, 0.02, 0.04, 0.09 and 0.2 pF for ``gbhv__inv_1``) left a wide step between 1.2 and 3.0 ns. The grid above was chosen by simulating each cell again at the geometric midpoints between grid points and comparing the tables' linear interpolation with that run. You can repeat the comparison with these commands, which simulate the midpoints in ``char/midpoints.toml`` and compare each table with them:

.. code-block:: sh

   $PYTHON_EXE char/characterise.py --cells-file char/midpoints.toml --out build/midpoints \
       gbhv__inv_1 gbhv__inv_4 gbhv__clkbuf_8 gbhv__clkbuf_16
   $PYTHON_EXE char/interpolation.py --between build/midpoints --corner tt_025C_3v30 \
       --corner ss_100C_3v00 --corner ff_n40C_3v60 gbhv__inv_1 gbhv__inv_4 gbhv__clkbuf_8 gbhv__clkbuf_16

The largest error between grid points, over the four delay and transition tables and the three corners, is below. The chosen grid's figures come from the rc netlists at commit 123c799, and those of ``gbhv__clkbuf_16``, which had no first grid, from its trimmed layout at commit 1c29c54. The figures of ``gbhv__clkbuf_8`` are from its sizing before the trim.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - cell
     - first grid
     - chosen grid
   * - ``gbhv__inv_1``
     - +56.4 ps (3.3%), fall transition at ss, 1.9 ns, 0.134 pF
     - -38.7 ps (3.0%), falling delay at ss, 2.3 ns, 0.067 pF
   * - ``gbhv__inv_4``
     - +56.3 ps (2.8%), rise transition at ss, 1.9 ns, 0.537 pF
     - -38.9 ps (3.0%), falling delay at ss, 2.3 ns, 0.268 pF
   * - ``gbhv__clkbuf_8``
     - -13.7 ps (2.7%), falling delay at ss, 1.9 ns, 0.025 pF
     - -7.4 ps (1.0%), rising delay at ss, 2.3 ns, 0.051 pF
   * - ``gbhv__clkbuf_16``
     - not run
     - -7.2 ps (1.4%), rising delay at ss, 2.3 ns, 0.101 pF

In the chosen grid, relative errors above 3% occur in two places, both where the figure is small. At the two fastest midpoint slews (0.035 and 0.11 ns) and light loads, delays and transitions are off by up to 6.7%, which is at most 5.5 ps. At slow slews and the lightest loads the falling delay of the inverters crosses zero, so its relative error is large, but it is at most 3.4 ps. The first grid's figures come from the same two commands on the C-only netlists, with its own settings file and midpoints, which are not kept.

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

``char/cells.toml`` holds each cell's function, loads and settling time. One ngspice deck is written for each cell and corner in ``build/char/CORNER/CELL/deck.spice``. It loads the kit's combined model library once, selects ngspice's KLU solver with the settings of *Solver settings* below, runs two operating points for leakage and then loops over the seven slews in a ``.control`` block. Each transient drives eight copies of the cell from the same straight ramp: copy 0 carries the middle load and has its own input source and supply for the pin capacitance, and copies 1 to 7 carry the seven loads, each with its own supply for the energy. The input rises, is held, falls and is held again, so one transient gives both edges. The time step follows the truncation error, up to 200 ps.

Each run folder gets a ``.spiceinit`` with the kit's own ngspice settings (``ngbehavior=hsa`` and ``ng_nomodcheck``, as in the kit's ``libs.tech/ngspice/spinit``), one thread and ``rndseed=1``. Sign-off's runs use the same settings, so both simulate the same models.

Wiring resistance
-----------------

The resistance of a cell's own wiring, contacts and poly slows it, and the rc netlists carry it. To keep it small against the drive of the transistors, the inverter chain is strapped as ``doc/row_template.rst`` describes: each source strap runs to its rail in li1 as wide as the drains beside it allow, a stage with several fingers has a licon on every gate finger under an li1 bar, and the drains of such a stage are joined in met1 from mcons on each drain strap. The project's design target is that each logic cell's rc delay at its middle table point at tt (input transition 0.2 ns, the fourth load) is within 5% of its delay on the C-only netlist of the same layout.

``make wiring`` measures it. It extracts the logic cells again with ``char/c_only.toml``, a study configuration with ``parasitics = "c"`` that signs nothing off, characterises both netlists at the middle point with ``char/middle.toml``, and compares them with ``char/wiring.py``. These are its figures at commit 123c799:

.. list-table::
   :header-rows: 1
   :widths: 19 9 18 18 18 18

   * - cell
     - load (pF)
     - rising delay, C-only to rc (ps)
     - falling delay (ps)
     - rising transition (ps)
     - falling transition (ps)
   * - ``gbhv__inv_1``
     - 0.02
     - 244.89 to 254.48 (+3.92%)
     - 210.95 to 215.62 (+2.21%)
     - 237.29 to 251.55 (+6.01%)
     - 192.62 to 198.85 (+3.24%)
   * - ``gbhv__inv_4``
     - 0.08
     - 242.55 to 253.68 (+4.59%)
     - 208.75 to 214.39 (+2.70%)
     - 233.87 to 250.74 (+7.21%)
     - 190.15 to 198.22 (+4.24%)
   * - ``gbhv__clkbuf_8``
     - 0.08
     - 304.13 to 319.29 (+4.99%)
     - 298.47 to 312.34 (+4.65%)
     - 167.30 to 182.82 (+9.27%)
     - 168.43 to 180.32 (+7.06%)

The clock buffers were trimmed afterwards (doc/sizing.rst), and ``gbhv__clkbuf_16`` was added at its middle point (0.2 ns, 0.16 pF). These rows come from ``make wiring`` at commit cbc0da2, where the other two cells gave the same figures as above:

.. list-table::
   :header-rows: 1
   :widths: 19 9 18 18 18 18

   * - cell
     - load (pF)
     - rising delay, C-only to rc (ps)
     - falling delay (ps)
     - rising transition (ps)
     - falling transition (ps)
   * - ``gbhv__clkbuf_8``, trimmed
     - 0.08
     - 302.91 to 318.05 (+5.00%)
     - 299.70 to 313.68 (+4.66%)
     - 164.57 to 180.11 (+9.44%)
     - 168.61 to 180.52 (+7.06%)
   * - ``gbhv__clkbuf_16``
     - 0.16
     - 259.43 to 274.91 (+5.97%)
     - 319.33 to 336.67 (+5.43%)
     - 156.72 to 174.35 (+11.25%)
     - 163.20 to 176.93 (+8.41%)

``gbhv__clkbuf_16`` misses the target on both delays and is listed here as a miss. Its stages are drawn by the same inverter chain as the other cells, with the same straps, and no attempt was made on its layout, because any change to it needs the trim on the extracted path again. The trimmed ``gbhv__clkbuf_8`` meets the target with 0.002% to spare on its rising delay (+4.998%). The transitions grow more than the delays, and the target does not bound them.

Most of what remains sits in the source connections, whose contacts no strap can bypass. Magic's extraction gives each licon 585 ohm on P diffusion and 185 ohm on N diffusion, and a source column holds four licons on a 1.5 um pFET and one on a 0.42 um nFET. In a probe that shorted every other net's resistors (not kept in the project), the supply connections alone added 3.7% to the rising delay of ``gbhv__inv_4`` and 3.4% to that of ``gbhv__clkbuf_8`` in attempt 2 below.

Three attempts are recorded. Each attempt's figures come from the commands of ``make wiring`` on the generator as changed for that attempt. Only the last is committed, and the changes of the earlier ones are described here. All rows but the committed one, and the variants further below, were simulated before the decks selected KLU, which gives the same delays and transitions (see *Run time*). Each cell gives the rising and falling delay's growth from the C-only netlist to the rc one:

.. list-table::
   :header-rows: 1
   :widths: 37 16 16 16 15

   * - layout
     - ``gbhv__inv_1``
     - ``gbhv__inv_4``
     - ``gbhv__clkbuf_8``
     - ``gbhv__clkbuf_8`` rc rising delay (ps)
   * - before, commit 0f3734c: 0.17 um li1 source straps, one gate contact at the left of each stage, drains joined by an li1 bar in the contact row
     - +4.75%, +2.77%
     - +7.28%, +5.06%
     - +8.94%, +8.49%
     - 324.67
   * - 1: source straps as wide as the drains allow; the poly gate strap as tall as the diffusions allow
     - +3.92%, +2.21%
     - +6.07%, +4.28%
     - +7.79%, +7.37%
     - 322.83
   * - 2: a licon on every gate finger under an li1 bar; the drains of a multi-finger stage joined in met1, with the output pin on met1; the poly strap back to 0.27 um
     - +3.92%, +2.21%
     - +4.59%, +2.70%
     - +4.99%, +4.64%
     - 319.08
   * - 3 (committed): the met1 spine on routing track y = 3.145 um, 0.32 um tall, so that a via fits at every track crossing
     - +3.92%, +2.21%
     - +4.59%, +2.70%
     - +4.99%, +4.65%
     - 319.29

The taller poly strap of attempt 1 did not lower the gate's resistance in Magic's network, and attempt 2 returned to the first strap. These variants of attempt 2 met the target with more margin in ``gbhv__clkbuf_8`` but made its rc delay longer, because the capacitance they added cost more than the resistance they saved, so they were not kept:

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - variant of attempt 2, ``gbhv__clkbuf_8``
     - rising delay growth
     - rc rising delay (ps)
   * - li1 gate bars filling the contact row (0.445 um tall against 0.2 um)
     - +4.51%
     - 321.61
   * - the first stage's met1 along the top of the cell, dropping onto the output stage's gate bar at each of its sources
     - +4.32%
     - 330.74
   * - the same with one drop at the middle of the output stage
     - +4.47%
     - 321.72
   * - met1 from the VPWR rail down each pFET source column, with the drain spines moved below the contact row
     - +4.80%
     - 319.23

Gate resistance by hand
~~~~~~~~~~~~~~~~~~~~~~~

The last steps of ``make wiring`` check one figure of the table by hand: the delay that the resistance of ``gbhv__inv_4``'s input net alone adds. ``char/gate_rc.py merge`` writes the rc netlist with the 16 resistors of net A taken out and its pieces joined into one node. At the middle point the cell is then 1.16 ps faster rising (253.68 to 252.52 ps) and 0.96 ps faster falling (214.39 to 213.44 ps). ``char/gate_rc.py elmore`` computes the Elmore delay from pin A to each of the eight gate terminals over the extracted resistors, with the wiring capacitance at its own nodes and the pin capacitance (17.147 fF) less the wiring's (1.882 fF) shared equally among the gates. It gives 1.06 to 1.23 ps, 1.12 ps on average. A ramp that passes through a linear RC network arrives later by the network's Elmore delay, so the two figures should agree, and they do within 15%. The output net is no fit for such a check, because the driving transistors act nearly as current sources.

Kit settings
------------

``ngbehavior=hsa`` changes the model bin that ngspice picks for an nFET exactly 0.75 um wide. Without it a 0.75 um finger of ``nfet_g5v0d10v5`` at L = 0.5 um runs on ``nhv_model.56`` (0.42 to 0.75 um), and with it on ``nhv_model.49`` (0.75 to 1.0 um). The two bins agree at tt and differ by about 0.5% of drain current at ss and ff. Only ``gbhv__inv_1`` and ``gbhv__inv_4`` have 0.75 um nFETs, so only they move. ``gbhv__clkbuf_8`` (0.42 um nFETs) gives the same figures to the last digit at every corner, and ``ng_nomodcheck`` alone changed no figure. These are the figures of ``gbhv__inv_1`` at input transition 0.2 ns and 0.02 pF, from ``char/characterise.py --jobs 2`` on commit ce6d3c8 without and with the settings:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - figure
     - tt_025C_3v30
     - ss_100C_3v00
     - ff_n40C_3v60
   * - ``cell_rise`` (ps)
     - 244.79, unchanged
     - 307.27 to 307.28
     - 199.31 to 199.33
   * - ``cell_fall`` (ps)
     - 210.90, unchanged
     - 273.73 to 274.77
     - 171.90 to 171.54
   * - ``rise_transition`` (ps)
     - 236.71, unchanged
     - 317.92, unchanged
     - 181.84 to 181.82
   * - ``fall_transition`` (ps)
     - 192.15, unchanged
     - 261.42 to 262.26
     - 155.64 to 155.36
   * - rise and fall internal energy (fJ)
     - 40.579 and -8.111, unchanged
     - 32.908 to 32.912 and -6.479 to -6.490
     - 51.596 to 51.631 and -8.514 to -8.475
   * - A rise and fall capacitance (fF)
     - 4.2926 and 4.2857, unchanged
     - 4.2052 and 4.1990, unchanged
     - 4.3911 to 4.3912 and 4.3839 to 4.3841
   * - leakage ``!A`` and ``A`` (pW)
     - 11.838 and 0.0315, unchanged
     - 156.19 to 158.02 and 2.165, unchanged
     - 0.3595 to 0.3607 and 0.0133, unchanged

Over every table entry the largest change is 10.0 ps at ss and 4.8 ps at ff, both in the falling delay of ``gbhv__inv_1`` at 3 ns and 0.2 pF (0.4% of 2.74 ns and 0.3% of 1.75 ns). Counting only entries of at least a tenth of their table's largest value, no entry moved by more than 2.0%.

Solver settings
---------------

Each deck sets ``.option klu pivrel=0.1 trtol=0.003`` and runs every transient with ``tran 1p STOP 0 200p``. KLU keeps the pivots it chose with its pivot threshold, 0.001 by default. On the extracted wiring, whose resistors range from 0.3 ohm to 2 Mohm, plain Newton and gmin stepping then fail at the operating point and ngspice falls back to source stepping. With a threshold of 0.1 the operating point converges directly. A truncation-error tolerance of 0.003 with a 200 ps step limit replaces the fixed 10 ps step limit that the decks had up to commit 4878932. The longest transient of each of the 12 decks then takes 610 to 907 time points (907 for ``gbhv__clkbuf_16`` at ff), where the fixed step needed at least 1,810 to 3,810 for the transients of ``gbhv__clkbuf_16`` (their 18.1 to 38.1 ns divided by 10 ps). The counts come from copies of the decks of commit d5d2ab1 that printed ``length(time)`` after each transient, which are not kept.

Every run is bounded by counts, never by seconds. ngspice's own limits bound each operating point (100 Newton iterations, then gmin and source stepping in a fixed number of steps) and each time point (10 iterations, after which the step is cut until it reaches its floor and ngspice stops with ``Timestep too small``). The deck adds ``stop after 20000`` before the first analysis, which halts any transient after 20,000 time points. The run then fails with ``ran past its limit of 20000 time points``, naming the slew. An operating point that needed gmin or source stepping is not an error, but ``make char`` prints a ``note`` line for it with its phase (leakage or the slew), and ``result.json`` lists it under ``stepped``. None of the 12 runs of ``make char`` at commit d5d2ab1 needed it.

The new settings moved every Liberty value by less than 0.6 ps in a delay, 1.7 ps in a transition, 2.6 fJ (1.3%) in an internal energy, 0.02 fF in a pin capacitance and 0.004 pW in a leakage state. These are the largest changes over all cells and corners, against the Liberty committed at commit 4878932, from the last table below. Each row of the tables gives the largest change of one kind of figure in one cell:

.. include:: liberty_shift.inc

The old Liberty was taken from git into ``build/lib_4878932`` (``git show 4878932:lib/FILE``), and ``lib`` holds the Liberty of commit d5d2ab1. The architecture's trial of the same settings on the committed ``gbhv__clkbuf_16`` deck at tt gave every delay within 0.3 ps and every transition within 1.1 ps, and the whole library here stays within 0.6 and 1.7 ps. A tighter ``trtol`` was not tried, because these shifts are a few tenths of a percent of each figure and well inside the 5% or 2 ps that sign-off's arcs check allows.

Failures
--------

The run fails, naming the cell, the corner and the point, when ngspice exits with an error or prints one, when a measure fails, is missing or cannot be read, when a transient runs past its 20,000 time points, when an output has not settled within 2% of its rail before the next edge, or when a delay table does not grow with load at every slew. One ngspice process runs per worker, with one thread, and there are as many workers as cores the process may use (``--jobs`` sets another number). The runs with the largest netlists start first, so that no long run is left to the end alone.

Run time
--------

``make char`` prints the time of each run, and ``build/char/CORNER/CELL/result.json`` keeps it. The times below come from ``.ci/run`` on fresh clones of commits 4878932 and f4c5b80, each pinned to two cores of its own (``taskset -c 0,1`` and ``taskset -c 2,3``) and started 45 s apart, so two ngspice runs shared each pair of cores. The older commit has the decks with a fixed 10 ps step limit, and the newer one the settings of *Solver settings* and the largest netlists first:

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - cell
     - tt_025C_3v30 (s)
     - ss_100C_3v00 (s)
     - ff_n40C_3v60 (s)
   * - ``gbhv__inv_1``
     - 16.3 to 12.4
     - 16.2 to 12.8
     - 13.8 to 10.3
   * - ``gbhv__inv_4``
     - 35.8 to 19.8
     - 42.8 to 18.7
     - 27.3 to 18.3
   * - ``gbhv__clkbuf_8``
     - 150.3 to 64.1
     - 131.3 to 60.7
     - 119.5 to 64.5
   * - ``gbhv__clkbuf_16``
     - 319.5 to 141.0
     - 308.1 to 136.4
     - 303.1 to 148.3

The whole characterisation took 821 s and 354 s. The runs of f4c5b80 took 707 s in sum, so its two workers ended within a second of an even split.

The figures of earlier commits follow, from ``.ci/run`` on fresh clones pinned to two cores in the same way. The first figure of each row is commit 0f3734c, with C-only netlists, and the second is commit 123c799, with rc netlists and the KLU solver. These two runs were made side by side on the same machine, each on two cores of its own. The third is commit ed59a80, which added ``gbhv__clkbuf_16`` and trimmed both clock buffers, from a later run on two cores:

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - cell
     - tt_025C_3v30 (s)
     - ss_100C_3v00 (s)
     - ff_n40C_3v60 (s)
   * - ``gbhv__inv_1``
     - 14.3, 18.3, 15.1
     - 14.6, 16.8, 15.3
     - 15.0, 13.5, 15.1
   * - ``gbhv__inv_4``
     - 26.9, 43.8, 40.1
     - 24.9, 42.0, 31.0
     - 27.0, 34.3, 38.3
   * - ``gbhv__clkbuf_8``
     - 57.0, 140.7, 130.4
     - 64.6, 122.9, 127.4
     - 61.5, 107.4, 109.6
   * - ``gbhv__clkbuf_16``
     - 300.8 at ed59a80
     - 281.4 at ed59a80
     - 284.8 at ed59a80

The tap and fill cells take no time. The whole characterisation took 175 s, 315 s and 789 s. The rc netlist of ``gbhv__clkbuf_8`` had 250 resistors and 129 nodes at commit 123c799, against 7 nets in the C-only one, and that of ``gbhv__clkbuf_16`` has 565 resistors and 243 nodes at commit ed59a80. A deck holds eight copies of its cell. At ed59a80 the runs took 1388 s in sum, so the two workers ended about 95 s later than an even split would, because the three decks of ``gbhv__clkbuf_16`` were the last to start. On an rc netlist of that cell from attempt 2 of the wiring study, its deck at tt took 246 s on one core with ngspice's default solver and 132 s with KLU, run one after the other. The two runs printed the same delays, transitions and charges to the last digit, and leakage within 0.04%. The kit's ngspice settings, which came in at commit 3bba3ce, changed no run time measurably.

Verilog
-------

Each model in ``verilog/`` has the cell's ports in LEF order, the function and a ``specify`` block. A buffer's function is a ``buf`` gate and an inverter's a continuous assignment, so both drive x for an input at x or z, as the circuit drives its output whatever the input. ``tests/char/test_verilog_models.py`` simulates every model in Icarus Verilog with 0, 1, x and z on its input. The delays in the block are the typical Liberty's ``cell_rise`` and ``cell_fall`` at input transition 0.2 ns and the fourth load of the cell's index (0.02 pF for ``gbhv__inv_1``, 0.08 pF for the other two). The first lines of each file state the point.

Checks of the figures
---------------------

Sign-off's arcs check (``signoff run signoff/gbhv.toml``) simulates the Liberty figures again in fresh ngspice runs of the same extracted netlists, with its own decks. It compares each delay and transition table at one grid point and at any sharp bend, within 5% or 2 ps, and each pin capacitance, the leakage states and each pin's rise plus fall internal energy, within a factor of 1.35. The project keeps no second simulation of these figures. The fault ``liberty_swapped_edges`` swaps ``cell_rise`` and ``cell_fall`` in the Liberty writer, and arcs must fail on it.

Sign-off does not compare values between grid points. The interpolation study above compared the tables with runs at the midpoints between grid points. The tests in ``tests/char`` run the characteriser's failure paths on a stand-in ngspice.
