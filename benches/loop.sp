Residue amplifier loop gain with the delay line, held DAC, feedback and stage-2 load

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
vdrivep drivep 0 0.9
vdriven driven 0 0.9
rsourcep drivep pinp 50
rsourcen driven pinn 50

* trim code 4
xlattice pinp pinn sp sn low high low high high low fast fastb fast fastb fast fastb fast fastb vdd vss cestra_lattice

* two cells each way
xdac sp sn high high low low low low high high ibdac vdd vss cestra_dac

xbias vcmbias ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the reference input is the common-mode probe point
vprobecm vcm vcmbias dc 0 ac 0
xota sn sp amplp ampln vcm ibota fast fastb vdd vss cestra_ota

* differential probe between the amplifier outputs and the rest
vprobep voutp amplp dc 0 ac 1
vproben voutn ampln dc 0 ac 1 180
iprobep 0 voutp dc 0 ac 0
iproben 0 voutn dc 0 ac 0

xfeedback voutp voutn sp sn fast fastb vdd vss cestra_feedback
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
save voutp voutn amplp ampln vprobep#branch vproben#branch xota.cm vcm
op

* voltage injection
ac dec 40 1e4 1e10
let tv = -(v(amplp)-v(ampln))/(v(voutp)-v(voutn))
set voltageplot = $curplot

* current injection
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 40 1e4 1e10
let is = -(vprobep#branch-vproben#branch)
let ti = -is/(is+2)
let tdiff = ({$voltageplot}.tv*ti-1)/({$voltageplot}.tv+ti+2)
set currentplot = $curplot

* common-mode loop, opened at the gate of the reference input
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobecm[acmag]=1
ac dec 40 1e4 1e10

let gcm = v(xota.cm)
let tdiff = {$currentplot}.tdiff
let tcm = gcm/(1-gcm)
let diffdb = db(tdiff)
let diffph = 180*cph(tdiff)/pi
let cmdb = db(tcm)
let cmph = 180*cph(tcm)/pi
meas ac fc_diff_hz when diffdb=0 fall=1
meas ac phase_diff find diffph at=fc_diff_hz
meas ac fc_cm_hz when cmdb=0 fall=1
meas ac phase_cm find cmph at=fc_cm_hz
let pm_diff_deg = 180+phase_diff
let pm_cm_deg = 180+phase_cm
print pm_diff_deg pm_cm_deg
.endc
.end
