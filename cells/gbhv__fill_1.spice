* gbhv__fill_1: wells, implants and rails, no devices
.subckt gbhv__fill_1 VGND VNB VPB VPWR
.ends gbhv__fill_1
