* int2_ac -- second integrator loop gains, held in the integrating phase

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
* pair sits at its operating common mode near vss.
lfbp     x2p     fbp      1g
lfbn     x2n     fbn      1g
vfbp     fbp     xdut.vgp 0.9
vfbn     fbn     xdut.vgn 0.9

* The CMFB servo is filtered below a microhertz so that it closes at DC only.
bsrv     srv     0        v = v(pb) + 10*((v(x2p) + v(x2n))/2 - 0.9)
rsrv     srv     srvf     1meg
csrv     srvf    0        1
lsrv     srvf    xdut.xota.cmc  1g

* ---------------------------------------------------------- loop injection
* A current across a break resistor is a series voltage of i R; a current
* into its far node is the current injection. The 10 uA across each resistor
* reads its value at temperature as dV / 10 uA and moves the operating point
* by 10 uV.
ivp      xdut.xota.d2p   x2p              dc 10u ac 0
ivn      xdut.xota.d2n   x2n              dc 10u ac 0
iip      0               x2p              dc 0 ac 0
iin      0               x2n              dc 0 ac 0
iv1      xdut.xota.cmd   xdut.xota.cmg    dc 10u ac 0
ii1      0               xdut.xota.cmg    dc 0 ac 0

* ---------------------------------------------------------- node probes
* Every inner node that the bench drives or reads gets a probe. A node that
* the netlist does not hold exists only through the bench's own elements,
* which the probe sees as an open circuit at 1 MHz. One that the probe alone
* reaches is singular, and ngspice then reads it as exactly 1 ohm.
ipr1     0  xdut.xota.d2p  dc 0 ac 0
ipr2     0  xdut.xota.d2n  dc 0 ac 0
ipr3     0  xdut.xota.cmd  dc 0 ac 0
ipr4     0  xdut.xota.cmg  dc 0 ac 0
ipr5     0  xdut.xota.cmc  dc 0 ac 0
ipr6     0  xdut.xota.ts   dc 0 ac 0
ipr7     0  xdut.xota.o1p  dc 0 ac 0
ipr8     0  xdut.xota.o1n  dc 0 ac 0
ipr9     0  xdut.vgp       dc 0 ac 0
ipr10    0  xdut.vgn       dc 0 ac 0

.control
op
strcmp noop $curplot const
if $noop = 0
  echo "Error: int2_ac operating point did not converge"
  quit 1
end

* operating point in the linear range
* A fallback transient op can still land off the intended point, so the
* op-amp's own nodes are checked before any loop gain is believed.
let vgcm  = (v(xdut.vgp) + v(xdut.vgn))/2
let vtail = v(vdd) - v(xdut.xota.ts)
let vocm  = (v(x2p) + v(x2n))/2
let v1err = (v(xdut.xota.o1p) + v(xdut.xota.o1n))/2 - v(v1cm)
if abs(vocm - 0.9) > 0.05 | abs(v1err) > 0.05 | vtail < 0.1
  echo "Error: int2_ac operating point is off its linear range"
  quit 1
end
echo "vg_cm_v = $&vgcm"
echo "tail_vsd_v = $&vtail"
let stage1_mv = 1000 * v1err
echo "stage1_cm_error_mv = $&stage1_mv"

* break resistances
* A value far from the drawn ohm means that an injection lands on a node the
* circuit does not reach.
let rp = abs(v(xdut.xota.d2p) - v(x2p))/10u
let rn = abs(v(xdut.xota.d2n) - v(x2n))/10u
let rc = abs(v(xdut.xota.cmd) - v(xdut.xota.cmg))/10u
set rp_text = "$&rp"
set rn_text = "$&rn"
set rc_text = "$&rc"
if rp < 0.1 | rp > 100 | rn < 0.1 | rn > 100 | rc < 0.1 | rc > 100
  echo "Error: int2_ac break resistances $&rp, $&rn and $&rc ohm, an injected node is missing"
  quit 1
end

* node check
* A node that the netlist holds carries device capacitance and reads between
* about 1 kohm and 100 kohm at 1 MHz.
set probed = ( xdut.xota.d2p xdut.xota.d2n xdut.xota.cmd xdut.xota.cmg xdut.xota.cmc xdut.xota.ts xdut.xota.o1p xdut.xota.o1n xdut.vgp xdut.vgn )
set index = 1
foreach probe ipr1 ipr2 ipr3 ipr4 ipr5 ipr6 ipr7 ipr8 ipr9 ipr10
  set node = $probed[$index]
  alter $probe acmag = 1
  ac lin 1 1meg 1meg
  alter $probe acmag = 0
  let impedance = mag(v($node))
  if impedance > 1e9 | impedance < 10
    echo "Error: int2_ac node $node is not in the netlist, $&impedance ohm at 1 MHz"
    quit 1
  end
  let next = $index + 1
  set index = "$&next"
end

* differential loop
alter ivp acmag = 1
alter ivn acmag = 1
alter ivn acphase = 180
ac dec 20 10 1g
set dm_v = $curplot
alter ivp acmag = 0
alter ivn acmag = 0
alter iip acmag = 1
alter iin acmag = 1
alter iin acphase = 180
ac dec 20 10 1g
set dm_i = $curplot
alter iip acmag = 0
alter iin acmag = 0

