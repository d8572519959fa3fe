cestra dac unit currents and full scale, one mismatch sample

.param cm=0.9

vdd vdd 0 {vdd}

xbias vcm ibota ibflash ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflashload ibflash ibflash 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch gates through kit buffers, every unit and the dither cell steered to sp at first
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
xinvert0 code0 0 0 vdd vdd dn0 sky130_fd_sc_hd__inv_2
xinvert1 code1 0 0 vdd vdd dn1 sky130_fd_sc_hd__inv_2
xinvert2 code2 0 0 vdd vdd dn2 sky130_fd_sc_hd__inv_2
xinvert3 code3 0 0 vdd vdd dn3 sky130_fd_sc_hd__inv_2
xbuffer0 code0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2
xbuffer1 code1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbuffer2 code2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbuffer3 code3 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_2
vdither dither 0 0
xditherinvert dither 0 0 vdd vdd ddn sky130_fd_sc_hd__inv_2
xditherbuffer dither 0 0 vdd vdd ddp sky130_fd_sc_hd__buf_2
xdac sp sn dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ddp ddn ibdacin vdd 0 cestra_dac

* the DAC's reference input, so the full scale is taken against it and the bias generator's own
* mismatch drops out
vmeterref ibdac ibdacin 0

* summing nodes at their common mode, as the amplifier holds them
vsum summing 0 {(2*cm + vdd/2)/3}
vmeterp sp summing 0
vmetern sn summing 0

.control
set num_threads=1

* each unit's current is the change in the current out of sp when that unit alone moves to sn,
* so the sinks' own mismatch drops out
op
let high = v(vdd)
let base = i(vmeterp)
let reference = i(vmeterref)
set high = $&high
set operatingplot = $curplot
setplot const
let base = {$operatingplot}.base
let reference = {$operatingplot}.reference
let unit = vector(4)
let k = 0
while const.k < 4
  alter vcode{$&const.k} dc = $high
  op
  let const.unit[const.k] = const.base - i(vmeterp)
  alter vcode{$&const.k} dc = 0
  let const.k = const.k + 1
end

* the deviation from the mean of four is scaled by sqrt(4/3), so its sigma over samples
* estimates the sigma of one unit over the mean
let average = mean(const.unit)
let error = 100*sqrt(4/3)*(const.unit - average)/average
* the four units sum to eight times the reference at design
let full_scale_ua = 4e6*mean(const.unit)
let reference_ua = 1e6*const.reference
let full_scale_error_pct = 100*(4*mean(const.unit)/(8*const.reference) - 1)
let unit0_ua = 1e6*const.unit[0]
let unit1_ua = 1e6*const.unit[1]
let unit2_ua = 1e6*const.unit[2]
let unit3_ua = 1e6*const.unit[3]
let unit0_error_pct = error[0]
let unit1_error_pct = error[1]
let unit2_error_pct = error[2]
let unit3_error_pct = error[3]
echo "full_scale_ua = $&full_scale_ua"
echo "reference_ua = $&reference_ua"
echo "full_scale_error_pct = $&full_scale_error_pct"
echo "unit0_ua = $&unit0_ua"
echo "unit1_ua = $&unit1_ua"
echo "unit2_ua = $&unit2_ua"
echo "unit3_ua = $&unit3_ua"
echo "unit0_error_pct = $&unit0_error_pct"
echo "unit1_error_pct = $&unit1_error_pct"
echo "unit2_error_pct = $&unit2_error_pct"
echo "unit3_error_pct = $&unit3_error_pct"
.endc

.end
