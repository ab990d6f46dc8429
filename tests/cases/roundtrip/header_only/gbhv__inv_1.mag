magic
# Written by tests/cases/roundtrip/make_cases.py from gbhv__inv_1.gds. Do not edit.
tech sky130A
magscale 1 2
timestamp 775373056
<< end >>
