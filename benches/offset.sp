cestra comparator offset, one mismatch sample, trip point by bisection

.param period={10n*(2-fast)}

vdd vdd 0 {vdd}

* carries the clock period into the control block
vperiod periodnode 0 {period}

* inputs at the string's impedance
vinp sourcep 0 dc 0.9
vinn sourcen 0 dc 0.9
rsourcep sourcep inp 3k
rsourcen sourcen inn 3k

* clock through a kit buffer
vclock clockraw 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
xclockbuffer clockraw 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xdut inp inn clk outp outn vdd 0 cestra_comparator

.control
set num_threads=1
save v(outp) v(outn) v(periodnode)

* the first edge comes at 1 ns, and each step stops 0.4 periods after the second
op
let stopvalue = 1.4*v(periodnode) + 1e-9
set stop = $&stopvalue

* bisection from +-50 mV to 49 uV
* loop state lives in the constant plot, since each analysis opens a plot of its own
setplot const
let low = -0.05
let high = 0.05
let middle = 0
let step = 0
while const.step < 11
  let const.middle = (const.low + const.high)/2
  let positive = 0.9 + const.middle/2
  let negative = 0.9 - const.middle/2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  tran 50p $stop
  let last = length(v(outp)) - 1
  let difference = v(outp)[last] - v(outn)[last]
  if difference > 0
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  let const.step = const.step + 1
end
let offset_mv = 1000*(const.low + const.high)/2
echo "offset_mv = $&offset_mv"
.endc

.end
