# gridbuffer

gridbuffer is a thick-oxide standard-cell library for SKY130 (library prefix `gbhv`) and a tiled clock fan-out macro built from it, gbhv__clkfan_16. The cells run from the 3.3 V I/O supply and use only `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` with a drawn length of 0.5 um or more. Every layout is drawn by one C++17 program, `gridbuffer`, which writes GDS, Magic .mag and LEF from the same geometry, and a manifest of the devices it drew.

## Macro

gbhv__clkfan_16 (48.96 x 89.54 um) drives 16 balanced outputs from one clock input through three stages: the input clkbuf_8, four mirrored pairs of clkbuf_8 and sixteen clkbuf_16. The input and pair buffers run from a quiet supply that joins VPWR through four metal3 resistors. Its ports are CLK and CLKOUT[15:0] on met3 and VPWR and VGND on met4, and CLK carries an antenna diode to VGND. Its LEF is `lef/gbhv__clkfan_16.lef`. The tiles, trunk, supplies, diode, halo and extraction are described in `doc/macro.rst`, and its skew, duty-cycle distortion, insertion delay and output transition at five corners and under mismatch in `doc/skew_dcd.rst`.

## Cells

| cell | function | size (um) | schematic |
|---|---|---|---|
| gbhv__inv_1 | Y = !A | 1.44 x 4.07 | nFET 0.75/0.5, pFET 1.5/0.5 |
| gbhv__inv_4 | Y = !A | 3.84 x 4.07 | nFET 4 x 0.75/0.5, pFET 4 x 1.5/0.5 |
| gbhv__clkbuf_8 | X = A | 10.56 x 4.07 | first stage nFET 4 x 0.42/0.5, pFET 4 x 1.5/0.5; output stage nFET 8 x 0.42/0.5, pFET 8 x 1.175/0.5 |
| gbhv__clkbuf_16 | X = A | 20.16 x 4.07 | first stage nFET 8 x 0.635/0.5, pFET 8 x 1.18/0.5; output stage nFET 16 x 0.45/0.5, pFET 16 x 1.2/0.5 |
| gbhv__tap_2 | N-tap to VPWR, P-tap to VGND | 0.96 x 4.07 | no devices |
| gbhv__fill_1 | wells, implants and rails | 0.48 x 4.07 | no devices |

Every row cell sits on the site `gbhv` (0.48 x 4.07 um, in `lef/gbhv_site.lef`). The cells are tapless: place `gbhv__tap_2` in every row so that no cell is more than 15 um from a tap. Port order is the same in the LEF, the schematic in `cells/`, the GDS labels and the .mag ports (`A Y VGND VNB VPB VPWR` for an inverter, `A X VGND VNB VPB VPWR` for a buffer). A device with several fingers shares its diffusion between fingers, and its schematic gives it as one device with `m` equal to the finger count. The input pin A is on li1. The output of a cell whose last stage has several fingers (gbhv__inv_4, gbhv__clkbuf_8, gbhv__clkbuf_16) is on met1, and that of gbhv__inv_1 on li1. The clock buffers' sizing comes from the five-corner study in `doc/sizing.rst`, trimmed on their extracted path. The row template, with the rule behind each number, is in `doc/row_template.rst`.

## Building

You need the machine's EDA tools (Magic, Netgen, KLayout, ngspice), the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. `make` installs the Debian and Python packages that are missing (`scripts/install.sh`), builds the generator, writes every cell, extracts and checks it, characterises it, writes its Liberty and Verilog, and places and routes the block `fanout` with OpenROAD-flow-scripts from `$FLOW_HOME`.

    make            # install what is missing, build the generator, write the views under build/
    make test       # every test below, then signoff run on signoff/gbhv.toml and signoff/clkfan.toml, then the pending list
    make unit       # generator unit tests (ctest), with the tree plan's estimates (benches/tree_plan.py)
    make pytest     # tests of the project's own checks and measurements
    make netcheck   # extracted netlists against the generator's device manifests
    make macro      # the macro, its halo test cell and its cut view
    make macro-extract  # the macro's netlist with wiring resistance (doc/macro.rst)
    make markers    # each metal3 resistor of that netlist against the kit's sheet resistance
    make char       # characterise every cell at every corner in ngspice
    make liberty    # write build/lib from the characterisation results
    make verilog    # write build/verilog from the typical Liberty
    make roundtrip  # each .mag read by Magic, written as GDS and compared with the generator's GDS
    make lef        # copy freshly built LEF into lef/ after a layout change
    make views      # characterise again and copy Liberty and Verilog into lib/ and verilog/
    make wiring     # the wiring study: rc against C-only delay of each logic cell at its middle table point
    make platform   # assemble the flow platform in build/platform/gbhv
    make block      # place and route blocks/fanout in build/block
    make blockcheck # routed instances against the netlist, taps against the tap policy
    make picture    # draw doc/fanout.png from the routed GDS with KLayout
    make macro-picture  # draw doc/clkfan_16.png from the macro's GDS
    make skew-dcd   # write the tables of doc/skew_dcd.rst from the last signoff run of signoff/clkfan.toml

The generator is compiled through ccache, with its cache in `build/ccache` and paths taken relative to the checkout. A copy of the checkout with its `build/` folder, such as the copy in which sign-off plants each fault, then compiles only the sources that differ.

`make` writes these views for every cell:

