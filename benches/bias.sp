* bias -- bias tree levels and current

* ---------------------------------------------------------- supply
vdd_s   vdd_s   0       {vdd}
rvdd    vdd_s   vdd     1

* ---------------------------------------------------------- references
vrefp   refp_s  0       1.4
rrefp   refp_s  refp    50
crefp   refp    0       10p
vrefn   refn_s  0       0.4
rrefn   refn_s  refn    50
crefn   refn    0       10p

* ---------------------------------------------------------- bias current
iib     0       ibias   10u
rib     ibias   0       10meg

* ---------------------------------------------------------- trim pins at code 16
vtrl    trim_l  0       0
vtrh    trim_h  0       {vdd}
rtr0    trim_l  trim0   50
rtr1    trim_l  trim1   50
rtr2    trim_l  trim2   50
rtr3    trim_l  trim3   50
rtr4    trim_h  trim4   50

* ---------------------------------------------------------- device under test
xdut    ibias refp refn nb pb ntrim vcm v1cm vdd 0            dsm_bias
xtrim   trim0 trim1 trim2 trim3 trim4 ntrim trimp trimn vdd 0 dsm_trim

* ---------------------------------------------------------- loads
* one mirror finger on each of nb and pb, first-stage nodes of ota1 at 0.55 V
vnld    nld     0       0.9
xnld    nld nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpld    pld     0       0.9
xpld    pld pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtrp    trimp   0       0.55
vtrn    trimn   0       0.55

* ---------------------------------------------------------- measures
* The draw counts the supply less the pb load finger, the 10 uA input, the
* divider current from refp and the trim DAC's 31 units.
.control
op
let ibias_in = 10u - v(ibias) / 10meg
let itotal = -i(vdd_s) - i(vpld) + ibias_in - i(vrefp) - i(vtrp) - i(vtrn)
echo "vcm_v = $&v(vcm)"
echo "v1cm_v = $&v(v1cm)"
echo "nb_v = $&v(nb)"
echo "pb_v = $&v(pb)"
let bias_current_ua = itotal * 1e6
echo "bias_current_ua = $&bias_current_ua"
.endc

.end
