# Settings that repeat a load

slews_ns = [0.02, 0.06, 0.2, 0.5, 1.0, 1.8, 3.0]

[cell.gbhv__inv_1]
function = { Y = "!A" }
loads_pf = [0.001, 0.003, 0.008, 0.008, 0.045, 0.1, 0.2]
hold_ns = 11
