* gbhv__abut_array: the row template's abutment cases in nine rows
* Only the inverters and buffers carry devices; the taps tie every well to VPWR and the
* substrate to VGND, and the fills hold no devices.
.subckt gbhv__abut_array VGND VPWR
* row 0: i i m m i f i T i f T f m v T f i m
Xr0c0 a0_0 y0_0 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c1 a0_1 y0_1 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c2 a0_2 y0_2 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c3 a0_3 y0_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c4 a0_4 y0_4 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c6 a0_6 y0_6 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c8 a0_8 y0_8 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c12 a0_12 y0_12 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c13 a0_13 y0_13 VGND VGND VPWR VPWR gbhv__inv_4
Xr0c16 a0_16 y0_16 VGND VGND VPWR VPWR gbhv__inv_1
Xr0c17 a0_17 y0_17 VGND VGND VPWR VPWR gbhv__inv_1
* row 1, flipped: i T i m f i f i f T i T f m w T f m i
Xr1c0 a1_0 y1_0 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c2 a1_2 y1_2 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c3 a1_3 y1_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c5 a1_5 y1_5 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c7 a1_7 y1_7 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c10 a1_10 y1_10 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c13 a1_13 y1_13 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c14 a1_14 y1_14 VGND VGND VPWR VPWR gbhv__inv_4
Xr1c17 a1_17 y1_17 VGND VGND VPWR VPWR gbhv__inv_1
Xr1c18 a1_18 y1_18 VGND VGND VPWR VPWR gbhv__inv_1
* row 2: i m T i f i f i T i f T f m v T f i m
Xr2c0 a2_0 y2_0 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c1 a2_1 y2_1 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c3 a2_3 y2_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c5 a2_5 y2_5 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c7 a2_7 y2_7 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c9 a2_9 y2_9 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c13 a2_13 y2_13 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c14 a2_14 y2_14 VGND VGND VPWR VPWR gbhv__inv_4
Xr2c17 a2_17 y2_17 VGND VGND VPWR VPWR gbhv__inv_1
Xr2c18 a2_18 y2_18 VGND VGND VPWR VPWR gbhv__inv_1
* row 3, flipped: f i T i m f i f f T i m f f T f w i m T f
Xr3c1 a3_1 y3_1 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c3 a3_3 y3_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c4 a3_4 y3_4 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c6 a3_6 y3_6 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c10 a3_10 y3_10 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c11 a3_11 y3_11 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c16 a3_16 y3_16 VGND VGND VPWR VPWR gbhv__inv_4
Xr3c17 a3_17 y3_17 VGND VGND VPWR VPWR gbhv__inv_1
Xr3c18 a3_18 y3_18 VGND VGND VPWR VPWR gbhv__inv_1
* row 4: i m i i f i T i f i m m v T f i m
Xr4c0 a4_0 y4_0 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c1 a4_1 y4_1 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c2 a4_2 y4_2 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c3 a4_3 y4_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c5 a4_5 y4_5 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c7 a4_7 y4_7 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c9 a4_9 y4_9 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c10 a4_10 y4_10 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c11 a4_11 y4_11 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c12 a4_12 y4_12 VGND VGND VPWR VPWR gbhv__inv_4
Xr4c15 a4_15 y4_15 VGND VGND VPWR VPWR gbhv__inv_1
Xr4c16 a4_16 y4_16 VGND VGND VPWR VPWR gbhv__inv_1
* row 5, flipped: v w T v f i f w T f m i
Xr5c0 a5_0 y5_0 VGND VGND VPWR VPWR gbhv__inv_4
Xr5c1 a5_1 y5_1 VGND VGND VPWR VPWR gbhv__inv_4
Xr5c3 a5_3 y5_3 VGND VGND VPWR VPWR gbhv__inv_4
Xr5c5 a5_5 y5_5 VGND VGND VPWR VPWR gbhv__inv_1
Xr5c7 a5_7 y5_7 VGND VGND VPWR VPWR gbhv__inv_4
Xr5c10 a5_10 y5_10 VGND VGND VPWR VPWR gbhv__inv_1
Xr5c11 a5_11 y5_11 VGND VGND VPWR VPWR gbhv__inv_1
* row 6: c T i i f v T f i m
Xr6c0 a6_0 x6_0 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xr6c2 a6_2 y6_2 VGND VGND VPWR VPWR gbhv__inv_1
Xr6c3 a6_3 y6_3 VGND VGND VPWR VPWR gbhv__inv_1
Xr6c5 a6_5 y6_5 VGND VGND VPWR VPWR gbhv__inv_4
Xr6c8 a6_8 y6_8 VGND VGND VPWR VPWR gbhv__inv_1
Xr6c9 a6_9 y6_9 VGND VGND VPWR VPWR gbhv__inv_1
* row 7, flipped: T b T f f
Xr7c1 a7_1 x7_1 VGND VGND VPWR VPWR gbhv__clkbuf_16
* row 8: f T e T f
Xr8c2 a8_2 x8_2 VGND VGND VPWR VPWR gbhv__clkbuf_16
.ends gbhv__abut_array
