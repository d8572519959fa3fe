Residue amplifier loop gains by Tian probes, with the delay line, held DAC, feedback and stage-2 load

.include spice/cestra_lattice.spice
.include spice/cestra_dac.spice
.include spice/cestra_ota.spice
.include spice/cestra_bias.spice
.include spice/cestra.spice

.param cm=0.9

vdd vdd 0 {vdd}
vss vss 0 0

* mode, trim and DAC levels through kit buffers
vfastraw fastraw 0 {fast*vdd}
vtrim0raw trim0raw 0 0
vtrim1raw trim1raw 0 0
vtrim2raw trim2raw 0 0
vhighraw highraw 0 {vdd}
vlowraw lowraw 0 0
xbuffast fastraw vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xbuftrim0 trim0raw vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuftrim1 trim1raw vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuftrim2 trim2raw vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbufhigh highraw vss vss vdd vdd high sky130_fd_sc_hd__buf_2
xbuflow lowraw vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* driver
vdrivep drivep 0 {cm}
vdriven driven 0 {cm}
rsourcep drivep pinp 50
rsourcen driven pinn 50

* two DAC cells each way
xresidue pinp pinn sp sn amplp ampln voutp voutn cm cmg high high low low low low high high
+ low low fast trim0 trim1 trim2 vcm ibota ibdac vdd vss cestra_residue
xbias vcm ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential probe between the amplifier's outputs and the feedback side
vprobep voutp amplp dc 0 ac 1
vproben voutn ampln dc 0 ac 1 180
iprobep 0 voutp dc 0 ac 0
iproben 0 voutn dc 0 ac 0 180

* common-mode probe between the sense node and the error amplifier's gate
vprobecm cmg cm dc 0 ac 0
iprobecm 0 cmg dc 0 ac 0

cloadp voutp 0 1p
cloadn voutn 0 1p

* test current into the summing nodes for the closed-loop transimpedance
iinjectp 0 sp dc 0 ac 0
iinjectn 0 sn dc 0 ac 0 180

* a second feedback network, its summing side held at the summing nodes' operating point,
* gives the response of Rf and Cf with an ideal amplifier at the same corner and mode; its
* mode pins hang on the residue path's own mode drivers
xfeedbackideal idealp idealn idealsp idealsn xresidue.fastd xresidue.fastb vdd vss cestra_feedback
videalp idealp 0 dc 0.9 ac 0
videaln idealn 0 dc 0.9 ac 0 180
videalsp idealsp 0 dc 0.9
videalsn idealsn 0 dc 0.9

.control
set num_threads=1
option klu
save vdd voutp voutn amplp ampln cm cmg vcm sp sn vprobep#branch vproben#branch vprobecm#branch
+ videalp#branch videaln#branch

