* summer_tran -- summer output at the quantizer decision, both signs

* ---------------------------------------------------------- supply
vdd      vdd_s   0        {vdd}
rvdd     vdd_s   vdd      1

* ---------------------------------------------------------- phases
* The quantizer decides as p1 falls at 240 ns, while p1d holds 2 ns longer.
.param tclk = 488.28n
vp1d     p1d_s   0        pulse(0 {vdd} 5n 1n 1n 236n {tclk})
vp1db    p1db_s  0        pulse({vdd} 0 5n 1n 1n 236n {tclk})
vp2      p2_s    0        pulse(0 {vdd} 249n 1n 1n 233n {tclk})
vp2b     p2b_s   0        pulse({vdd} 0 249n 1n 1n 233n {tclk})
vp2d     p2d_s   0        pulse(0 {vdd} 249n 1n 1n 235n {tclk})
vp2db    p2db_s  0        pulse({vdd} 0 249n 1n 1n 235n {tclk})
rp1d     p1d_s   p1d      50
rp1db    p1db_s  p1db     50
rp2      p2_s    p2       50
rp2b     p2b_s   p2b      50
rp2d     p2d_s   p2d      50
rp2db    p2db_s  p2db     50

* ---------------------------------------------------------- reference
* 10 pF stands in for the decoupling in dsm_top.
vrefn    refn_s  0        0.4
rrefn    refn_s  refn     50
crefn    refn    0        10p

* ---------------------------------------------------------- input and states
.param u  = 0.2
.param x1 = 0.1
.param x2 = -0.1
vinp     inp_s   0        {vdd/2 + u/2}
vinn     inn_s   0        {vdd/2 - u/2}
vx1p     x1p_s   0        {0.9 + x1/2}
vx1n     x1n_s   0        {0.9 - x1/2}
vx2p     x2p_s   0        {0.9 + x2/2}
vx2n     x2n_s   0        {0.9 - x2/2}
rinp     inp_s   inp      100
rinn     inn_s   inn      100
rx1p     x1p_s   x1p      100
rx1n     x1n_s   x1n      100
rx2p     x2p_s   x2p      100
rx2n     x2n_s   x2n      100

* the same levels with every sign swapped
vinps    inps_s  0        {vdd/2 - u/2}
vinns    inns_s  0        {vdd/2 + u/2}
vx1ps    x1ps_s  0        {0.9 - x1/2}
vx1ns    x1ns_s  0        {0.9 + x1/2}
vx2ps    x2ps_s  0        {0.9 - x2/2}
vx2ns    x2ns_s  0        {0.9 + x2/2}
rinps    inps_s  inps     100
rinns    inns_s  inns     100
rx1ps    x1ps_s  x1ps     100
rx1ns    x1ns_s  x1ns     100
rx2ps    x2ps_s  x2ps     100
rx2ns    x2ns_s  x2ns     100

* ---------------------------------------------------------- devices under test
xdut     inp  inn  x1p  x1n  x2p  x2n  refn sump  sumn  p1d p1db p2 p2b p2d p2db vdd 0  dsm_summer
xduts    inps inns x1ps x1ns x2ps x2ns refn sumps sumns p1d p1db p2 p2b p2d p2db vdd 0  dsm_summer

* StrongARM input gates, about 10 fF a side
xqp      sump    0        sky130_fd_pr__cap_mim_m3_1  W=2.1 L=2.1 MF=1
xqn      sumn    0        sky130_fd_pr__cap_mim_m3_1  W=2.1 L=2.1 MF=1
xqps     sumps   0        sky130_fd_pr__cap_mim_m3_1  W=2.1 L=2.1 MF=1
xqns     sumns   0        sky130_fd_pr__cap_mim_m3_1  W=2.1 L=2.1 MF=1

.options klu
.control
tran 0.2n 1.8u

* decision at the fourth p1 fall
let tdec  = 240n + 3*488.28n
let sdiff = v(sump) - v(sumn)
let scm   = (v(sump) + v(sumn))/2
let sdifs = v(sumps) - v(sumns)
let scms  = (v(sumps) + v(sumns))/2
meas tran sum_diff_v      find sdiff at=$&tdec
meas tran sum_cm_v        find scm   at=$&tdec
meas tran sum_diff_swap_v find sdifs at=$&tdec
meas tran sum_cm_swap_v   find scms  at=$&tdec
let ideal = ((v(inp_s) - v(inn_s)) + 2*(v(x1p_s) - v(x1n_s)) + (v(x2p_s) - v(x2n_s)))/4
let idels = ((v(inps_s) - v(inns_s)) + 2*(v(x1ps_s) - v(x1ns_s)) + (v(x2ps_s) - v(x2ns_s)))/4
let gain  = sum_diff_v/ideal[0]
let gains = sum_diff_swap_v/idels[0]
echo "summer_gain = $&gain"
echo "summer_gain_swap = $&gains"
.endc
.end
