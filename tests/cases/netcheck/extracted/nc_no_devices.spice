* nc_no_devices, extracted by Magic
.subckt nc_no_devices VGND VPWR
Cw0 VGND VPWR 6.5352e-16
.ends nc_no_devices
