cestra flash thresholds with their strings and mirrors, one mismatch sample

.include spice/cestra_flash.spice

.param cm=0.9

vdd vdd 0 {vdd}
vcommon commonnode 0 {cm}

xbias vcm ibota ibias ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacload ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vlevelp levelp 0 dc {cm}
vleveln leveln 0 dc {cm}
rdriverp levelp vinp 50
rdrivern leveln vinn 50

* clock held low through a kit buffer, the comparators draw no static current
vclock clockraw 0 0
xclockbuffer clockraw 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

xflash vinp vinn clk ibias q0 q1 q2 q3 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vdd 0 cestra_flash

.control
set num_threads=1
op
let common = v(commonnode)
set operatingplot = $curplot

* loop state lives in the constant plot, since each analysis opens a plot of its own
setplot const
let common = {$operatingplot}.common
let ideal = 0.25*vector(4) - 0.375
let actual = ideal
let k = 0
let pass = 0
let threshold = 0

* each threshold from its comparator's inputs, two newton steps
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
    let const.pass = const.pass + 1
  end
  let const.actual[const.k] = const.threshold
  let const.k = const.k + 1
end

* raw errors, then the common scale that the bias current sets for all four thresholds (and for
* the dac full scale) and what remains of each threshold after it
let error = 1000*(const.actual - const.ideal)
let scale = mean(const.actual*const.ideal)/mean(const.ideal*const.ideal)
let residual = 1000*(const.actual - scale*const.ideal)
let scale_error_pct = 100*(scale - 1)
let threshold0_error_mv = error[0]
let threshold1_error_mv = error[1]
let threshold2_error_mv = error[2]
let threshold3_error_mv = error[3]
let threshold0_residual_mv = residual[0]
let threshold1_residual_mv = residual[1]
let threshold2_residual_mv = residual[2]
let threshold3_residual_mv = residual[3]
echo "threshold0_error_mv = $&threshold0_error_mv"
echo "threshold1_error_mv = $&threshold1_error_mv"
echo "threshold2_error_mv = $&threshold2_error_mv"
echo "threshold3_error_mv = $&threshold3_error_mv"
echo "threshold0_residual_mv = $&threshold0_residual_mv"
echo "threshold1_residual_mv = $&threshold1_residual_mv"
echo "threshold2_residual_mv = $&threshold2_residual_mv"
echo "threshold3_residual_mv = $&threshold3_residual_mv"
echo "scale_error_pct = $&scale_error_pct"
.endc

.end
