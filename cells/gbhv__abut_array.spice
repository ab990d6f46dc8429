* gbhv__abut_array: the row template's abutment cases in seven rows
* Only the inverters and buffers carry devices; the taps tie every well to VPWR and the
* substrate to VGND, and the fills hold no devices.
.subckt gbhv__abut_array VGND VPWR
* row 0: i i m m i f i T i f T f m
Xr0c0 a0_0 y0_0 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c1 a0_1 y0_1 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c2 a0_2 y0_2 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c3 a0_3 y0_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c4 a0_4 y0_4 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c6 a0_6 y0_6 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c8 a0_8 y0_8 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c12 a0_12 y0_12 VGND VGND VPWR VPWR gbhv__inv_1
* row 1, flipped: i T i m f i f i f T i T f m
Xr1c0 a1_0 y1_0 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c2 a1_2 y1_2 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c3 a1_3 y1_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c5 a1_5 y1_5 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c7 a1_7 y1_7 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c10 a1_10 y1_10 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c13 a1_13 y1_13 VGND VGND VPWR VPWR gbhv__inv_1
* row 2: i m T i f i f i T i f T f m
Xr2c0 a2_0 y2_0 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c1 a2_1 y2_1 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c3 a2_3 y2_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c5 a2_5 y2_5 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c7 a2_7 y2_7 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c9 a2_9 y2_9 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c13 a2_13 y2_13 VGND VGND VPWR VPWR gbhv__inv_1
* row 3, flipped: f i T i m f i f f T i m f f T f
Xr3c1 a3_1 y3_1 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c3 a3_3 y3_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c4 a3_4 y3_4 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c6 a3_6 y3_6 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c10 a3_10 y3_10 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c11 a3_11 y3_11 VGND VGND VPWR VPWR gbhv__inv_1
* row 4: i m i i f i T i f i m m
Xr4c0 a4_0 y4_0 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c1 a4_1 y4_1 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c2 a4_2 y4_2 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c3 a4_3 y4_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c5 a4_5 y4_5 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c7 a4_7 y4_7 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c9 a4_9 y4_9 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c10 a4_10 y4_10 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c11 a4_11 y4_11 VGND VGND VPWR VPWR gbhv__inv_1
* row 5, flipped: v w T v f i f
Xr5c0 a5_0 y5_0 VGND VGND VPWR VPWR gbhv__inv_4
Xr5c1 a5_1 y5_1 VGND VGND VPWR VPWR gbhv__inv_4
Xr5c3 a5_3 y5_3 VGND VGND VPWR VPWR gbhv__inv_4
Xr5c5 a5_5 y5_5 VGND VGND VPWR VPWR gbhv__inv_1
* row 6: c T i i f
Xr6c0 a6_0 x6_0 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xr6c2 a6_2 y6_2 VGND VGND VPWR VPWR gbhv__inv_1
Xr6c3 a6_3 y6_3 VGND VGND VPWR VPWR gbhv__inv_1
.ends gbhv__abut_array
