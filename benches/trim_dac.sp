* trim_dac -- trim DAC steps and constant sum

* ---------------------------------------------------------- supply
vdd_s   vdd_s   0       {vdd}
rvdd    vdd_s   vdd     1

* ---------------------------------------------------------- references and bias current
vrefp   refp_s  0       1.4
rrefp   refp_s  refp    50
vrefn   refn_s  0       0.4
rrefn   refn_s  refn    50
iib     0       ibias   10u
rib     ibias   0       10meg

* ---------------------------------------------------------- trim code
.param b0=0 b1=0 b2=0 b3=0 b4=0
vtr0    trim0_s 0       {b0*vdd}
rtr0    trim0_s trim0   50
vtr1    trim1_s 0       {b1*vdd}
rtr1    trim1_s trim1   50
vtr2    trim2_s 0       {b2*vdd}
rtr2    trim2_s trim2   50
vtr3    trim3_s 0       {b3*vdd}
rtr3    trim3_s trim3   50
vtr4    trim4_s 0       {b4*vdd}
rtr4    trim4_s trim4   50

* ---------------------------------------------------------- devices under test
xbias   ibias refp refn nb pb ntrim vcm v1cm vdd 0            dsm_bias
xdut    trim0 trim1 trim2 trim3 trim4 ntrim trimp trimn vdd 0 dsm_trim

* ---------------------------------------------------------- first-stage nodes of ota1
vtrp    trimp   0       0.55
vtrn    trimn   0       0.55

* ---------------------------------------------------------- code sweep
.control
let codes = vector(6)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 15
let codes[3] = 16
let codes[4] = 30
let codes[5] = 31
let ip = vector(6)
let in = vector(6)
let k = 0
while k < 6
  let code = codes[k]
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  op
  let ip[k] = -i(vtrp)
  let in[k] = -i(vtrn)
  destroy
  let k = k + 1
end

* steps between the neighbouring codes 0-1, 15-16 and 30-31
let steps = vector(3)
let steps[0] = ip[1] - ip[0]
let steps[1] = ip[3] - ip[2]
let steps[2] = ip[5] - ip[4]
let totals = ip + in
let trim_lsb_na = (ip[5] - ip[0]) / 31 * 1e9
let trim_step_min_na = vecmin(steps) * 1e9
let trim_step_max_na = vecmax(steps) * 1e9
let trim_total_na = mean(totals) * 1e9
let trim_diff16_na = (ip[3] - in[3]) * 1e9
echo "trim_lsb_na = $&trim_lsb_na"
echo "trim_step_min_na = $&trim_step_min_na"
echo "trim_step_max_na = $&trim_step_max_na"
echo "trim_total_na = $&trim_total_na"
echo "trim_diff16_na = $&trim_diff16_na"
.endc

.end
