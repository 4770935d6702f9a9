* clkgen -- phase non-overlap, delays, widths, edges and current

* ---------------------------------------------------------- timing
.param tclk=488.28125n tedge=1n tstart=10n
.param tcycle={tstart + tedge/2 + 3*tclk}
.csparam tclk={tclk}
.csparam tcycle={tcycle}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

* ---------------------------------------------------------- supply
vdd_s   vdd_s   0       {vdd}
rvdd    vdd_s   vdd     1

* ---------------------------------------------------------- clock
vclk    clk_s   0       pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk    clk_s   clk     50

* ---------------------------------------------------------- device under test
xdut    clk p1 p1b p1d p1db p2 p2b p2d p2db qclk vdd 0   dsm_clkgen

* ---------------------------------------------------------- phase loads
* switches of both integrators and the summer, with wiring
cp1     p1      0       0.3p
cp1b    p1b     0       0.3p
cp2     p2      0       0.3p
cp2b    p2b     0       0.3p
cp1d    p1d     0       0.5p
cp1db   p1db    0       0.5p
cp2d    p2d     0       0.5p
cp2db   p2db    0       0.5p
cqclk   qclk    0       20f

.save v(clk) v(qclk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vdd_s)
.options klu

* ---------------------------------------------------------- measures
* Each phase is taken as off when both it and its complement are off, and as
* on when either has turned on, so that transmission gates count in full.
.control
let tstop = tcycle + 1.2 * tclk
tran 0.1n $&tstop
let trise = tcycle
let tfall = tcycle + tclk / 2
let tnext = tcycle + tclk

* clk rising: p2 ends, p1 starts
meas tran p2d_fall  when v(p2d)=half  fall=1 td=$&trise > /dev/null
meas tran p2db_rise when v(p2db)=half rise=1 td=$&trise > /dev/null
meas tran p2_fall   when v(p2)=half   fall=1 td=$&trise > /dev/null
meas tran p1_rise   when v(p1)=half   rise=1 td=$&trise > /dev/null
meas tran p1b_fall  when v(p1b)=half  fall=1 td=$&trise > /dev/null
meas tran p1d_rise  when v(p1d)=half  rise=1 td=$&trise > /dev/null

* clk falling: p1 ends, p2 starts
meas tran p1_fall   when v(p1)=half   fall=1 td=$&tfall > /dev/null
meas tran p1b_rise  when v(p1b)=half  rise=1 td=$&tfall > /dev/null
meas tran p1d_fall  when v(p1d)=half  fall=1 td=$&tfall > /dev/null
meas tran p1db_rise when v(p1db)=half rise=1 td=$&tfall > /dev/null
meas tran p2_rise   when v(p2)=half   rise=1 td=$&tfall > /dev/null
meas tran p2b_fall  when v(p2b)=half  fall=1 td=$&tfall > /dev/null
meas tran p2d_rise  when v(p2d)=half  rise=1 td=$&tfall > /dev/null
meas tran qclk_rise when v(qclk)=half rise=1 td=$&tfall > /dev/null
meas tran p2db_fall when v(p2db)=half fall=1 td=$&tfall > /dev/null

* next clk rising: p2 ends
meas tran p2_end    when v(p2)=half   fall=1 td=$&tnext > /dev/null
meas tran p2d_end   when v(p2d)=half  fall=1 td=$&tnext > /dev/null

* non-overlap, decision window and delay
let gaps = vector(2)
let gaps[0] = (p2_rise + p2b_fall - abs(p2_rise - p2b_fall)) / 2 - (p1d_fall + p1db_rise + abs(p1d_fall - p1db_rise)) / 2
let gaps[1] = (p1_rise + p1b_fall - abs(p1_rise - p1b_fall)) / 2 - (p2d_fall + p2db_rise + abs(p2d_fall - p2db_rise)) / 2
let nonoverlap_min_ns = vecmin(gaps) * 1e9
let nonoverlap_max_ns = vecmax(gaps) * 1e9
let decision_window_ns = ((p2d_rise + p2db_fall - abs(p2d_rise - p2db_fall)) / 2 - qclk_rise) * 1e9
let delays = vector(2)
let delays[0] = p1d_fall - p1_fall
let delays[1] = p2d_end - p2_end
let delay_ns = vecmin(delays) * 1e9

* phase widths
let widths = vector(4)
let widths[0] = p1_fall - p1_rise
let widths[1] = p1d_fall - p1d_rise
let widths[2] = p2_end - p2_rise
let widths[3] = p2d_end - p2d_rise
let phase_width_min_ns = vecmin(widths) * 1e9

* 10-90% edges of every phase and the quantizer clock in one cycle
let edges = vector(18)
let k = 0
foreach phase p1 p1b p1d p1db p2 p2b p2d p2db qclk
  meas tran rise_low  when v($phase)=low  rise=1 td=$&trise > /dev/null
  meas tran rise_high when v($phase)=high rise=1 td=$&trise > /dev/null
  meas tran fall_high when v($phase)=high fall=1 td=$&trise > /dev/null
  meas tran fall_low  when v($phase)=low  fall=1 td=$&trise > /dev/null
  let edges[k] = rise_high - rise_low
  let edges[k + 1] = fall_low - fall_high
  let k = k + 2
end
let edge_max_ns = vecmax(edges) * 1e9

* supply current over one clock cycle
meas tran supply avg i(vdd_s) from=$&trise to=$&tnext > /dev/null
let clkgen_current_ua = -supply * 1e6

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "decision_window_ns = $&decision_window_ns"
echo "delay_ns = $&delay_ns"
echo "phase_width_min_ns = $&phase_width_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "clkgen_current_ua = $&clkgen_current_ua"
.endc

.end
