Residue path output noise at the DAC's end codes and middle code, DAC held by levels

.include spice/cestra_lattice.spice
.include spice/cestra_dac.spice
.include spice/cestra_ota.spice
.include spice/cestra_bias.spice
.include spice/cestra.spice

.param cm=0.9
.param band={10e6*(1+fast)}

vdd vdd 0 {vdd}
vss vss 0 0
vband bandnode 0 {band}

* mode and trim code 3, the search's pick at typical
vfast fast 0 {fast*vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0

* switch gates held by levels as in the leakage bench's residue path, code 2 at first
vdp0 dp0 0 {vdd}
vdp1 dp1 0 {vdd}
vdp2 dp2 0 0
vdp3 dp3 0 0
vdn0 dn0 0 0
vdn1 dn1 0 0
vdn2 dn2 0 {vdd}
vdn3 dn3 0 {vdd}
vddp ddp 0 0
vddn ddn 0 0

vdrivep drivep 0 dc {cm} ac 0.5
vdriven driven 0 dc {cm} ac -0.5
rsourcep drivep pinp 50
rsourcen driven pinn 50

xresidue pinp pinn sp sn voutp voutn voutp voutn cm cm dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3
+ ddp ddn fast trim0 trim1 trim2 vcm ibota ibdac vdd vss cestra_residue
xbias vcm ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
op
let bandedge = v(bandnode)
let high = v(vdd)
set bandedge = $&bandedge
set high = $&high
setplot const
let runs = 0

* the sweep holds 1 MHz as its 41st point at 20 points a decade from 10 kHz
foreach code 0 2 4
  setplot const
  let index = 0
  while const.index < 4
    if const.index < 4 - $code
      alter vdp{$&const.index} dc = $high
      alter vdn{$&const.index} dc = 0
    else
      alter vdp{$&const.index} dc = 0
      alter vdn{$&const.index} dc = $high
    end
    let const.index = const.index + 1
  end
  noise v(voutp,voutn) vdrivep dec 20 1e4 $bandedge

  * each noise run opens a spectrum plot and a total plot, numbered in pairs
  setplot const
  let spectrum = 2*const.runs + 1
  let total = 2*const.runs + 2
  let const.runs = const.runs + 1
  setplot noise{$&spectrum}
  let density = 1e9*onoise_spectrum[40]
  let hz = real(frequency[40])
  set density = $&density
  set hz = $&hz
  setplot noise{$&const.total}
  let integrated = 1e6*onoise_total
  echo "noise_1mhz_code{$code}_nv = $density at $hz Hz"
  echo "noise_band_code{$code}_uv = $&integrated"
end
.endc

.end
