* int1_ac -- first integrator op-amp gain and loop margins, integrating phase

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
* balance with the top plates reset to refn does. Above 1.15 V on the output the
* source grows with it, so that no operating point has the outputs at vdd and the
* input pair off; at the working point it is vdd/2 - refn to 1e-7.
lfbp     x1p     fbp      1G
bfbp     fbp     xdut.vgp v = {vdd/2 - vrefn} + 0.01 * ln(1 + exp((v(x1p) - 1.15) / 0.01))
lfbn     x1n     fbn      1G
bfbn     fbn     xdut.vgn v = {vdd/2 - vrefn} + 0.01 * ln(1 + exp((v(x1n) - 1.15) / 0.01))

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
* so the solver starts from the working point.
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(xdut.xota.d2p)=0.9 v(xdut.xota.d2n)=0.9
.nodeset v(trimp)=0.55 v(trimn)=0.55 v(xdut.xota.ng)=0.85 v(xdut.xota.cmd)=0.85
.nodeset v(xdut.xota.tail)={vrefn + 1.67 - vdd/2} v(xdut.xota.cmc)={vdd-1.2} v(pb)={vdd-1.2}

* ---------------------------------------------------------- loop-break injection
* A current across a break resistor is a series voltage of i x R; a current into
* its load side is the current injection. The 10 uA across each resistor reads its
* value at temperature as dV / 10 uA and moves the operating point by 10 uV.
ivop     xdut.xota.d2p  x1p            dc 10u ac 0
ivon     xdut.xota.d2n  x1n            dc 10u ac 0
iiop     0              x1p            dc 0 ac 0
iion     0              x1n            dc 0 ac 0
ivc1     xdut.xota.cmd  xdut.xota.ng   dc 10u ac 0
iic1     0              xdut.xota.ng   dc 0 ac 0

* ---------------------------------------------------------- node probes
* Every inner node that the bench drives or reads gets a probe. A node that the
* netlist does not hold exists only through the bench's own elements, which the
* probe sees as an open circuit at 1 MHz.
ipr1     0  xdut.xota.d2p   dc 0 ac 0
ipr2     0  xdut.xota.d2n   dc 0 ac 0
ipr3     0  xdut.xota.cmd   dc 0 ac 0
ipr4     0  xdut.xota.ng    dc 0 ac 0
ipr5     0  xdut.xota.cmc   dc 0 ac 0
ipr6     0  xdut.xota.tail  dc 0 ac 0
ipr7     0  xdut.vgp        dc 0 ac 0
ipr8     0  xdut.vgn        dc 0 ac 0

.control
* ---------------------------------------------------------- operating point
op
let vo_cm   = (v(x1p) + v(x1n)) / 2
let vo_dm   = v(x1p) - v(x1n)
let v1_cm   = (v(trimp) + v(trimn)) / 2
let vg_cm   = (v(xdut.vgp) + v(xdut.vgn)) / 2
let vg_err  = vg_cm - (v(refn_s) + 0.9 - v(vdd_s) / 2)
let tail    = v(vdd) - v(xdut.xota.tail)
let pair    = v(xdut.xota.tail) - v1_cm
let v1_err  = v1_cm - v(v1cm)
let vo_err  = vo_cm - v(vcm)
let rp      = abs(v(xdut.xota.d2p) - v(x1p)) / 10u
let rn      = abs(v(xdut.xota.d2n) - v(x1n)) / 10u
let rc      = abs(v(xdut.xota.cmd) - v(xdut.xota.ng)) / 10u
set vg_text   = "$&vg_cm"
set tail_text = "$&tail"
set pair_text = "$&pair"
let stage1_mv = 1000 * v1_err
set stage1_text = "$&stage1_mv"
set rp_text   = "$&rp"
set rn_text   = "$&rn"
set rc_text   = "$&rc"

* A solver that slid onto a rail or into a transient start shows up here, so stop the run.
if abs(vo_err) > 0.05 | abs(vo_dm) > 0.05 | abs(v1_err) > 0.1 | tail < 0.1
  echo "operating point off: out cm $&vo_cm, out dm $&vo_dm, stage-1 cm $&v1_cm, tail $&tail"
  quit 1
end
if abs(vg_err) > 0.02
  echo "virtual-ground common mode $&vg_cm V lies $&vg_err V off its design value"
  quit 1
end

