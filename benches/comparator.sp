cestra flash comparator decision delay at 10 mV overdrive and static and dynamic thresholds

.include spice/cestra_flash.spice

.param cm=0.9
.param period={10n*(2-fast)}
.param tone={25/(128*period)}
* points a period, against 500 and 250 at ss_cold and 0.85 V: delay 0.601 ns against 0.606 ns,
* dynamic threshold error 6.848 mV against 6.834 mV
.param delaysteps=200
.param tonesteps=100

vdd vdd 0 {vdd}

* carry the clock period, the tone and the input common mode into the control block
vperiod periodnode 0 {period}
vtonevalue tonenode 0 {tone}
vcommon commonnode 0 {cm}
vdelaysteps delaystepsnode 0 {delaysteps}
vtonesteps tonestepsnode 0 {tonesteps}

* bias generator with the other blocks' diode loads
xbias vcm ibota ibias ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacload ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver with 10 mV steps alternating each cycle, and the band-edge tone, off until the last runs
vlevelp levelp 0 dc {cm}
vleveln leveln 0 dc {cm}
vstepp steppedp levelp dc 0 pulse(-5m 5m {period} 100p 100p {period-100p} {2*period})
vstepn steppedn leveln dc 0 pulse(5m -5m {period} 100p 100p {period-100p} {2*period})
vtonep sourcep steppedp dc 0 sin(0 0 {tone} 0 0 0)
vtonen sourcen steppedn dc 0 sin(0 0 {tone} 0 0 0)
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
save v(clk) v(vdd) v(periodnode) v(tonenode) v(commonnode) v(delaystepsnode) v(tonestepsnode) v(vinp) v(vinn) i(vmeterp) i(vmetern)
save v(xflash.decision0) v(xflash.decision1) v(xflash.decision2) v(xflash.decision3)
save v(xflash.p_plus188) v(xflash.p_plus63_delayed) v(xflash.p_minus63_delayed) v(xflash.p_minus188)
save v(xflash.n_plus188) v(xflash.n_plus63_delayed) v(xflash.n_minus63_delayed) v(xflash.n_minus188)

* loop state lives in the constant plot, since each analysis opens a plot of its own
op
let common = v(commonnode)
let tone = v(tonenode)
set operatingplot = $curplot
setplot const
let common = {$operatingplot}.common
let tone = {$operatingplot}.tone
let edge = 0
let period = 0
let amplitude = 0.5*10^(-1/20)
let omega = 2*pi*tone
let angle = vector(8)
let slope = vector(8)
let pin = vector(8)
let tap = vector(8)
let level = vector(8)
let m = 0
let kk = 0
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
    let levelp = const.common + const.threshold/2
    let leveln = const.common - const.threshold/2
    alter vlevelp dc = $&levelp
    alter vleveln dc = $&leveln
    op
    if const.k = 0
      let difference = v(xflash.p_plus188) - v(xflash.n_minus188)
    end
    if const.k = 1
      let difference = v(xflash.p_plus63_delayed) - v(xflash.n_minus63_delayed)
    end
    if const.k = 2
      let difference = v(xflash.p_minus63_delayed) - v(xflash.n_plus63_delayed)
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
let stepvalue = period/v(delaystepsnode)
let coarsevalue = period/v(tonestepsnode)
set coarse = $&coarsevalue
let quartervdd = v(vdd)/4
set half = $&halfvdd
set quarter = $&quartervdd
set start = $&startvalue
set later = $&latervalue
set stop = $&stopvalue
set step = $&stepvalue

* alternating overdrive at each threshold
* edges four and five are measured, after both states have been through the latch
let const.k = 0
while const.k < 4
  let levelp = const.common + const.actual[const.k]/2
  let leveln = const.common - const.actual[const.k]/2
  alter vlevelp dc = $&levelp
  alter vleveln dc = $&leveln
  tran $step $stop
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

* band-edge tone at -1 dBFS, phased so that each threshold is crossed, rising and then falling,
* as the clock crosses a quarter of the supply on its second edge, once the string has settled
meas tran edgevalue when v(clk)=$quarter rise=2
let const.edge = edgevalue
let const.period = v(periodnode)[0]
let quietp = const.common
let quietn = const.common
alter vlevelp dc = $&quietp
alter vleveln dc = $&quietn
alter @vstepp[pulse] = [ 0 0 0 100p 100p 1n 2n ]
alter @vstepn[pulse] = [ 0 0 0 100p 100p 1n 2n ]
let frequencyvalue = const.tone
let samplevalue = const.edge
let finishvalue = const.edge + 0.2*const.period
let swingvalue = const.amplitude/2
set frequency = $&frequencyvalue
set sample = $&samplevalue
set finish = $&finishvalue
set swing = $&swingvalue
let const.m = 0
while const.m < 8
  let const.kk = floor(const.m/2)
  let const.level[const.m] = const.ideal[const.kk]
  let ratio = const.ideal[const.kk]/const.amplitude
  let crossangle = atan(ratio/sqrt(1 - ratio^2))
  if const.m - 2*const.kk > 0
    let crossangle = pi - crossangle
  end
  let const.angle[const.m] = crossangle
  let const.slope[const.m] = const.amplitude*const.omega*cos(crossangle)
  let phasevalue = 180*(crossangle - const.omega*const.edge)/pi
  set phase = $&phasevalue
  alter @vtonep[sin] = [ 0 $swing $frequency 0 0 $phase ]
  alter @vtonen[sin] = [ 0 -$swing $frequency 0 0 $phase ]
  tran $coarse $finish
  let pindifference = v(vinp) - v(vinn)
  if const.kk = 0
    let tapdifference = v(xflash.p_plus188) - v(xflash.n_minus188)
  end
  if const.kk = 1
    let tapdifference = v(xflash.p_plus63_delayed) - v(xflash.n_minus63_delayed)
  end
  if const.kk = 2
    let tapdifference = v(xflash.p_minus63_delayed) - v(xflash.n_plus63_delayed)
  end
  if const.kk = 3
    let tapdifference = v(xflash.p_minus188) - v(xflash.n_plus188)
  end
  meas tran pinvalue find pindifference at=$sample
  meas tran tapvalue find tapdifference at=$sample
  let const.pin[const.m] = pinvalue
  let const.tap[const.m] = tapvalue
  let const.m = const.m + 1
end

* common delay of the four thresholds by least squares, then each crossing's error against it
let lag = const.pin - const.level - const.tap
let common_delay = mean(const.slope*lag)/mean(const.slope*const.slope)
let shifted = const.amplitude*(sin(const.angle - const.omega*common_delay) - sin(const.angle))
let dynamic = const.pin + shifted - const.level - const.tap
let common_delay_ns = 1e9*common_delay
let dynamic_threshold_error_mv = 1000*vecmax(abs(dynamic))

let delay_ns = 1e9*const.delay
let threshold_error_mv = 1000*vecmax(abs(const.actual - const.ideal))
let pin_current_ua = 1e6*const.pincurrent
echo "delay_ns = $&delay_ns"
echo "threshold_error_mv = $&threshold_error_mv"
echo "pin_current_ua = $&pin_current_ua"
echo "dynamic_threshold_error_mv = $&dynamic_threshold_error_mv"
echo "common_delay_ns = $&common_delay_ns"
.endc

.end
