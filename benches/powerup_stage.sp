Whole stage power-up with the input driver still at 0 V

.include spice/cestra_flash.spice
.include spice/cestra.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vdriver vdrv 0 {vdd}

* clock and pins through kit buffers
vclock clksrc 0 pulse(0 {vdd} 0 100p 100p {5n*(2-fast)-100p} {10n*(2-fast)})
xclockdrv clksrc 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
vfastsrc fastsrc 0 {fast*vdd}
xfastdrv fastsrc 0 0 vdrv vdrv fast sky130_fd_sc_hd__buf_2
vtrimsrc trimsrc 0 0
vtrim2src trim2src 0 {vdd}
xtrim0drv trimsrc 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2
xtrim1drv trimsrc 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xtrim2drv trim2src 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_2

* dither register reset, released in the first clock period after the supply ramp, because an
* xnor register left unreset while the supply rises can wake in its all-one state and stay there
vrstbsrc rstbsrc 0 pwl(0 0 {1u+2.5n*(2-fast)} 0 {1u+2.5n*(2-fast)+100p} {vdd})
xrstbdrv rstbsrc 0 0 vdrv vdrv rstb sky130_fd_sc_hd__buf_2

* driver held at 0 V until the supply is up
vdrivep drivep 0 pwl(0 0 1.5u 0 1.7u 0.9)
vdriven driven 0 pwl(0 0 1.5u 0 1.7u 0.9)
rsourcep drivep vinp 50
rsourcen driven vinn 50

xstage vinp vinn voutp voutn clk rstb fast trim0 trim1 trim2 d0 d1 d2 d3 dither vdd 0 cestra
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
option klu
save voutp voutn xstage.sp xstage.sn xstage.vcm
tran 1n 2.5u 0 1n
meas tran outp avg voutp from=2.2u to=2.5u
meas tran outn avg voutn from=2.2u to=2.5u
meas tran reference avg xstage.vcm from=2.2u to=2.5u
meas tran summingp avg xstage.sp from=2.2u to=2.5u
meas tran summingn avg xstage.sn from=2.2u to=2.5u
let powerup_cm_v = (outp+outn)/2
let powerup_ok = 0
if abs(powerup_cm_v-reference) < 0.05
  if summingp > 0.85
    if summingp < 0.95
      if summingn > 0.85
        if summingn < 0.95
          let powerup_ok = 1
        end
      end
    end
  end
end
print powerup_cm_v powerup_ok
.endc
.end
