* gbhv__tap_2: N-tap to VPWR and P-tap to VGND, no devices
.subckt gbhv__tap_2 VGND VPWR
.ends gbhv__tap_2