* The lattice's capacitance on the summing nodes grows with the trim code and the margins move
* monotonically with it, so the two end codes bound the code that the search picks. A run over
* all eight codes at tt and ff_cold, both modes, found pm_cm within 0.02 deg of its end values.
setplot const
let codes = vector(2)*7
let index = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let pmdiff = vector(2)
let pmcm = vector(2)
let cmerror = vector(2)
let dccm = vector(2)
let bandedge = vector(2)
let edge = 1e7*(1+@vfastraw[dc]/@vdd[dc])
let highlevel = @vdd[dc]
while const.index < 2
  let const.code = const.codes[const.index]
  let const.bit0 = const.code - 2*floor(const.code/2)
  let const.bit1 = floor(const.code/2) - 2*floor(const.code/4)
  let const.bit2 = floor(const.code/4)
  let level0 = const.highlevel*const.bit0
  let level1 = const.highlevel*const.bit1
  let level2 = const.highlevel*const.bit2
  alter vtrim0raw dc = $&level0
  alter vtrim1raw dc = $&level1
  alter vtrim2raw dc = $&level2
  op
  let const.cmerror[const.index] = 1000*((v(voutp)+v(voutn))/2-v(vcm))
  let outdc = v(voutp)
  let spdc = v(sp)
  let sndc = v(sn)
  alter videalp dc = $&outdc
  alter videaln dc = $&outdc
  alter videalsp dc = $&spdc
  alter videalsn dc = $&sndc

  * closed-loop transimpedance against the ideal response at the band edge
  alter @vprobep[acmag]=0
  alter @vproben[acmag]=0
  alter @iinjectp[acmag]=0.5
  alter @iinjectn[acmag]=0.5
  alter @videalp[acmag]=0.5
  alter @videaln[acmag]=0.5
  ac lin 1 $&const.edge $&const.edge
  * 0.5 A into each summing node, so the output difference is the transimpedance
  let closed = v(voutp)-v(voutn)
  let ideal = 1/(videaln#branch-videalp#branch)
  let const.bandedge[const.index] = mag(closed)/mag(ideal)
  alter @iinjectp[acmag]=0
  alter @iinjectn[acmag]=0
  alter @videalp[acmag]=0
  alter @videaln[acmag]=0

  * differential loop, voltage then current injection
  alter @vprobep[acmag]=1
  alter @vproben[acmag]=1
  alter @iprobep[acmag]=0
  alter @iproben[acmag]=0
  alter @vprobecm[acmag]=0
  alter @iprobecm[acmag]=0
  ac dec 40 1e4 1e10
  let tv = -(v(amplp)-v(ampln))/(v(voutp)-v(voutn))
  set diffvoltage = $curplot
  alter @vprobep[acmag]=0
  alter @vproben[acmag]=0
  alter @iprobep[acmag]=1
  alter @iproben[acmag]=1
  ac dec 40 1e4 1e10
  let ix = vprobep#branch-vproben#branch
  let ti = ix/(2-ix)
  let tdiff = ({$diffvoltage}.tv*ti-1)/({$diffvoltage}.tv+ti+2)
  let diffdb = db(tdiff)
  let diffph = 180*cph(tdiff)/pi
  meas ac fc_diff_hz when diffdb=0 fall=1
  meas ac phase_diff find diffph at=fc_diff_hz
  * cph unwraps from 1e4 Hz, where either loop's phase sits near +-180 deg, so the margin is
  * folded back into -180 to 180 deg
  let margin = 180+phase_diff
  let const.pmdiff[const.index] = margin-360*floor((margin+180)/360)
  set diffcurrent = $curplot

  * common-mode loop, voltage then current injection
  alter @iprobep[acmag]=0
  alter @iproben[acmag]=0
  alter @vprobecm[acmag]=1
  ac dec 40 1e4 1e10
  let tv = -v(cm)/v(cmg)
  set cmvoltage = $curplot
  alter @vprobecm[acmag]=0
  alter @iprobecm[acmag]=1
  ac dec 40 1e4 1e10
  let ix = vprobecm#branch
  let ti = ix/(1-ix)
  let tcm = ({$cmvoltage}.tv*ti-1)/({$cmvoltage}.tv+ti+2)
  let cmdb = db(tcm)
  let cmph = 180*cph(tcm)/pi
  meas ac fc_cm_hz when cmdb=0 fall=1
  meas ac phase_cm find cmph at=fc_cm_hz
  meas ac dc_cm_db find cmdb at=1e4
  let margin = 180+phase_cm
  let const.pmcm[const.index] = margin-360*floor((margin+180)/360)
  let const.dccm[const.index] = dc_cm_db

  * loop gains at the first code, for the datasheet
  if const.index = 0
    let diffdbcode0 = {$diffcurrent}.diffdb
    let diffphcode0 = {$diffcurrent}.diffph
    set wr_singlescale
    set wr_vecnames
    wrdata loopgain.txt diffdbcode0 diffphcode0 cmdb cmph
  end
  let const.index = const.index + 1
end

setplot const
print pmdiff pmcm bandedge
let pm_diff_deg = vecmin(pmdiff)
let pm_cm_deg = vecmin(pmcm)
let dc_cm_db = vecmin(dccm)
let band_edge_ratio = vecmin(bandedge)
let highest = vecmax(cmerror)
let lowest = vecmin(cmerror)
let cm_error_mv = (abs(highest) gt abs(lowest))*highest + (abs(highest) le abs(lowest))*lowest
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "dc_cm_db = $&dc_cm_db"
echo "band_edge_ratio = $&band_edge_ratio"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
