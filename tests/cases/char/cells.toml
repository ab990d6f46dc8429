# Settings of the characteriser tests
#
# gbhv__inv_1 matches the run that wrote inv_1_tt_025C_3v30.ngspice.txt. The
# gbhv__inv_4 netlist holds another subcircuit, and gbhv__clkbuf_8 has none.

slews_ns = [0.02, 0.06, 0.2, 0.5, 1.0, 1.8, 3.0]

[cell.gbhv__inv_1]
function = { Y = "!A" }
loads_pf = [0.001, 0.003, 0.008, 0.02, 0.045, 0.1, 0.2]
hold_ns = 11

[cell.gbhv__inv_4]
function = { Y = "!A" }
loads_pf = [0.004, 0.012, 0.032, 0.08, 0.18, 0.4, 0.8]
hold_ns = 11

[cell.gbhv__clkbuf_8]
function = { X = "A" }
loads_pf = [0.004, 0.012, 0.032, 0.08, 0.18, 0.4, 0.8]
hold_ns = 9
