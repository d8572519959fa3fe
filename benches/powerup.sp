Residue path power-up with the input driver still at 0 V

.include spice/cestra.spice

vdd vdd 0 pwl(0 0 1u {vdd})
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

* driver held at 0 V until the supply is up
vdrivep drivep 0 pwl(0 0 4u 0 5u 0.9)
vdriven driven 0 pwl(0 0 4u 0 5u 0.9)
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
