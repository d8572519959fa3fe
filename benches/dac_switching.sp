cestra dac switching, cascode node of each unit on both edges of its data

.include spice/cestra_flash.spice

.param cm=0.9
.param period={10n*(2-fast)}

vdd vdd 0 {vdd}
vperiod periodnode 0 {period}

* bias generator with the amplifier's diode load
xbias vcm ibota ibias ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver swings the input 0.6 V differential either way every second period, so every code
* bit toggles together
vlevelp levelp 0 dc {cm}
vleveln leveln 0 dc {cm}
vswingp sourcep levelp dc 0 pulse(-0.3 0.3 {period} 100p 100p {2*period-100p} {4*period})
vswingn sourcen leveln dc 0 pulse(0.3 -0.3 {period} 100p 100p {2*period-100p} {4*period})
rdriverp sourcep vinp 50
rdrivern sourcen vinn 50

* clock pin driven through a kit buffer, then the top cell's two clock buffers
vclock clockraw 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
xclockbuffer clockraw 0 0 vdd vdd clkpin sky130_fd_sc_hd__clkbuf_4
xclock clkpin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xditherclock clkpin 0 0 vdd vdd clkd sky130_fd_sc_hd__clkbuf_2
cw_clk clk 0 30f
cw_clkd clkd 0 10f

* dither register reset through a kit buffer, released before the first rising edge
vresetraw resetraw 0 pwl(0 0 {period/4} 0 {period/4+100p} {vdd})
xresetbuffer resetraw 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

xflash vinp vinn clk ibias q0 q1 q2 q3 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vdd 0 cestra_flash
xdither clkd rstb dither ddp ddn vdd 0 cestra_dither
xdac spdac sndac dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ddp ddn ibdac vdd 0 cestra_dac
vmeterp spdac sp 0
vmetern sndac sn 0

* summing nodes: the amplifier holds them near (2 cm + vdd/2)/3, about 200 ohm a side at the
* band edge, and the feedback capacitor and the delay line add about a picofarad each
vsum summing 0 {(2*cm + vdd/2)/3}
rholdp summing sp 200
rholdn summing sn 200
choldp sp 0 1p
choldn sn 0 1p
cw_sp sp 0 40f
cw_sn sn 0 40f

.control
set num_threads=1
save v(periodnode) v(vdd) v(q0) v(q1) v(q2) v(q3)
save v(dp0) v(dp1) v(dp2) v(dp3) v(dn0) v(dn1) v(dn2) v(dn3)
save v(xdac.pc0) v(xdac.pc1) v(xdac.pc2) v(xdac.pc3)
save v(clk) v(ddp) v(ddn) i(vmeterp) i(vmetern)
op
let period = v(periodnode)
let halfvdd = v(vdd)/2
* the dither's first step after reset comes on the fifteenth clock edge
let stopvalue = 16*period
set half = $&halfvdd
set stop = $&stopvalue
let settlevalue = 0.8*period
set settle = $&settlevalue
tran 10p $stop

* loop state lives in the constant plot, since each analysis opens a plot of its own
set tranplot = $curplot
setplot const
let riseworst = 0
let fallworst = 0
let overlaprise = 1
let overlapfall = 1
let unit = 0
setplot $tranplot