| path | contents |
|---|---|
| build/gds/CELL.gds | the signed-off layout |
| build/mag/CELL.mag | the same layout in Magic's types, contacts as contact regions, ports labelled in port order |
| build/lef/CELL.lef | the abstract, committed in `lef/` |
| build/manifest/CELL.json | every device drawn, with its kind, finger width, length and finger count |
| build/extracted/CELL.spice | the netlist that `signoff extract` writes from the layout, with wiring resistance for cells with devices |
| build/lib/gbhv__CORNER.lib | Liberty at tt_025C_3v30, ss_100C_3v00 and ff_n40C_3v60, committed in `lib/` |
| build/verilog/CELL.v | functional model with typical delays, committed in `verilog/` |

`make netcheck` runs `signoff extract` and `make macro-extract`, and then `char/netcheck.py` on every cell and the macro, which fails when an extracted device is missing or extra, is not a g5v0d10v5 device, has L under 0.5 um, or is split in two, when a diode's area and perimeter lack the 1E12 and 1E6 scale factors, and when a kit resistor's count, W or L differs from the manifest. `make roundtrip` XORs every conducting and cut layer of the GDS that Magic writes from the .mag against the generator's GDS, and compares Magic's extraction of both with netgen. Implant and marker layers are not compared, because Magic draws them again by its own rules.

`make char` simulates the extracted netlists, never the schematics, at the three corners of the specification. The cells with devices are extracted with their wiring, contact and poly resistance (`parasitics = "rc"`), so the Liberty carries it. `make wiring` compares each logic cell's rc delay with its C-only delay against the project's target of 5%. The definitions, index values and run times are in `doc/characterisation.rst`. Sign-off's arcs check simulates the Liberty figures again in fresh ngspice runs of the same netlists: each delay and transition table at one grid point and at any sharp bend (within 5% or 2 ps), and each pin capacitance, the three leakage states and each pin's rise plus fall internal energy (within a factor of 1.35). The project keeps no second simulation of those figures. The values between grid points are covered by the interpolation study in `doc/characterisation.rst`.

`make platform` copies `platform/gbhv` to `build/platform/gbhv` and adds the kit's technology LEF with the site `gbhv`, the cell LEF, GDS and Liberty just built. `make block` runs the flow on `blocks/fanout` with that copy. The platform, the block and the instance check are described in `doc/block.rst`.

`make test` is the test command that CI runs (`.ci/run`). It fails when a unit test fails or when either `signoff` run ends in SIGNOFF FAIL or SIGNOFF ERROR.

## Sign-off

`signoff run signoff/gbhv.toml` judges every cell: DRC in the kit's KLayout deck and Magic's full rules, abutment in every flip, LVS against the hand-written schematics, extraction, the LEF abstracts, originality against the kit's cells, each cell's logic in ngspice against its Verilog and Liberty function, the Liberty files against OpenSTA, Yosys and fresh ngspice runs, the routed block fanout (all row cells used as now drawn, DRC and LVS of its GDS), the committed LEF, Liberty and Verilog against a rebuild, the area goal and the planted faults in `tests/faults`. Only a last line of **SIGNOFF PASS** means the cells of the configuration are signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The rows of `signoff/pending` that start with `gridbuffer:` or `clkfan:` are parts of the specification that are not built yet (cells, the macro, studies and faults). Signoff does not judge them under `signoff/gbhv.toml`, so that run can end in SIGNOFF PASS while they stand. `make test` prints the list at the end of every run, and no release is cut while it holds a row.

`signoff run signoff/clkfan.toml` judges the macro and its halo test cell: DRC, LVS against the hand-written schematic, the netlist with wiring resistance that `make macro-extract` builds, the LEF, the committed LEF against a rebuild, the specification's rows at five corners and over 30 mismatch samples with the bench `benches/tree.sp`, the removed-marker fault (lvs) and the unscaled-diode fault (`make netcheck`).

The files `signoff/gbhv.limits.toml` and `signoff/clkfan.limits.toml` are the locked specification. Never edit them. `signoff/pending` may only lose or narrow rows as parts are built.

## Layout of the repository

| path | contents |
|---|---|
| src/ | the generator: geometry, SKY130 layers, rules and Magic types, cell builders, the macro and its tree plan, GDS, .mag, LEF and manifest writers |
| cells/ | hand-written schematics of the cells, the macro and its halo test cell |
| char/ | the extracted-netlist check, the characteriser, the Liberty and Verilog writers, the wiring study, the Liberty shift study, the macro's extraction (`char/macro/`, `macro_rc.py`) and its resistor check |
| benches/tree.sp, benches/skew_dcd_report.py | the macro's bench of the specification, and the script that writes the tables of doc/skew_dcd.rst |
| benches/sizing/ | the five-corner distortion study of the clock buffers, on schematics and extracted layouts, and their mismatch runs |
| platform/ | the OpenROAD-flow-scripts platform gbhv and the script that assembles it |
| blocks/ | the routed block fanout (netlist and pin places from `write_sources.py`, constraints, flow settings) and the instance and tap check |
| scripts/ | package installation and the layout pictures |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog, equal to rebuilt ones |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/unit/ | unit tests (ctest) |
| tests/char/, tests/roundtrip/, tests/sizing/, tests/blocks/ | tests of the checks and the study (pytest), with their inputs in tests/cases/ |
| tests/faults/ | deliberate test bugs that sign-off must catch |
| doc/ | the row template, the sizing study, characterisation, the platform and block, the macro, and the design review |
