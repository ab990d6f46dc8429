# gridbuffer

gridbuffer is a thick-oxide standard-cell library for SKY130 (library prefix `gbhv`) and, later, a tiled clock fan-out macro built from it. The cells run from the 3.3 V I/O supply and use only `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` with a drawn length of 0.5 um or more. Every layout is drawn by one C++17 program, `gridbuffer`, which writes GDS and LEF from the same geometry.

## Cells

| cell | function | size (um) | schematic |
|---|---|---|---|
| gbhv__inv_1 | Y = !A | 1.44 x 4.07 | nFET 0.75/0.5, pFET 1.5/0.5 |
| gbhv__tap_2 | N-tap to VPWR, P-tap to VGND | 0.96 x 4.07 | no devices |
| gbhv__fill_1 | wells, implants and rails | 0.48 x 4.07 | no devices |

Every row cell sits on the site `gbhv` (0.48 x 4.07 um, in `lef/gbhv_site.lef`). The cells are tapless: place `gbhv__tap_2` in every row so that no cell is more than 15 um from a tap. Port order is the same in the LEF, the schematic in `cells/` and the GDS labels (`A Y VGND VNB VPB VPWR` for the inverter). The row template, with the rule behind each number, is in `doc/row_template.rst`.

## Building

You need the machine's EDA tools (Magic, Netgen, KLayout, ngspice), the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. `make` installs the Debian and Python packages that are missing (`scripts/install.sh`), builds the generator and writes every cell.

    make          # install what is missing, build the generator, write build/gds and build/lef
    make test     # unit tests, then signoff run signoff/gbhv.toml, then the pending list
    make lef      # copy freshly built LEF into lef/ after a layout change

`make test` is the test command that CI runs (`.ci/run`). It fails when a unit test fails or when `signoff` ends in SIGNOFF FAIL or SIGNOFF ERROR.

## Sign-off

`signoff run signoff/gbhv.toml` judges every cell: DRC in the kit's KLayout deck and Magic's full rules, abutment in every flip, LVS against the hand-written schematics, extraction, the LEF abstracts, originality against the kit's cells, the committed LEF against a rebuild, the area goal and the planted faults in `tests/faults`. Only a last line of **SIGNOFF PASS** means the library is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, and `make test` prints that list at the end of every run.

The files `signoff/gbhv.limits.toml` and `signoff/clkfan.limits.toml` are the locked specification. Never edit them. `signoff/pending` may only lose or narrow rows as parts are built.

## Layout of the repository

| path | contents |
|---|---|
| src/ | the generator: geometry, SKY130 layers and rules, cell builders, GDS and LEF writers |
| cells/ | hand-written schematics |
| lef/ | committed LEF abstracts, equal to rebuilt ones |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/unit/ | unit tests (ctest) |
| tests/faults/ | deliberate test bugs that sign-off must catch |
| doc/ | the row template and the design review |
