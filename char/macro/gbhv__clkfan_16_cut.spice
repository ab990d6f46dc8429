* gbhv__clkfan_16_cut: the macro with its metal3 resistor bodies cut out, so that VPWRQ is
* a port of its own, for the extraction of the macro's wiring
.include "../../cells/gbhv__clkfan_16.spice"

.subckt gbhv__clkfan_16_cut CLK CLKOUT[0] CLKOUT[1] CLKOUT[2] CLKOUT[3] CLKOUT[4] CLKOUT[5]
+ CLKOUT[6] CLKOUT[7] CLKOUT[8] CLKOUT[9] CLKOUT[10] CLKOUT[11] CLKOUT[12] CLKOUT[13]
+ CLKOUT[14] CLKOUT[15] VPWR VGND VPWRQ
Xroot CLK trunk VGND VPWRQ gbhv__clkfan_16_root
Xt0 trunk CLKOUT[0] CLKOUT[1] CLKOUT[2] CLKOUT[3] VGND VPWR VPWRQ gbhv__clkfan_16_tile
Xt1 trunk CLKOUT[4] CLKOUT[5] CLKOUT[6] CLKOUT[7] VGND VPWR VPWRQ gbhv__clkfan_16_tile
Xt2 trunk CLKOUT[8] CLKOUT[9] CLKOUT[10] CLKOUT[11] VGND VPWR VPWRQ gbhv__clkfan_16_tile
Xt3 trunk CLKOUT[12] CLKOUT[13] CLKOUT[14] CLKOUT[15] VGND VPWR VPWRQ gbhv__clkfan_16_tile
.ends gbhv__clkfan_16_cut
