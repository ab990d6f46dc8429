magic
# Written by tests/cases/roundtrip/make_cases.py from gbhv__inv_1.gds. Do not edit.
tech sky130A
magscale 1 2
timestamp 775373056
use gbhv__inv_1  inverter_0
timestamp 775373056
transform 1 0 0 0 1 0
box -38 -48 326 874
use gbhv__inv_1  inverter_1
timestamp 775373056
transform -1 0 576 0 1 0
box -38 -48 326 874
<< labels >>
rlabel metal1 s 0 -48 576 48 4 VGND
port 0 nsew
rlabel metal1 s 0 766 576 862 4 VPWR
port 1 nsew
<< end >>
