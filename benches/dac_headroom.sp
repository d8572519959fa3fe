cestra dac and bias amplifier drain-source margin with the summing nodes at their common mode

.param cm=0.9

vdd vdd 0 {vdd}
vcommon commonnode 0 {cm}

xbias vcm ibota ibflash ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflashload ibflash ibflash 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* units split two and two between the sides through kit buffers, and the dither cell's two
* switches both on, so each summing node gets only the common-mode current
vhighraw highraw 0 {vdd}
vlowraw lowraw 0 0
xbufhigh highraw 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuflow lowraw 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xdac sp sn low low high high high high low low low low ibdac vdd 0 cestra_dac

* each pin reaches its summing node through 4 kohm of delay line and the output through 8 kohm
vsum summing 0 {(2*cm + vdd/2)/3}
vmeterp summing sp 0
vmetern summing sn 0

.control
set num_threads=1
op
let worst = 1
set worstname = none

* margin vds - vdsat of every device that must stay saturated, switches left out
foreach device xnrefc.msky130_fd_pr__nfet_01v8 xnref.msky130_fd_pr__nfet_01v8 xncopy1.msky130_fd_pr__nfet_01v8 xncopy2.msky130_fd_pr__nfet_01v8 xncasb.msky130_fd_pr__nfet_01v8 xnsp0.msky130_fd_pr__nfet_01v8 xnsp1.msky130_fd_pr__nfet_01v8 xnsp2.msky130_fd_pr__nfet_01v8 xnsp3.msky130_fd_pr__nfet_01v8 xnsn0.msky130_fd_pr__nfet_01v8 xnsn1.msky130_fd_pr__nfet_01v8 xnsn2.msky130_fd_pr__nfet_01v8 xnsn3.msky130_fd_pr__nfet_01v8 xnspd.msky130_fd_pr__nfet_01v8 xnsnd.msky130_fd_pr__nfet_01v8 xncp.msky130_fd_pr__nfet_01v8 xncn.msky130_fd_pr__nfet_01v8
  set path = "@m.xdac.$device"
  let margin = abs({$path}[vds]) - abs({$path}[vdsat])
  echo "margin of $device: $&margin"
  if margin < worst
    let worst = margin
    set worstname = "dac $device"
  end
end
foreach device xpref.msky130_fd_pr__pfet_01v8 xpcopy.msky130_fd_pr__pfet_01v8 xps0.msky130_fd_pr__pfet_01v8 xps1.msky130_fd_pr__pfet_01v8 xps2.msky130_fd_pr__pfet_01v8 xps3.msky130_fd_pr__pfet_01v8 xpsd.msky130_fd_pr__pfet_01v8
  set path = "@m.xdac.$device"
  let margin = abs({$path}[vds]) - abs({$path}[vdsat])
  echo "margin of $device: $&margin"
  if margin < worst
    let worst = margin
    set worstname = "dac $device"
  end
end
foreach device xprefc.msky130_fd_pr__pfet_01v8_lvt xpcasb.msky130_fd_pr__pfet_01v8_lvt xpc0.msky130_fd_pr__pfet_01v8_lvt xpc1.msky130_fd_pr__pfet_01v8_lvt xpc2.msky130_fd_pr__pfet_01v8_lvt xpc3.msky130_fd_pr__pfet_01v8_lvt xpcd.msky130_fd_pr__pfet_01v8_lvt
  set path = "@m.xdac.$device"
  let margin = abs({$path}[vds]) - abs({$path}[vdsat])
  echo "margin of $device: $&margin"
  if margin < worst
    let worst = margin
    set worstname = "dac $device"
  end
end
foreach device xia.msky130_fd_pr__nfet_01v8_lvt xib.msky130_fd_pr__nfet_01v8_lvt
  set path = "@m.xbias.$device"
  let margin = abs({$path}[vds]) - abs({$path}[vdsat])
  echo "margin of $device: $&margin"
  if margin < worst
    let worst = margin
    set worstname = "bias $device"
  end
end
foreach device xtl.msky130_fd_pr__nfet_01v8 xnt.msky130_fd_pr__nfet_01v8
  set path = "@m.xbias.$device"
  let margin = abs({$path}[vds]) - abs({$path}[vdsat])
  echo "margin of $device: $&margin"
  if margin < worst
    let worst = margin
    set worstname = "bias $device"
  end
end
foreach device xpd.msky130_fd_pr__pfet_01v8_lvt xpo.msky130_fd_pr__pfet_01v8_lvt xpt.msky130_fd_pr__pfet_01v8_lvt
  set path = "@m.xbias.$device"
  let margin = abs({$path}[vds]) - abs({$path}[vdsat])
  echo "margin of $device: $&margin"
  if margin < worst
    let worst = margin
    set worstname = "bias $device"
  end
end

let headroom_mv = 1000*worst
let common_sp_ua = -1e6*i(vmeterp)
let common_sn_ua = -1e6*i(vmetern)
echo "worst device: $worstname"
echo "headroom_mv = $&headroom_mv"
echo "common_sp_ua = $&common_sp_ua"
echo "common_sn_ua = $&common_sn_ua"
.endc

.end
