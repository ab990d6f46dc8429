garbled template
.temp $temp
VCLK CLK 0 PULSE(0 $ 0.5n)
.end
