Residue path power-up with the input driver still at 0 V

.include spice/cestra_lattice.spice
.include spice/cestra_dac.spice
.include spice/cestra_ota.spice
.include spice/cestra_bias.spice
.include spice/cestra.spice

.param trim=3

vdd vdd 0 pwl(0 0 1u {vdd})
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

* driver held at 0 V until the supply is up
vdrivep drivep 0 pwl(0 0 4u 0 5u 0.9)
vdriven driven 0 pwl(0 0 4u 0 5u 0.9)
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
save voutp voutn sp sn vcm
tran 5n 12u 0 5n
let last = length(time)-1
let outp = voutp[last]
let outn = voutn[last]
let reference = vcm[last]
let powerup_cm_v = (outp+outn)/2
let powerup_ok = 0
if abs(outp-reference) < 0.05
  if abs(outn-reference) < 0.05
    if sp[last] > 0.85
      if sp[last] < 0.95
        if sn[last] > 0.85
          if sn[last] < 0.95
            let powerup_ok = 1
          end
        end
      end
    end
  end
end
print powerup_cm_v powerup_ok
.endc
.end
