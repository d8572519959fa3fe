Residue output offset and common mode, one mismatch sample, DAC held two cells each way

.include spice/cestra_lattice.spice
.include spice/cestra_dac.spice
.include spice/cestra_ota.spice
.include spice/cestra_bias.spice
.include spice/cestra.spice

vdd vdd 0 {vdd}
vss vss 0 0

* mode, typical trim code and DAC levels through kit buffers
vfastraw fastraw 0 {fast*vdd}
vhighraw highraw 0 {vdd}
vlowraw lowraw 0 0
xbuffast fastraw vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xbufhigh highraw vss vss vdd vdd high sky130_fd_sc_hd__buf_2
xbuflow lowraw vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* driver
vdrivep drivep 0 0.9
vdriven driven 0 0.9
rsourcep drivep pinp 50
rsourcen driven pinn 50

xresidue pinp pinn sp sn voutp voutn voutp voutn cm cm high high low low low low high high
+ low low fast high high low vcm ibota ibdac vdd vss cestra_residue
xbias vcm ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
option klu
save voutp voutn vcm
op
let residue_offset_mv = 1000*(v(voutp)-v(voutn))
let cm_error_mv = 1000*((v(voutp)+v(voutn))/2-v(vcm))
print residue_offset_mv cm_error_mv
.endc
.end
