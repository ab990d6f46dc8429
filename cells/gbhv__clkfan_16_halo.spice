* gbhv__clkfan_16_halo: the macro with VPWR row cells against all four sides, for DRC and LVS
* of its halo. A row below and a row above span both side columns, and each holds an inv_1
* at its left end. The side rows level with the root tile's two quiet rows hold an inv_1
* against the macro; the other rows hold taps and fill, which have no devices. Every row is
* on the macro's VPWR and VGND, so a row cell's well that merged with the quiet well would
* short the four metal3 resistors.
.include "gbhv__clkfan_16.spice"
.include "gbhv__inv_1.spice"

.subckt gbhv__clkfan_16_halo CLK CLKOUT[0] CLKOUT[1] CLKOUT[2] CLKOUT[3] CLKOUT[4]
+ CLKOUT[5] CLKOUT[6] CLKOUT[7] CLKOUT[8] CLKOUT[9] CLKOUT[10] CLKOUT[11] CLKOUT[12]
+ CLKOUT[13] CLKOUT[14] CLKOUT[15] VPWR VGND
Xmacro CLK CLKOUT[0] CLKOUT[1] CLKOUT[2] CLKOUT[3] CLKOUT[4] CLKOUT[5] CLKOUT[6]
+ CLKOUT[7] CLKOUT[8] CLKOUT[9] CLKOUT[10] CLKOUT[11] CLKOUT[12] CLKOUT[13] CLKOUT[14]
+ CLKOUT[15] VPWR VGND gbhv__clkfan_16
* the row below and the row above
Xbelow a_below y_below VGND VGND VPWR VPWR gbhv__inv_1
Xabove a_above y_above VGND VGND VPWR VPWR gbhv__inv_1
* the quiet rows' neighbours, left and right
Xleft1 a_left1 y_left1 VGND VGND VPWR VPWR gbhv__inv_1
Xleft2 a_left2 y_left2 VGND VGND VPWR VPWR gbhv__inv_1
Xright1 a_right1 y_right1 VGND VGND VPWR VPWR gbhv__inv_1
Xright2 a_right2 y_right2 VGND VGND VPWR VPWR gbhv__inv_1
.ends gbhv__clkfan_16_halo
