* int2_step -- second integrator's largest step, x1 = 0.44 V held

.param tclk=488.28125n
.param cmc_ic=0.63
.param vx1=0.44

* ---------------------------------------------------------- supply, references and bias
vvdd   vdd_s   0      {vdd}
rvdd   vdd_s   vdd    1
vrefp  refp_s  0      1.4
rrefp  refp_s  refp   50
vrefn  refn_s  0      0.4
rrefn  refn_s  refn   50
iibias 0       ibias  10u
ribias ibias   0      10meg
xcrp   refp    0      sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
xcrn   refn    0      sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

* ---------------------------------------------------------- first integrator stand-in
vx1p   x1p_s   0      {0.9 + vx1/2}
rx1p   x1p_s   x1p    100
vx1n   x1n_s   0      {0.9 - vx1/2}
rx1n   x1n_s   x1n    100

* ---------------------------------------------------------- clock and reset
* rst falls just before the fifth clock rise, so the p2 that follows is the
* first integrating phase.
vclk   clk_s   0      pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk   clk_s   clk    50
vrst   rst_s   0      pwl(0 {vdd} {4*tclk + 5n} {vdd} {4*tclk + 6n} 0)
rrst   rst_s   rst    50

* ---------------------------------------------------------- second integrator with its bias and clock
xbias  ibias refp refn nb pb ntrim vcm v1cm vdd 0                         dsm_bias
xclk   clk p1 p1b p1d p1db p2 p2b p2d p2db qclk vdd 0                     dsm_clkgen
xint2  x1p x1n vcm v1cm x2p x2n rst
+      p1 p1b p1d p1db p2 p2b p2d p2db pb vdd 0                            dsm_int2

* summer x2 units and wiring
xclp   x2p     0      sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcln   x2n     0      sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
cwlp   x2p     0      10f
cwln   x2n     0      10f

* ---------------------------------------------------------- analysis
* The CMFB control node holds no charge at power-up, so it starts at the
* corner's own pb, taken from an operating point below.
.ic v(xint2.xota.cmc)={cmc_ic}
.save v(x2p) v(x2n) v(p2) v(pb)

.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let pb_op = v(pb)
alterparam cmc_ic = $&pb_op
reset

* Five cycles and 60 ns (tclk is not known to control commands). The 0.5 ns
* step limit resolves the slewing edge and the first time constants.
tran 0.1n 2.502u 0 0.5n
wrdata int2_step.txt v(x2p) v(x2n) v(p2)
quit
.endc

.end
