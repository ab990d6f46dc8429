gbhv__clkfan_16 skew, duty-cycle distortion, insertion delay and output transition

* defaults for a run by hand, where signoff gives vdd; period = 2 measures the second
* clock period
.param vdd=3.3
.param period=1
.param stop_ns=8.5

* supply and the 100 MHz clock, 200 ps from 20 to 80% (333.333 ps from 0 to 100%)
VPWR VPWR 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 0.5n 333.333p 333.333p 4.666667n 10n)

* The macro's VGND is node 0 itself. The substrate capacitance of every piece of wiring ends
* on VGND, and as a node of its own behind a 0 V source it gave KLU's factors 29% more fill-in.
Xdut CLK out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14
+ out15 VPWR 0 gbhv__clkfan_16

* 100 fF on every output
C0 out0 0 100f
C1 out1 0 100f
C2 out2 0 100f
C3 out3 0 100f
C4 out4 0 100f
C5 out5 0 100f
C6 out6 0 100f
C7 out7 0 100f
C8 out8 0 100f
C9 out9 0 100f
C10 out10 0 100f
C11 out11 0 100f
C12 out12 0 100f
C13 out13 0 100f
C14 out14 0 100f
C15 out15 0 100f

* KLU needs a pivot threshold of 0.1 on the extracted wiring, or its operating point falls
* back to source stepping. A step set by truncation error gives the crossings of a fixed 5 ps
* step in far fewer time points. Every transistor's body sits on a node of the extracted well
* or substrate, and with the default gmin of 1e-12 S their junctions took four times as many
* Newton iterations. A later period runs 10 ns longer.
.option klu pivrel=0.1 trtol=0.003 gmin=1e-9
.csparam supply={vdd}
.csparam edge={period}
.tran 5p {(stop_ns + 10 * (period - 1)) * 1n} 0 200p

.control
run

* crossing levels
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply
meas tran input_high TRIG v(CLK) VAL=$&half RISE=$&edge TARG v(CLK) VAL=$&half FALL=$&edge

* each output: both delays, its high time, both transitions and the end of its falling edge
let rise_first = 1
let rise_last = -1
let fall_first = 1
let fall_last = -1
let rise_sum = 0
let fall_sum = 0
let dcd_worst = 0
let slew_worst = 0
let edge_end = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rise$k TRIG v(CLK) VAL=$&half RISE=$&edge TARG v(out$k) VAL=$&half RISE=$&edge
  meas tran fall$k TRIG v(CLK) VAL=$&half FALL=$&edge TARG v(out$k) VAL=$&half FALL=$&edge
  meas tran high$k TRIG v(out$k) VAL=$&half RISE=$&edge TARG v(out$k) VAL=$&half FALL=$&edge
  meas tran trise$k TRIG v(out$k) VAL=$&low RISE=$&edge TARG v(out$k) VAL=$&high RISE=$&edge
  meas tran tfall$k TRIG v(out$k) VAL=$&high FALL=$&edge TARG v(out$k) VAL=$&low FALL=$&edge
  meas tran end$k WHEN v(out$k)=$&low FALL=$&edge
  if rise$k < rise_first
    let rise_first = rise$k
  end
  if rise$k > rise_last
    let rise_last = rise$k
  end
  if fall$k < fall_first
    let fall_first = fall$k
  end
  if fall$k > fall_last
    let fall_last = fall$k
  end
  let rise_sum = rise_sum + rise$k
  let fall_sum = fall_sum + fall$k
  let dcd$k = high$k - input_high
  if abs(dcd$k) > abs(dcd_worst)
    let dcd_worst = dcd$k
  end
  if trise$k > slew_worst
    let slew_worst = trise$k
  end
  if tfall$k > slew_worst
    let slew_worst = tfall$k
  end
  if end$k > edge_end
    let edge_end = end$k
  end
end

* figures in ps
let skew_rise_ps = 1e12 * (rise_last - rise_first)
let skew_fall_ps = 1e12 * (fall_last - fall_first)
let skew_ps = skew_rise_ps
if skew_fall_ps > skew_ps
  let skew_ps = skew_fall_ps
end
let dcd_signed_ps = 1e12 * dcd_worst
let dcd_ps = abs(dcd_signed_ps)
let insertion_rise_ps = 1e12 * rise_sum / 16
let insertion_fall_ps = 1e12 * fall_sum / 16
let insertion_ps = (insertion_rise_ps + insertion_fall_ps) / 2
let slew_ps = 1e12 * slew_worst
let spare_ps = 1e12 * (time[length(time) - 1] - edge_end)
print skew_ps skew_rise_ps skew_fall_ps dcd_ps dcd_signed_ps
print insertion_ps insertion_rise_ps insertion_fall_ps slew_ps spare_ps
.endc
.end
