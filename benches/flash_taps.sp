cestra flash tap delays from the pins at the band-edge tone

.include spice/cestra_flash.spice

.param cm=0.9
.param period={10n*(2-fast)}
.param tone={25/(128*period)}

vdd vdd 0 {vdd}
vtonevalue tonenode 0 {tone}

xbias vcm ibota ibias ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacload ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vsourcep sourcep 0 dc {cm} ac 0.5
vsourcen sourcen 0 dc {cm} ac -0.5
rdriverp sourcep vinp 50
rdrivern sourcen vinn 50

* clock held low through a kit buffer, the comparators in reset
vclock clockraw 0 0
xclockbuffer clockraw 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

xflash vinp vinn clk ibias q0 q1 q2 q3 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vdd 0 cestra_flash

.control
set num_threads=1
op
let frequencyvalue = v(tonenode)
set frequency = $&frequencyvalue
ac lin 1 $frequency $frequency

* phase delay and gain from the pins to each comparator's inputs
let omega = 2*pi*frequency
let pin = v(vinp) - v(vinn)
let path0 = (v(xflash.p_plus188) - v(xflash.n_minus188))/pin
let path1 = (v(xflash.p_plus63_delayed) - v(xflash.n_minus63_delayed))/pin
let path2 = (v(xflash.p_minus63_delayed) - v(xflash.n_plus63_delayed))/pin
let path3 = (v(xflash.p_minus188) - v(xflash.n_plus188))/pin
let tap0_ps = -1e12*cph(path0)/omega
let tap1_ps = -1e12*cph(path1)/omega
let tap2_ps = -1e12*cph(path2)/omega
let tap3_ps = -1e12*cph(path3)/omega
let outer_gain = mag(path0)
let inner_gain = mag(path1)
echo "tap0_ps = $&tap0_ps"
echo "tap1_ps = $&tap1_ps"
echo "tap2_ps = $&tap2_ps"
echo "tap3_ps = $&tap3_ps"
echo "outer_gain = $&outer_gain"
echo "inner_gain = $&inner_gain"
.endc

.end
