gbhv__clkfan_16 clock tree, duty-cycle distortion bench

* corner and cells, filled in by benches/sizing/sizing.py
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.temp $temp
.include $clkbuf_8
.include $clkbuf_16

* supply and ideal clock, 100 MHz with 200 ps edges from 20 to 80%
VPWR VPWR 0 $vdd
VGND VGND 0 0
VCLK CLK VGND PULSE(0 $vdd 0.5n 333.333p 333.333p 4.666667n 10n)

* root
Xroot CLK trunk VGND VGND VPWR VPWR gbhv__clkbuf_8

* tile 0, a mirrored pair of clkbuf_8 and four clkbuf_16
Xtile0a trunk branch0 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xtile0b trunk branch0 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xleaf0 branch0 out0 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf1 branch0 out1 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf2 branch0 out2 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf3 branch0 out3 VGND VGND VPWR VPWR gbhv__clkbuf_16
Cload0 out0 VGND 100f
Cload1 out1 VGND 100f
Cload2 out2 VGND 100f
Cload3 out3 VGND 100f

* tile 1, a mirrored pair of clkbuf_8 and four clkbuf_16
Xtile1a trunk branch1 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xtile1b trunk branch1 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xleaf4 branch1 out4 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf5 branch1 out5 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf6 branch1 out6 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf7 branch1 out7 VGND VGND VPWR VPWR gbhv__clkbuf_16
Cload4 out4 VGND 100f
Cload5 out5 VGND 100f
Cload6 out6 VGND 100f
Cload7 out7 VGND 100f

* tile 2, a mirrored pair of clkbuf_8 and four clkbuf_16
Xtile2a trunk branch2 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xtile2b trunk branch2 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xleaf8 branch2 out8 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf9 branch2 out9 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf10 branch2 out10 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf11 branch2 out11 VGND VGND VPWR VPWR gbhv__clkbuf_16
Cload8 out8 VGND 100f
Cload9 out9 VGND 100f
Cload10 out10 VGND 100f
Cload11 out11 VGND 100f

* tile 3, a mirrored pair of clkbuf_8 and four clkbuf_16
Xtile3a trunk branch3 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xtile3b trunk branch3 VGND VGND VPWR VPWR gbhv__clkbuf_8
Xleaf12 branch3 out12 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf13 branch3 out13 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf14 branch3 out14 VGND VGND VPWR VPWR gbhv__clkbuf_16
Xleaf15 branch3 out15 VGND VGND VPWR VPWR gbhv__clkbuf_16
Cload12 out12 VGND 100f
Cload13 out13 VGND 100f
Cload14 out14 VGND 100f
Cload15 out15 VGND 100f

* Start from the operating point and measure the first period. KLU needs a pivot threshold
* of 0.1 on the extracted wiring, or its operating point falls back to source stepping. A step
* set by truncation error gives the crossings of a fixed 5 ps step in far fewer time points.
.option klu pivrel=0.1 trtol=0.003
.tran 5p 8n 0 200p

.control
* A doubled dollar sign in this template is a single one in the deck.
set num_threads=1
* count limits: ngspice's own iteration limits bound the operating point and each time
* point, and this budget bounds the transient
stop after $time_points
run
meas tran input_high TRIG v(CLK) VAL=$half RISE=1 TARG v(CLK) VAL=$half FALL=1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran high_$$k TRIG v(out$$k) VAL=$half RISE=1 TARG v(out$$k) VAL=$half FALL=1
  meas tran delay_rise_$$k TRIG v(CLK) VAL=$half RISE=1 TARG v(out$$k) VAL=$half RISE=1
  meas tran delay_fall_$$k TRIG v(CLK) VAL=$half FALL=1 TARG v(out$$k) VAL=$half FALL=1
  meas tran slew_rise_$$k TRIG v(out$$k) VAL=$low RISE=1 TARG v(out$$k) VAL=$high RISE=1
  meas tran slew_fall_$$k TRIG v(out$$k) VAL=$high FALL=1 TARG v(out$$k) VAL=$low FALL=1
end
foreach net trunk branch0 branch1 branch2 branch3
  meas tran delay_rise_$$net TRIG v(CLK) VAL=$half RISE=1 TARG v($$net) VAL=$half RISE=1
  meas tran delay_fall_$$net TRIG v(CLK) VAL=$half FALL=1 TARG v($$net) VAL=$half FALL=1
end

* each stage from its own input, for the stage-by-stage sum of the distortion
foreach k 0 1 2 3
  meas tran stage_rise_branch$$k TRIG v(trunk) VAL=$half RISE=1 TARG v(branch$$k) VAL=$half RISE=1
  meas tran stage_fall_branch$$k TRIG v(trunk) VAL=$half FALL=1 TARG v(branch$$k) VAL=$half FALL=1
end
foreach k 0 1 2 3
  meas tran stage_rise_leaf$$k TRIG v(branch0) VAL=$half RISE=1 TARG v(out$$k) VAL=$half RISE=1
  meas tran stage_fall_leaf$$k TRIG v(branch0) VAL=$half FALL=1 TARG v(out$$k) VAL=$half FALL=1
end
foreach k 4 5 6 7
  meas tran stage_rise_leaf$$k TRIG v(branch1) VAL=$half RISE=1 TARG v(out$$k) VAL=$half RISE=1
  meas tran stage_fall_leaf$$k TRIG v(branch1) VAL=$half FALL=1 TARG v(out$$k) VAL=$half FALL=1
end
foreach k 8 9 10 11
  meas tran stage_rise_leaf$$k TRIG v(branch2) VAL=$half RISE=1 TARG v(out$$k) VAL=$half RISE=1
  meas tran stage_fall_leaf$$k TRIG v(branch2) VAL=$half FALL=1 TARG v(out$$k) VAL=$half FALL=1
end
foreach k 12 13 14 15
  meas tran stage_rise_leaf$$k TRIG v(branch3) VAL=$half RISE=1 TARG v(out$$k) VAL=$half RISE=1
  meas tran stage_fall_leaf$$k TRIG v(branch3) VAL=$half FALL=1 TARG v(out$$k) VAL=$half FALL=1
end
echo bench finished
.endc
.end
