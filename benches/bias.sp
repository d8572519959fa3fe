Bias generator start-up after a supply ramp and loop gain of its amplifier

.param vbg=1.251
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vrampvalue rampvalue 0 {ramp}
vbgvalue bgvalue 0 {vbg}

xbias vcm ibota ibflash ibdac vdd 0 cestra_bias

* diode loads as in the blocks
vmeasota ibota dota 0
xloadota dota dota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeasflash ibflash dflash 0
xloadflash dflash dflash 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeasdac ibdac ddac 0
xloaddac ddac ddac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummies of the reference resistor pair and of the probe resistor at the corner temperature
vreference rreference 0 0.7
xreference rreference 0 0 sky130_fd_pr__res_high_po_0p69 l=530.11
xreferencepair rreference 0 0 sky130_fd_pr__res_high_po_0p69 l=530.11
vprobedummy rprobe 0 0.7
xprobedummy rprobe 0 0 sky130_fd_pr__res_high_po_0p69 l=10

* loop probe across the resistor between amplifier output and mirror gates
iprobev xbias.ao xbias.g dc 0 ac 0
iprobei 0 xbias.ao dc 0 ac 0

.control
set num_threads=1
save vmeasdac#branch vreference#branch vprobedummy#branch rampvalue bgvalue xbias.ao xbias.g
op
let tramp = v(rampvalue)
let tstop = tramp+20u
let tmax = tstop/20000
let icentre = 1.5625*v(bgvalue)*(-vreference#branch)/0.7
let rprobe = -0.7/vprobedummy#branch
let iref_ua = vmeasdac#branch*1e6
print iref_ua
set tramp = $&tramp
set tstop = $&tstop
set tmax = $&tmax
set icentre = $&icentre
set rprobe = $&rprobe

* start-up from a ramped supply
tran $tmax $tstop 0 $tmax
let centre = $icentre
let rampend = $tramp
let runend = $tstop
let error = abs(vmeasdac#branch/centre-1)
let outside = error gt 0.01
let tout = time*outside
let last = length(outside)-1
let settle_us = 0
if outside[last] > 0
  let settle_us = (runend-rampend)*1e6
else
  if vecmax(tout) > rampend
    let settle_us = (vecmax(tout)-rampend)*1e6
  end
end
let final_ua = vmeasdac#branch[last]*1e6
print final_ua settle_us

* loop gain, voltage then current injection
op
alter @iprobev[acmag]=1
ac dec 40 10 1e10
let rg = $rprobe
let tv = -v(xbias.ao)/(v(xbias.ao)+rg)
set voltageplot = $curplot
alter @iprobev[acmag]=0
alter @iprobei[acmag]=1
ac dec 40 10 1e10
let rg = $rprobe
let il = (v(xbias.ao)-v(xbias.g))/rg
let ti = (1-il)/il
let tloop = ({$voltageplot}.tv*ti-1)/({$voltageplot}.tv+ti+2)
let loopdb = db(tloop)
let loopph = 180*cph(tloop)/pi
meas ac fc_bias_hz when loopdb=0 fall=1
meas ac phase_bias find loopph at=fc_bias_hz
let pm_deg = 180+phase_bias
print pm_deg
.endc
.end
