gbhv thick-oxide device currents, one finger of each device

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.temp $temp

* gates fully on, drains at the supply
VN drain_n 0 $vdd
VGN gate_n 0 $vdd
VP drain_p 0 0
VGP gate_p 0 0
VPWR VPWR 0 $vdd
XMN drain_n gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=$nfet_w l=0.5 m=1
XMP drain_p gate_p VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=$pfet_w l=0.5 m=1

.control
set num_threads=1
op
let nfet_full = -i(VN)
let pfet_full = i(VP)
print nfet_full pfet_full
alter VN dc=$half
alter VP dc=$half
op
let nfet_half = -i(VN)
let pfet_half = i(VP)
print nfet_half pfet_half
echo bench finished
.endc
.end
