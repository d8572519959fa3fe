Residue path third harmonic at 0.8 Vppd output with the DAC held

.param tone={5meg*(1+fast)}
.param amplitude=0.1
vtone tonelevel 0 {tone}

.include spice/cestra.spice

vdd vdd 0 {vdd}
vss vss 0 0

* control levels through kit buffers
vhighraw highraw 0 {vdd}
vlowraw lowraw 0 0
vfastraw fastraw 0 {fast*vdd}
vslowraw slowraw 0 {(1-fast)*vdd}
xbufhigh highraw vss vss vdd vdd high sky130_fd_sc_hd__buf_2
xbuflow lowraw vss vss vdd vdd low sky130_fd_sc_hd__buf_2
xbuffast fastraw vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xbufslow slowraw vss vss vdd vdd fastb sky130_fd_sc_hd__buf_2

* driver
vdrivep drivep 0 dc 0.9 ac 0.5 sin(0.9 {amplitude} {tone})
vdriven driven 0 dc 0.9 ac 0.5 180 sin(0.9 {-amplitude} {tone})
rsourcep drivep pinp 50
rsourcen driven pinn 50

* trim code 4
xlattice pinp pinn sp sn low high low high high low fast fastb fast fastb fast fastb fast fastb vdd vss cestra_lattice

* two cells each way
xdac sp sn high high low low low low high high ibdac vdd vss cestra_dac

xbias vcm ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xota sn sp voutp voutn vcm ibota fast fastb vdd vss cestra_ota


xfeedback voutp voutn sp sn fast fastb vdd vss cestra_feedback
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
save voutp voutn tonelevel
op
let tone = v(tonelevel)
let period = 1/tone
let tstep = period/512
let tstart = 10*period
let tstop = 18*period
set tone = $&tone
set tstep = $&tstep
set tstart = $&tstart
set tstop = $&tstop

* source level for 0.8 Vppd at the output
ac lin 1 $tone $tone
let level = 0.2/abs(v(voutp)-v(voutn))
alterparam amplitude=$&level
reset

* ten periods to settle, eight measured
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
let out_vppd = 4*sqrt(c1*c1+s1*s1)
let hd3_dbc = 10*log10((c3*c3+s3*s3)/(c1*c1+s1*s1))
print out_vppd hd3_dbc
.endc
.end