* the second rise and the second fall of each bit, after the first four periods
while const.unit < 4
  if const.unit = 0
    let q = v(q0)
    let pc = v(xdac.pc0)
    let dp = v(dp0)
    let dn = v(dn0)
  end
  if const.unit = 1
    let q = v(q1)
    let pc = v(xdac.pc1)
    let dp = v(dp1)
    let dn = v(dn1)
  end
  if const.unit = 2
    let q = v(q2)
    let pc = v(xdac.pc2)
    let dp = v(dp2)
    let dn = v(dn2)
  end
  if const.unit = 3
    let q = v(q3)
    let pc = v(xdac.pc3)
    let dp = v(dp3)
    let dn = v(dn3)
  end
  meas tran qrise when q=$half rise=2
  meas tran qfall when q=$half fall=2
  let beforerisevalue = qrise - 0.5n
  let afterrisevalue = qrise + 1.5n
  let beforefallvalue = qfall - 0.5n
  let afterfallvalue = qfall + 1.5n
  set beforerise = $&beforerisevalue
  set afterrise = $&afterrisevalue
  set beforefall = $&beforefallvalue
  set afterfall = $&afterfallvalue
  meas tran pcrest find pc at=$beforerise
  meas tran pcrisemax max pc from=$beforerise to=$afterrise
  meas tran pcrisemin min pc from=$beforerise to=$afterrise
  meas tran pcfallmax max pc from=$beforefall to=$afterfall
  meas tran pcfallmin min pc from=$beforefall to=$afterfall
  let up = pcrisemax - pcrest
  let down = pcrest - pcrisemin
  let risejump = (up gt down)*up + (up le down)*down
  let up = pcfallmax - pcrest
  let down = pcrest - pcfallmin
  let falljump = (up gt down)*up + (up le down)*down

  * make before break at mid-rail: on a rise of q the n-side gate falls first, on a fall the p side
  meas tran makerise when dn=$half fall=1 from=$beforerise
  meas tran breakrise when dp=$half rise=1 from=$beforerise
  meas tran makefall when dp=$half fall=1 from=$beforefall
  meas tran breakfall when dn=$half rise=1 from=$beforefall
  let marginrise = breakrise - makerise
  let marginfall = breakfall - makefall
  if risejump > const.riseworst
    let const.riseworst = risejump
  end
  if falljump > const.fallworst
    let const.fallworst = falljump
  end
  if marginrise < const.overlaprise
    let const.overlaprise = marginrise
  end
  if marginfall < const.overlapfall
    let const.overlapfall = marginfall
  end
  let const.unit = const.unit + 1
end

* dac step from the clock edge, code bits rising and falling together (second of each)
let idac = i(vmetern) - i(vmeterp)
meas tran qrise when v(q0)=$half rise=2
meas tran qfall when v(q0)=$half fall=2
set toqrise = $&qrise
set toqfall = $&qfall
meas tran clockrise when v(clk)=$half rise=last to=$toqrise
meas tran clockfall when v(clk)=$half rise=last to=$toqfall
let lowtimevalue = clockrise - 0.1n
let hightimevalue = clockrise + $settle
set lowtime = $&lowtimevalue
set hightime = $&hightimevalue
meas tran idaclow find idac at=$lowtime
meas tran idachigh find idac at=$hightime
let idacmidvalue = (idaclow + idachigh)/2
set idacmid = $&idacmidvalue
set fromrise = $&clockrise
set fromfall = $&clockfall
meas tran steprise when idac=$idacmid cross=1 from=$fromrise
meas tran stepfall when idac=$idacmid cross=1 from=$fromfall
let step_rise_ps = 1e12*(steprise - clockrise)
let step_fall_ps = 1e12*(stepfall - clockfall)
let skew_ps = step_rise_ps - step_fall_ps

* the dither's first rise against the code bits' rise on the same clock edge
meas tran ditherrise when v(ddn)=$half fall=1
set toditherrise = $&ditherrise
meas tran ditheredge when v(clk)=$half rise=last to=$toditherrise
set fromditheredge = $&ditheredge
meas tran coderise when v(dn0)=$half fall=1 from=$fromditheredge
let dither_lag_ps = 1e12*(ditherrise - coderise)

let pc_jump_rise_mv = 1000*const.riseworst
let pc_jump_fall_mv = 1000*const.fallworst
let overlap_rise_ps = 1e12*const.overlaprise
let overlap_fall_ps = 1e12*const.overlapfall
echo "pc_jump_rise_mv = $&pc_jump_rise_mv"
echo "pc_jump_fall_mv = $&pc_jump_fall_mv"
echo "overlap_rise_ps = $&overlap_rise_ps"
echo "overlap_fall_ps = $&overlap_fall_ps"
echo "step_rise_ps = $&step_rise_ps"
echo "step_fall_ps = $&step_fall_ps"
echo "skew_ps = $&skew_ps"
echo "dither_lag_ps = $&dither_lag_ps"
.endc

.end
