Residue path third harmonic at 0.8 Vppd output with the DAC held

.param tone={5meg*(1+fast)}
.param amplitude=0.1
vtone tonelevel 0 {tone}

.include spice/cestra_lattice.spice
.include spice/cestra_dac.spice
.include spice/cestra_ota.spice
.include spice/cestra_bias.spice
.include spice/cestra.spice

.param trim=3
.param cm=0.9
* two periods settle to within 0.01 dB of ten, and 256 points a period read within 0.5 dB of 512
.param settle=2
.param measured=4
.param resolution=256
vsettle settlelevel 0 {settle}
vmeasured measuredlevel 0 {measured}
vresolution resolutionlevel 0 {resolution}

vdd vdd 0 {vdd}
vss vss 0 0

* mode, trim and DAC levels through kit buffers
vfastraw fastraw 0 {fast*vdd}
vtrim0raw trim0raw 0 {vdd*(trim-2*floor(trim/2))}
vtrim1raw trim1raw 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2raw trim2raw 0 {vdd*floor(trim/4)}
vhighraw highraw 0 {vdd}
vlowraw lowraw 0 0
xbuffast fastraw vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xbuftrim0 trim0raw vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuftrim1 trim1raw vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuftrim2 trim2raw vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbufhigh highraw vss vss vdd vdd high sky130_fd_sc_hd__buf_2
xbuflow lowraw vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* driver
vdrivep drivep 0 dc {cm} ac 0.5 sin({cm} {amplitude} {tone})
vdriven driven 0 dc {cm} ac 0.5 180 sin({cm} {-amplitude} {tone})
rsourcep drivep pinp 50
rsourcen driven pinn 50

* two DAC cells each way
xresidue pinp pinn sp sn voutp voutn voutp voutn cm cm high high low low low low high high
+ low low fast trim0 trim1 trim2 vcm ibota ibdac vdd vss cestra_residue
xbias vcm ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
option klu
save voutp voutn tonelevel settlelevel measuredlevel resolutionlevel

* The two end trim codes bound the code that the search picks, since the line's load on the
* summing nodes grows monotonically with the code. The worse of the two is printed
op
let tone = v(tonelevel)
let period = 1/tone
let tstep = period/v(resolutionlevel)
let tstart = v(settlelevel)*period
let tstop = (v(settlelevel)+v(measuredlevel))*period
set tone = $&tone
set tstep = $&tstep
set tstart = $&tstart
set tstop = $&tstop
setplot const
let worst = -1000
let vppd = 0
let codes = vector(2)*7
let index = 0
while const.index < 2
  let code = const.codes[const.index]
  alterparam trim=$&code
  alterparam amplitude=0.1
  reset

  * source level for 0.8 Vppd at the output
  ac lin 1 $tone $tone
  let level = 0.2/abs(v(voutp)-v(voutn))
  alterparam amplitude=$&level
  reset

  * settling periods, then whole periods measured
  tran $tstep $tstop $tstart $tstep
  let vdiff = v(voutp)-v(voutn)
  linearize vdiff
  let points = length(vdiff)-1
  let wave = vdiff[0,points-1]
  let t = time[0,points-1]
  let w = 2*pi*$tone
  let c1 = mean(wave*cos(w*t))
  let s1 = mean(wave*sin(w*t))
  let c3 = mean(wave*cos(3*w*t))
  let s3 = mean(wave*sin(3*w*t))
  let distortion = 10*log10((c3*c3+s3*s3)/(c1*c1+s1*s1))
  print distortion
  if distortion > const.worst
    let const.worst = distortion
    let const.vppd = 4*sqrt(c1*c1+s1*s1)
  end
  let const.index = const.index + 1
end

let hd3_dbc = const.worst
let out_vppd = const.vppd
echo "out_vppd = $&out_vppd"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
