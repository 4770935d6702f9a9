* quant -- quantizer offset and decision time

* ---------------------------------------------------------- accuracy
* The default reltol leaves about 1 mV of numerical error on the summer nodes,
* as much as the input under test, so decisions near the threshold need 1e-5.
.options reltol=1e-5 vntol=1e-8 klu

* ---------------------------------------------------------- timing
.param tclk=488.28125n tedge=1n tstart=10n
.param twidth={tclk/2 - 12n}
.param tdecide={tstart + tedge + twidth + tedge/2}
.param tswitch={tdecide + tclk/4}
.csparam tclk={tclk}
.csparam tdecide={tdecide}
.csparam half={vdd/2}

* ---------------------------------------------------------- input modes
* ramp=1 sweeps the difference over span in ncycle decisions, up or down.
* ramp=0 alternates offset +-step/2 from one decision to the next.
.param ramp=1 direction=1 span=80m ncycle=80 offset=0 step=2m
.param tramp={ncycle*tclk}
.param vlow={offset - ramp*direction*span/2} vhigh={offset + ramp*direction*span/2}
.param alt={(1 - ramp)*step}
.csparam span={span}
.csparam ncycle={ncycle}
.csparam tramp={tramp}

* ---------------------------------------------------------- supply
vdd_s   vdd_s   0       {vdd}
rvdd    vdd_s   vdd     1

* ---------------------------------------------------------- clock
vqclk   qclk_s  0       pulse({vdd} 0 {tstart} {tedge} {tedge} {twidth} {tclk})
rqclk   qclk_s  qclk    50

* ---------------------------------------------------------- summer outputs
vcmi    cmi     0       0.83
vrp     rp      cmi     pwl(0 {vlow/2} {tramp} {vhigh/2})
vap     sp_s    rp      pulse({-alt/4} {alt/4} {tswitch} {tedge} {tedge} {tclk - tedge} {2*tclk})
rsp     sp_s    sump    100
vrn     rn      cmi     pwl(0 {-vlow/2} {tramp} {-vhigh/2})
van     sn_s    rn      pulse({alt/4} {-alt/4} {tswitch} {tedge} {tedge} {tclk - tedge} {2*tclk})
rsn     sn_s    sumn    100

* ---------------------------------------------------------- device under test
xdut    sump sumn qclk bit bitb vdd 0   dsm_quant
cbit    bit     0       25f
cbitb   bitb    0       25f

.save v(qclk) v(bit) v(bitb) v(sump) v(sumn)

* ---------------------------------------------------------- measures
.control
* offset, ramps up and down
* The mean of the two flip points cancels any memory of earlier decisions.
tran 1n $&tramp
meas tran tflip when v(bit)=half rise=1 td=$&tdecide > /dev/null
let index = floor((tflip - tdecide) / tclk)
let vup = -span/2 + span * (tdecide + index * tclk) / tramp - span / ncycle / 2
set vup_text = "$&vup"
alterparam direction = -1
reset
tran 1n $&tramp
meas tran tflip when v(bit)=half fall=1 td=$&tdecide > /dev/null
let index = floor((tflip - tdecide) / tclk)
let vdown = span/2 - span * (tdecide + index * tclk) / tramp + span / ncycle / 2
let quant_offset_mv = floor(($vup_text + vdown) / 2 * 1e6 + 0.5) / 1000
echo "quant_offset_mv = $&quant_offset_mv"

* decision time at the offset +-1 mV
let offset_v = quant_offset_mv / 1000
alterparam ramp = 0
alterparam direction = 1
alterparam offset = $&offset_v
reset
tran 1n 7u
let delays = vector(8)
let missed = 0
let k = 0
while k < 8
  let tbefore = tdecide + (k + 4) * tclk - 5n
  meas tran tclock when v(qclk)=half rise=1 td=$&tbefore > /dev/null
  meas tran tbit when v(bit)=half cross=1 td=$&tbefore > /dev/null
  let delays[k] = tbit - tclock
  let tafter = tclock + tclk / 4
  meas tran vbefore find v(bit) at=$&tbefore > /dev/null
  meas tran vafter find v(bit) at=$&tafter > /dev/null
  if (vbefore > half) = (vafter > half)
    let missed = missed + 1
  end
  let k = k + 1
end
let quant_tdec_ns = vecmax(delays) * 1e9
echo "quant_tdec_ns = $&quant_tdec_ns"

* Each decision reverses the last, so bit must still differ from its old
* value a quarter period later; a latch that falls back counts here.
echo "quant_held_errors = $&missed"
.endc

.end
