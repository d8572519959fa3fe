Residue path output common mode through overload, input common-mode steps, a supply step and a mode change

.include spice/cestra_lattice.spice
.include spice/cestra_dac.spice
.include spice/cestra_ota.spice
.include spice/cestra_bias.spice
.include spice/cestra.spice

.param trim=3
.param stepped={vdd<1.8 ? 1.89 : 1.71}

* supply steps to the other end of its range and back
vdd vdd 0 pwl(0 {vdd} 8.5u {vdd} 8.51u {stepped} 10u {stepped} 10.01u {vdd})
vss vss 0 0

* mode, trim and DAC levels through kit buffers; the mode flips at 11.5 us and returns at 13 us
vfastraw fastraw 0 pwl(0 {fast*vdd} 11.5u {fast*vdd} 11.5001u {(1-fast)*vdd} 13u {(1-fast)*vdd}
+ 13.0001u {fast*vdd})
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

* driver: rail-to-rail overload from 2 to 2.5 us, then the common mode at 0.6 V from 4 to 4.5 us
* and at 1.2 V from 6 to 6.5 us, with 1 ns edges
vdrivep drivep 0 pwl(0 0.9 2u 0.9 2.001u {vdd} 2.5u {vdd} 2.501u 0.9 4u 0.9 4.001u 0.6 4.5u 0.6
+ 4.501u 0.9 6u 0.9 6.001u 1.2 6.5u 1.2 6.501u 0.9)
vdriven driven 0 pwl(0 0.9 2u 0.9 2.001u 0 2.5u 0 2.501u 0.9 4u 0.9 4.001u 0.6 4.5u 0.6
+ 4.501u 0.9 6u 0.9 6.001u 1.2 6.5u 1.2 6.501u 0.9)
rsourcep drivep pinp 50
rsourcen driven pinn 50

* the top cell's wiring: outputs joined to the feedback side, sense node to the error gate
xresidue pinp pinn sp sn voutp voutn voutp voutn cm cm high high low low low low high high
+ low low fast trim0 trim1 trim2 vcm ibota ibdac vdd vss cestra_residue
xbias vcm ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
option klu
save voutp voutn vcm
tran 1n 14.5u 0 2n

* Each event's settling time runs from its last edge to the last exit of the output common mode
* from a 10 mV band around its value at the end of the window, which ends at the next event. An
* event recovers when it settles within 500 ns and that value is within 15 mV of vcm.
let signed = (voutp+voutn)/2-vcm
let band = 0.01
let edges = vector(7)
let ends = vector(7)
let edges[0] = 2.501u
let ends[0] = 4u
let edges[1] = 4.501u
let ends[1] = 6u
let edges[2] = 6.501u
let ends[2] = 8.5u
let edges[3] = 8.51u
let ends[3] = 10u
let edges[4] = 10.01u
let ends[4] = 11.5u
let edges[5] = 11.5001u
let ends[5] = 13u
let edges[6] = 13.0001u
let ends[6] = 14.5u
let settle = vector(7)
let finals = vector(7)
let recovered = vector(7)
let index = 0
while index < 7
  let start = edges[index]
  let stop = ends[index]
  let quiet = stop-100n
  meas tran final avg signed from=$&quiet to=$&stop
  let deviation = abs(signed-final)
  meas tran peak max deviation from=$&start to=$&stop
  let elapsed = 0
  if peak ge band
    meas tran lastexit when deviation=$&band cross=last from=$&start to=$&stop
    let elapsed = 1e9*(lastexit-start)
  end
  let ok = (elapsed le 500)*(abs(final) lt 0.015)
  let settle[index] = elapsed
  let finals[index] = 1000*final
  let recovered[index] = ok
  let index = index + 1
end
print settle finals recovered
let cm_recovered = vecmin(recovered)
let cm_settle_ns = vecmax(settle)
let overload_settle_ns = settle[0]
let cm_step_settle_ns = vecmax(settle[1,2])
let supply_settle_ns = vecmax(settle[3,4])
let mode_settle_ns = vecmax(settle[5,6])
echo "cm_recovered = $&cm_recovered"
echo "cm_settle_ns = $&cm_settle_ns"
echo "overload_settle_ns = $&overload_settle_ns"
echo "cm_step_settle_ns = $&cm_step_settle_ns"
echo "supply_settle_ns = $&supply_settle_ns"
echo "mode_settle_ns = $&mode_settle_ns"
.endc
.end
