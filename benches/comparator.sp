cestra flash comparator decision delay at 10 mV overdrive

.include spice/cestra_flash.spice

.param period={10n*(2-fast)}

vdd vdd 0 {vdd}

* carries the clock period into the control block
vperiod periodnode 0 {period}

* bias generator with the other blocks' diode loads
xbias vcm ibota ibias ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacload ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver with 10 mV steps alternating each cycle
vlevelp levelp 0 dc 0.9
vleveln leveln 0 dc 0.9
vstepp sourcep levelp dc 0 pulse(-5m 5m {period} 100p 100p {period-100p} {2*period})
vstepn sourcen leveln dc 0 pulse(5m -5m {period} 100p 100p {period-100p} {2*period})
vmeterp sourcep meterp 0
vmetern sourcen metern 0
rdriverp meterp vinp 50
rdrivern metern vinn 50

* clock through a kit buffer
vclock clockraw 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xclockbuffer clockraw 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

xflash vinp vinn clk ibias q0 q1 q2 q3 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vdd 0 cestra_flash

* output and driver loads
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cdp0 dp0 0 20f
cdp1 dp1 0 20f
cdp2 dp2 0 20f
cdp3 dp3 0 20f
cdn0 dn0 0 20f
cdn1 dn1 0 20f
cdn2 dn2 0 20f
cdn3 dn3 0 20f

.control
set num_threads=1
save v(clk) v(vdd) v(periodnode) i(vmeterp) i(vmetern)
save v(xflash.decision0) v(xflash.decision1) v(xflash.decision2) v(xflash.decision3)
save v(xflash.p_plus188) v(xflash.p_plus63) v(xflash.p_minus63) v(xflash.p_minus188)
save v(xflash.n_plus188) v(xflash.n_plus63) v(xflash.n_minus63) v(xflash.n_minus188)

* loop state lives in the constant plot, since each analysis opens a plot of its own
setplot const
let ideal = 0.25*vector(4) - 0.375
let actual = ideal
let k = 0
let pass = 0
let threshold = 0
let pincurrent = 0
let delay = 0

* thresholds from the taps, two newton steps each
while const.k < 4
  let const.threshold = const.ideal[const.k]
  let const.pass = 0
  while const.pass < 2
    let levelp = 0.9 + const.threshold/2
    let leveln = 0.9 - const.threshold/2
    alter vlevelp dc = $&levelp
    alter vleveln dc = $&leveln
    op
    if const.k = 0
      let difference = v(xflash.p_plus188) - v(xflash.n_minus188)
    end
    if const.k = 1
      let difference = v(xflash.p_plus63) - v(xflash.n_minus63)
    end
    if const.k = 2
      let difference = v(xflash.p_minus63) - v(xflash.n_plus63)
    end
    if const.k = 3
      let difference = v(xflash.p_minus188) - v(xflash.n_plus188)
    end
    let const.threshold = const.threshold - difference
    if abs(i(vmeterp)) > const.pincurrent
      let const.pincurrent = abs(i(vmeterp))
    end
    if abs(i(vmetern)) > const.pincurrent
      let const.pincurrent = abs(i(vmetern))
    end
    let const.pass = const.pass + 1
  end
  let const.actual[const.k] = const.threshold
  let const.k = const.k + 1
end
let period = v(periodnode)
let halfvdd = v(vdd)/2
let startvalue = 3.25*period
let latervalue = 4.25*period
let stopvalue = 5.2*period
set half = $&halfvdd
set start = $&startvalue
set later = $&latervalue
set stop = $&stopvalue

* alternating overdrive at each threshold
* edges four and five are measured, after both states have been through the latch
let const.k = 0
while const.k < 4
  let levelp = 0.9 + const.actual[const.k]/2
  let leveln = 0.9 - const.actual[const.k]/2
  alter vlevelp dc = $&levelp
  alter vleveln dc = $&leveln
  tran 20p $stop
  if const.k = 0
    meas tran rising trig v(clk) val=$half rise=1 td=$start targ v(xflash.decision0) val=$half rise=1 td=$start > /dev/null
    meas tran falling trig v(clk) val=$half rise=1 td=$later targ v(xflash.decision0) val=$half fall=1 td=$later > /dev/null
  end
  if const.k = 1
    meas tran rising trig v(clk) val=$half rise=1 td=$start targ v(xflash.decision1) val=$half rise=1 td=$start > /dev/null
    meas tran falling trig v(clk) val=$half rise=1 td=$later targ v(xflash.decision1) val=$half fall=1 td=$later > /dev/null
  end
  if const.k = 2
    meas tran rising trig v(clk) val=$half rise=1 td=$start targ v(xflash.decision2) val=$half rise=1 td=$start > /dev/null
    meas tran falling trig v(clk) val=$half rise=1 td=$later targ v(xflash.decision2) val=$half fall=1 td=$later > /dev/null
  end
  if const.k = 3
    meas tran rising trig v(clk) val=$half rise=1 td=$start targ v(xflash.decision3) val=$half rise=1 td=$start > /dev/null
    meas tran falling trig v(clk) val=$half rise=1 td=$later targ v(xflash.decision3) val=$half fall=1 td=$later > /dev/null
  end
  let slower = (rising gt falling)*rising + (rising le falling)*falling
  if slower > const.delay
    let const.delay = slower
  end
  let const.k = const.k + 1
end

let delay_ns = 1e9*const.delay
let threshold_error_mv = 1000*vecmax(abs(const.actual - const.ideal))
let pin_current_ua = 1e6*const.pincurrent
echo "delay_ns = $&delay_ns"
echo "threshold_error_mv = $&threshold_error_mv"
echo "pin_current_ua = $&pin_current_ua"
.endc

.end