* A break resistance far from its drawn ohm means that an injection lands on a
* node the circuit does not reach.
if rp < 0.1 | rp > 100 | rn < 0.1 | rn > 100 | rc < 0.1 | rc > 100
  echo "break resistances $&rp, $&rn and $&rc ohm: an injected node is missing"
  quit 1
end

* ---------------------------------------------------------- node check
* A node that the netlist holds reads 1.8 to 120 kohm at 1 MHz at tt. A node that
* the probe alone reaches is singular, and ngspice reads it as exactly 1 ohm.
set probed = ( xdut.xota.d2p xdut.xota.d2n xdut.xota.cmd xdut.xota.ng xdut.xota.cmc xdut.xota.tail xdut.vgp xdut.vgn )
set index = 1
foreach probe ipr1 ipr2 ipr3 ipr4 ipr5 ipr6 ipr7 ipr8
  set node = $probed[$index]
  alter $probe acmag = 1
  ac lin 1 1meg 1meg
  alter $probe acmag = 0
  let impedance = mag(v($node))
  if impedance > 1e9 | impedance < 10
    echo "node $node is not in the netlist: $&impedance ohm at 1 MHz"
    quit 1
  end
  let next = $index + 1
  set index = "$&next"
end

* ---------------------------------------------------------- op-amp gain
* Each sweep starts at 10 Hz (point 0). A loop gain joins the voltage-injection plot,
* named in tv_ref, with the current-injection plot that follows it. Its margin is
* read at the first falling unity crossing. A loop that is positive at 10 Hz, or
* whose phase rises through crossover as an open-loop right-half-plane pole makes
* it, has no margin and reads 0 deg.
set tv_suffix = ".tv"
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = -0.5
ac dec 20 10 1g
let again   = (v(x1p) - v(x1n)) / (v(xdut.vgp) - v(xdut.vgn))
let gain_db = db(again[0])
set gain_text = "$&gain_db"
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 0

* ---------------------------------------------------------- differential loop
alter @ivop[acmag] = 1
alter @ivon[acmag] = -1
ac dec 20 10 1g
let vb = v(x1p) - v(x1n)
let tv = -(vb - $rp_text - $rn_text) / vb
set tv_ref = $curplot$tv_suffix
alter @ivop[acmag] = 0
alter @ivon[acmag] = 0
alter @iiop[acmag] = 1
alter @iion[acmag] = -1
ac dec 20 10 1g
let ia = (v(xdut.xota.d2p) - v(x1p)) / $rp_text - (v(xdut.xota.d2n) - v(x1n)) / $rn_text
let ti = -ia / (ia + 2)
let t  = ($tv_ref * ti - 1) / ($tv_ref + ti + 2)
alter @iiop[acmag] = 0
alter @iion[acmag] = 0
let t_db  = db(t)
let t_pm  = 180 + 180 / pi * cph(t)
let t_re  = real(t[0])
let sign  = t_re / abs(t_re)
let k     = 0
let found = 0
while k < length(t_db) - 1
  if t_db[k] > 0 & t_db[k + 1] <= 0
    let found = 1
    break
  end
  let k = k + 1
end
if found = 0
  echo "no unity crossing in $curplot"
  quit 1
end
let x      = t_db[k] / (t_db[k] - t_db[k + 1])
let margin = t_pm[k] + x * (t_pm[k + 1] - t_pm[k])
let ugf    = real(frequency[k]) * (real(frequency[k + 1]) / real(frequency[k])) ^ x / 1e6
if sign < 0 | margin > 180
  let margin = 0
end
set sign_text   = "$&sign"
set margin_text = "$&margin"
set ugf_text    = "$&ugf"
set dm_text     = "$margin_text"
set dm_ugf_text = "$ugf_text"

* feedback factor at 10 Hz, where the loop gain is beta A
let beta = mag(t[0]) / 10^($gain_text / 20)
set beta_text = "$&beta"

* ---------------------------------------------------------- output CM loop
alter @ivop[acmag] = 1
alter @ivon[acmag] = 1
ac dec 20 10 1g
let vb = v(x1p) + v(x1n)
let tv = -(vb - $rp_text - $rn_text) / vb
set tv_ref = $curplot$tv_suffix
alter @ivop[acmag] = 0
alter @ivon[acmag] = 0
alter @iiop[acmag] = 1
alter @iion[acmag] = 1
ac dec 20 10 1g
let ia = (v(xdut.xota.d2p) - v(x1p)) / $rp_text + (v(xdut.xota.d2n) - v(x1n)) / $rn_text
let ti = -ia / (ia + 2)
let t  = ($tv_ref * ti - 1) / ($tv_ref + ti + 2)
alter @iiop[acmag] = 0
alter @iion[acmag] = 0
let t_db  = db(t)
let t_pm  = 180 + 180 / pi * cph(t)
let t_re  = real(t[0])
let sign  = t_re / abs(t_re)
let k     = 0
let found = 0
while k < length(t_db) - 1
  if t_db[k] > 0 & t_db[k + 1] <= 0
    let found = 1
    break
  end
  let k = k + 1
