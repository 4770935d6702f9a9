* int2_range -- second op-amp gain against its differential output

* ---------------------------------------------------------- supply
vdd      vdd_s   0        {vdd}
rvdd     vdd_s   vdd      1

* ---------------------------------------------------------- phases held in p2
vp1      p1_s    0        0
vp1b     p1b_s   0        {vdd}
vp1d     p1d_s   0        0
vp1db    p1db_s  0        {vdd}
vp2      p2_s    0        {vdd}
vp2b     p2b_s   0        0
vp2d     p2d_s   0        {vdd}
vp2db    p2db_s  0        0
vrst     rst_s   0        0
rp1      p1_s    p1       50
rp1b     p1b_s   p1b      50
rp1d     p1d_s   p1d      50
rp1db    p1db_s  p1db     50
rp2      p2_s    p2       50
rp2b     p2b_s   p2b      50
rp2d     p2d_s   p2d      50
rp2db    p2db_s  p2db     50
rrst     rst_s   rst      50

* ---------------------------------------------------------- bias stand-ins
ipb      pb      0        10u
rpb      pb      0        10meg
xdpb     pb      pb       vdd  vdd  sky130_fd_pr__pfet_01v8     W=8 L=1   nf=2
iv1cm    vdd     v1cm     5u
rv1cm    vdd     v1cm     10meg
xdv1     v1cm    v1cm     0    0    sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1
vvcm     vcm_s   0        0.9
rvcm     vcm_s   vcm      1k

* ---------------------------------------------------------- first integrator stand-in
vx1p     x1p_s   0        0.9
vx1n     x1n_s   0        0.9
rx1p     x1p_s   x1p      100
rx1n     x1n_s   x1n      100

* ---------------------------------------------------------- device under test
xdut     x1p x1n vcm v1cm x2p x2n rst p1 p1b p1d p1db p2 p2b p2d p2db pb vdd 0  dsm_int2

* summer x2 units and wiring
xclp     x2p     0        sky130_fd_pr__cap_mim_m3_1  W=4.9 L=4.9 MF=1
xcln     x2n     0        sky130_fd_pr__cap_mim_m3_1  W=4.9 L=4.9 MF=1
cwlp     x2p     0        10f
cwln     x2n     0        10f

* ---------------------------------------------------------- DC paths
* Each output reaches its own virtual ground 0.9 V below it, so the input
* pair sits at its operating common mode near vss. The sources vdfp and vdfn
* add the swept differential output, and carry the test signal, which sees the
* op-amp's own gain at its pins.
lfbp     x2p     fbp      1g
vfbp     fbp     dfp      0.9
vdfp     dfp     xdut.vgp dc 0 ac 0.5
lfbn     x2n     fbn      1g
vfbn     fbn     dfn      0.9
vdfn     dfn     xdut.vgn dc 0 ac -0.5

* The CMFB servo is filtered below a microhertz so that it closes at DC only.
bsrv     srv     0        v = v(pb) + 10*((v(x2p) + v(x2n))/2 - 0.9)
rsrv     srv     srvf     1meg
csrv     srvf    0        1
lsrv     srvf    xdut.xota.cmc  1g

* ---------------------------------------------------------- output sweep
* The differential output steps out from zero in each direction. The op-amp's
* own gain is the ratio of its output to its input at 1 mHz, whatever the bench
* loop around it does.
.control
set wr_singlescale
set wr_vecnames
setplot new
set sweep = $curplot

* The CMFB servo must hold the outputs at vcm, or the sweep reads another circuit.
op
let vo_cm = (v(x2p) + v(x2n)) / 2 - v(vcm)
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
    alter vdfp dc = $&half
    alter vdfn dc = -$&half
    op
    let value = v(x2p) - v(x2n)
    set vout_text = "$&value"
    ac lin 1 1m 1m
    let value = mag((v(x2p) - v(x2n)) / (v(xdut.vgp) - v(xdut.vgn)))
    set gain_text = "$&value"
    setplot $sweep
    let vout[row] = $vout_text
    let gain[row] = $gain_text
    let row = row + 1
    let k = k + 1
  end
end
wrdata int2_range.txt vout gain
.endc

.end
