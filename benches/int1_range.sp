* int1_range -- first op-amp gain against its differential output

* ---------------------------------------------------------- supply
vdd_s    vdd_s   0        {vdd}
rvdd     vdd_s   vdd      1

* ---------------------------------------------------------- bias stand-ins
* Kit diodes of the dsm_bias sizes make pb and v1cm from 10 uA and 5 uA.
ipb      pb      0        10u
rpb      pb      0        10meg
xdpb     pb      pb       vdd      vdd   sky130_fd_pr__pfet_01v8      W=8 L=1 nf=2
iv1      vdd     v1cm     5u
rv1      vdd     v1cm     10meg
xdv1     v1cm    v1cm     0        0     sky130_fd_pr__nfet_01v8_lvt  W=5 L=0.5 nf=1
vvcm     vcm_s   0        0.9
rvcm     vcm_s   vcm      1k

* ---------------------------------------------------------- references
.param vrefn=0.4
vrefp    refp_s  0        1.4      ac 0
rrefp    refp_s  refp     50
xcrefp   refp    0        sky130_fd_pr__cap_mim_m3_1  W=70.7 L=70.7
vrefn    refn_s  0        {vrefn}  ac 0
rrefn    refn_s  refn     50
xcrefn   refn    0        sky130_fd_pr__cap_mim_m3_1  W=70.7 L=70.7

* ---------------------------------------------------------- inputs
vinp     inp_s   0        {vdd/2}
rinp     inp_s   inp      100
vinn     inn_s   0        {vdd/2}
rinn     inn_s   inn      100

* ---------------------------------------------------------- phases held in p2
vp1      p1_s    0        0
rp1      p1_s    p1       50
vp1b     p1b_s   0        {vdd}
rp1b     p1b_s   p1b      50
vp1d     p1d_s   0        0
rp1d     p1d_s   p1d      50
vp1db    p1db_s  0        {vdd}
rp1db    p1db_s  p1db     50
vp2      p2_s    0        {vdd}
rp2      p2_s    p2       50
vp2b     p2b_s   0        0
rp2b     p2b_s   p2b      50
vp2d     p2d_s   0        {vdd}
rp2d     p2d_s   p2d      50
vp2db    p2db_s  0        0
rp2db    p2db_s  p2db     50

* ---------------------------------------------------------- bit high, reset low
vbit     bit_s   0        {vdd}
rbit     bit_s   bit      50
vbitb    bitb_s  0        0
rbitb    bitb_s  bitb     50
vrst     rst_s   0        0
rrst     rst_s   rst      50

* ---------------------------------------------------------- trim code 16
* Bench stand-in for dsm_trim: 16 and 15 units of 146 nA (gm1 x 0.5 mV at tt).
itrimp   trimp   0        2.34u
itrimn   trimn   0        2.19u

* ---------------------------------------------------------- integrator
xdut     inp inn refp refn vcm v1cm x1p x1n bit bitb rst
+        p1 p1b p1d p1db p2 p2b p2d p2db trimp trimn pb vdd 0  dsm_int1

* ---------------------------------------------------------- next-stage load
xcldp    x1p     0        sky130_fd_pr__cap_mim_m3_1  W=15 L=15
xcldn    x1n     0        sky130_fd_pr__cap_mim_m3_1  W=15 L=15

* ---------------------------------------------------------- DC paths
* Each output reaches its own virtual ground through 1 GH and a source of
* vdd/2 - refn, which sets the virtual grounds at refn + 0.9 V - vdd/2 as charge
* balance with the top plates reset to refn does. The sources vdfp and vdfn add
* the swept differential output, and carry the test signal, which sees the
* op-amp's own gain at its pins.
lfbp     x1p     fbp      1G
vfbp     fbp     dfp      {vdd/2 - vrefn}
vdfp     dfp     xdut.vgp dc {half} ac 0.5
lfbn     x1n     fbn      1G
vfbn     fbn     dfn      {vdd/2 - vrefn}
vdfn     dfn     xdut.vgn dc {-half} ac -0.5
.param half=0

* The CMFB control node is servoed to put the output common mode at vcm. Its sense
* path is filtered to 1e9 s, so the servo is open at 10 Hz and above. The servo stays
* within 0.3 V of pb because an unbounded one lets the solver turn on the CMFB
* switches and settle at a false operating point.
bsense   cms     0        v = (v(x1p) + v(x1n)) / 2 - v(vcm)
rflt     cms     cmf      1G
cflt     cmf     0        1
bservo   srv     0        v = v(pb) + 0.3 * tanh(3e4 * v(cmf))
lservo   srv     xdut.xota.cmc  1G

* The bench loop also holds a state with the outputs at vdd and the input pair off,
* so the solver starts from the working point, with the outputs at the swept level.
.nodeset v(x1p)={0.9 + half} v(x1n)={0.9 - half} v(xdut.xota.d2p)={0.9 + half} v(xdut.xota.d2n)={0.9 - half}
.nodeset v(trimp)=0.55 v(trimn)=0.55 v(xdut.xota.ng)=0.85 v(xdut.xota.cmd)=0.85
.nodeset v(xdut.xota.tail)={vrefn + 1.67 - vdd/2} v(xdut.xota.cmc)={vdd-1.2} v(pb)={vdd-1.2}

* ---------------------------------------------------------- output sweep
* The differential output steps out from zero in each direction. The op-amp's
* own gain is the ratio of its output to its input at 1 mHz, whatever the bench
* loop around it does. Each step is a parameter and a reset, so that the nodesets
* follow it. From zero-output nodesets the solver found no operating point at some
* steps, and its transient start stopped short of DC with the output near -0.3 V.
.control
set wr_singlescale
set wr_vecnames
setplot new
set sweep = $curplot

* The CMFB servo must hold the outputs at vcm, or the sweep reads another circuit.
op
let vo_cm = (v(x1p) + v(x1n)) / 2 - v(vcm)
if abs(vo_cm) > 0.05
  echo "Error: output common mode $&vo_cm V off vcm at zero output"
  quit 1
end
setplot $sweep
let vout = vector(66)
let gain = vector(66)
let points = 33
let row  = 0
foreach direction 1 -1
  let k = 0
  while k < points
    let half = $direction * k * 0.025
    alterparam half = $&half
    reset
    op
    let value = v(x1p) - v(x1n)
    set vout_text = "$&value"
    ac lin 1 1m 1m
    let value = mag((v(x1p) - v(x1n)) / (v(xdut.vgp) - v(xdut.vgn)))
    set gain_text = "$&value"
    setplot $sweep
    let vout[row] = $vout_text
    let gain[row] = $gain_text
    let row = row + 1
    let k = k + 1
  end
end
wrdata int1_range.txt vout gain
.endc

.end