end
if found = 0
  echo "no unity crossing in $curplot"
  quit 1
end
let x      = t_db[k] / (t_db[k] - t_db[k + 1])
let margin = t_pm[k] + x * (t_pm[k + 1] - t_pm[k])
let ugf    = real(frequency[k]) * (real(frequency[k + 1]) / real(frequency[k])) ^ x / 1e6
if sign < 0 | margin > 180
  let margin = 0
end
set sign_text   = "$&sign"
set margin_text = "$&margin"
set ugf_text    = "$&ugf"
set cm_text       = "$margin_text"
set cm_sign_text  = "$sign_text"

* ---------------------------------------------------------- first-stage CM loop
alter @ivc1[acmag] = 1
ac dec 20 10 1g
let vb = v(xdut.xota.ng)
let tv = -(vb - $rc_text) / vb
set tv_ref = $curplot$tv_suffix
alter @ivc1[acmag] = 0
alter @iic1[acmag] = 1
ac dec 20 10 1g
let ia = (v(xdut.xota.cmd) - v(xdut.xota.ng)) / $rc_text
let ti = -ia / (ia + 1)
let t  = ($tv_ref * ti - 1) / ($tv_ref + ti + 2)
let t_db  = db(t)
let t_pm  = 180 + 180 / pi * cph(t)
let t_re  = real(t[0])
let sign  = t_re / abs(t_re)
let k     = 0
let found = 0
while k < length(t_db) - 1
  if t_db[k] > 0 & t_db[k + 1] <= 0
    let found = 1
    break
  end
  let k = k + 1
end
if found = 0
  echo "no unity crossing in $curplot"
  quit 1
end
let x      = t_db[k] / (t_db[k] - t_db[k + 1])
let margin = t_pm[k] + x * (t_pm[k + 1] - t_pm[k])
let ugf    = real(frequency[k]) * (real(frequency[k + 1]) / real(frequency[k])) ^ x / 1e6
if sign < 0 | margin > 180
  let margin = 0
end
set sign_text   = "$&sign"
set margin_text = "$&margin"
set ugf_text    = "$&ugf"
set cm1_text      = "$margin_text"
set cm1_sign_text = "$sign_text"

* ---------------------------------------------------------- input noise
* ngspice gives the output noise of the integrator in its integrating phase. With
* the loop gain far above 1 in band it is the op-amp's input noise over beta, so
* beta times it is the input-referred noise of ota1 (an estimate from .noise, since
* ngspice has no periodic noise analysis).
noise v(x1p, x1n) vrefp dec 50 94 4k
let noise_uv = onoise_total * $beta_text * 1e6
set noise_text = "$&noise_uv"

* densities at 1 kHz and 100 kHz, the white floor, for the model
noise v(x1p, x1n) vrefp dec 10 1k 100k
setplot previous
let density  = onoise_spectrum * $beta_text * 1e9
let last     = length(density) - 1
let noise_1k_nv   = density[0]
let noise_100k_nv = density[last]
set noise_1k_text   = "$&noise_1k_nv"
set noise_100k_text = "$&noise_100k_nv"

* ---------------------------------------------------------- figures
echo "gain_db = $gain_text"
echo "pm_deg = $dm_text"
echo "ugf_mhz = $dm_ugf_text"
echo "cm_pm_deg = $cm_text"
echo "cm_sign = $cm_sign_text"
echo "cm1_pm_deg = $cm1_text"
echo "cm1_sign = $cm1_sign_text"
echo "vg_cm_v = $vg_text"
echo "tail_vsd_v = $tail_text"
echo "pair_vsd_v = $pair_text"
echo "stage1_cm_error_mv = $stage1_text"
echo "beta = $beta_text"
echo "noise_uv = $noise_text"
echo "noise_1k_nv = $noise_1k_text"
echo "noise_100k_nv = $noise_100k_text"
.endc

.end