* output common-mode loop
alter ivp acmag = 1
alter ivn acmag = 1
alter ivn acphase = 0
ac dec 20 10 1g
set cm_v = $curplot
alter ivp acmag = 0
alter ivn acmag = 0
alter iip acmag = 1
alter iin acmag = 1
alter iin acphase = 0
ac dec 20 10 1g
set cm_i = $curplot
alter iip acmag = 0
alter iin acmag = 0

* first-stage common-mode loop
alter iv1 acmag = 1
ac dec 20 10 1g
set cm1_v = $curplot
alter iv1 acmag = 0
alter ii1 acmag = 1
ac dec 20 10 1g
set cm1_i = $curplot
alter ii1 acmag = 0

* loop gains, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv     = -({$dm_v}.v(xdut.xota.d2p) - {$dm_v}.v(xdut.xota.d2n))/({$dm_v}.v(x2p) - {$dm_v}.v(x2n))
let id     = ({$dm_i}.v(x2p) - {$dm_i}.v(xdut.xota.d2p))/$rp_text - ({$dm_i}.v(x2n) - {$dm_i}.v(xdut.xota.d2n))/$rn_text
let ti     = id/(2 - id)
let tdm    = (tv*ti - 1)/(tv + ti + 2)
let tv     = -({$cm_v}.v(xdut.xota.d2p) + {$cm_v}.v(xdut.xota.d2n))/({$cm_v}.v(x2p) + {$cm_v}.v(x2n))
let id     = ({$cm_i}.v(x2p) - {$cm_i}.v(xdut.xota.d2p))/$rp_text + ({$cm_i}.v(x2n) - {$cm_i}.v(xdut.xota.d2n))/$rn_text
let ti     = id/(2 - id)
let tcm    = (tv*ti - 1)/(tv + ti + 2)
let tv     = -{$cm1_v}.v(xdut.xota.cmd)/{$cm1_v}.v(xdut.xota.cmg)
let id     = ({$cm1_i}.v(xdut.xota.cmg) - {$cm1_i}.v(xdut.xota.cmd))/$rc_text
let ti     = id/(1 - id)
let tcm1   = (tv*ti - 1)/(tv + ti + 2)

* op-amp gain at its own pins
let aol    = ({$dm_v}.v(xdut.xota.d2p) - {$dm_v}.v(xdut.xota.d2n))/({$dm_v}.v(xdut.vgp) - {$dm_v}.v(xdut.vgn))
let gain   = db(aol[0])
echo "gain_db = $&gain"

* phase margins at the first unity crossing
let n      = length(tdm)
let loops  = vector(3)
let pm     = vector(3)
let fc     = vector(3)
let sign   = vector(3)
let j      = 0
while j < 3
  if j = 0
    let t = tdm
  end
  if j = 1
    let t = tcm
  end
  if j = 2
    let t = tcm1
  end
  let tm = mag(t)
  let tp = cph(t)*180/pi
  let sign[j] = -1
  if real(t[0]) > 0
    let sign[j] = 1
  end
  let pm[j] = -1000
  let k = 0
  while k < n - 1
    if tm[k] >= 1
      if tm[k+1] < 1
        let x = ln(tm[k])/(ln(tm[k]) - ln(tm[k+1]))
        let pm[j] = 180 + tp[k] + x*(tp[k+1] - tp[k])
        let fc[j] = real(frequency[k])*(real(frequency[k+1])/real(frequency[k]))^x
        break
      end
    end
    let k = k + 1
  end
  if pm[j] = -1000
    echo "Error: int2_ac loop $&j has no unity-gain crossing"
    quit 1
  end
  let j = j + 1
end
let pmdm  = pm[0]
let pmcm  = pm[1]
let pmcm1 = pm[2]
let sgcm  = sign[1]
let sgcm1 = sign[2]
echo "pm_deg = $&pmdm"
echo "cm_pm_deg = $&pmcm"
echo "cm1_pm_deg = $&pmcm1"
echo "cm_sign = $&sgcm"
echo "cm1_sign = $&sgcm1"

* feedback factor and loop bandwidth
* The loop gain at 10 Hz is beta A, and the loop crosses unity at about beta GBW.
let beta    = mag(tdm[0])/mag(aol[0])
let ugf_mhz = fc[0]/1e6
set beta_text = "$&beta"
echo "beta = $beta_text"
echo "ugf_mhz = $&ugf_mhz"

* input noise densities, for the model
* Output noise times beta is the op-amp's input noise while the loop gain is high
* (an estimate from .noise, since ngspice has no periodic noise analysis). The
* zero-valued injection source iip only names the input that .noise requires.
noise v(x2p, x2n) iip dec 10 1k 100k
setplot previous
let density = onoise_spectrum*$beta_text*1e9
let last    = length(density) - 1
let noise_1k_nv   = density[0]
let noise_100k_nv = density[last]
echo "noise_1k_nv = $&noise_1k_nv"
echo "noise_100k_nv = $&noise_100k_nv"

.endc
.end
