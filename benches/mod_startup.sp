* mod_startup -- common modes and bitstream after a supply ramp

.include ../spice/dsm_top.spice

.param tclk=488.28125n
.param tramp=5u
.param vin=0.5

* ---------------------------------------------------------- supply, references and bias ramp
vvdd   vdd_s   0      pwl(0 0 {tramp} {vdd})
rvdd   vdd_s   vdd    1
vrefp  refp_s  0      pwl(0 0 {tramp} 1.4)
rrefp  refp_s  refp   50
vrefn  refn_s  0      pwl(0 0 {tramp} 0.4)
rrefn  refn_s  refn   50
iibias 0       ibias  pwl(0 0 {tramp} 10u)
ribias ibias   0      10meg

* ---------------------------------------------------------- input
vinp   inp_s   0      pwl(0 0 {tramp} {vdd/2 + vin/2})
rinp   inp_s   inp    100
vinn   inn_s   0      pwl(0 0 {tramp} {vdd/2 - vin/2})
rinn   inn_s   inn    100

* ---------------------------------------------------------- clock, reset and trim code 16
* The clock and trim pins follow the ramping supply, as an on-chip driver would.
vclk0  clk0    0      pulse(0 1 10n 1n 1n {tclk/2 - 1n} {tclk})
bclk   clk_s   0      v = v(clk0) * v(vdd_s)
rclk   clk_s   clk    50
vrstn  rstn_s  0      pwl(0 0 6u 0 6.001u {vdd})
rrstn  rstn_s  rst_n  50
vtrim0 trim0_s 0      0
rtrim0 trim0_s trim0  50
vtrim1 trim1_s 0      0
rtrim1 trim1_s trim1  50
vtrim2 trim2_s 0      0
rtrim2 trim2_s trim2  50
vtrim3 trim3_s 0      0
rtrim3 trim3_s trim3  50
btrim4 trim4_s 0      v = v(vdd_s)
rtrim4 trim4_s trim4  50

* ---------------------------------------------------------- modulator
xdut inp inn refp refn ibias clk rst_n trim0 trim1 trim2 trim3 trim4 dout valid vdd 0 dsm_top
cdout  dout    0      5f

* ---------------------------------------------------------- analysis
.save v(clk) v(dout) v(xdut.p1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+     v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.xint2.vgp) v(xdut.xint2.vgn)
.options klu
.tran 20n {96*tclk + 20n}

.control
* The settling window is 10 mV. At trtol 20 ota2's output common mode jumped
* by up to 14 mV in single cycles (ss_hot), and the jumps moved with the time
* steps, so this run takes trtol 7, at about 1.6 times the CPU.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata mod_startup.txt v(clk) v(dout) v(xdut.p1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.xint2.vgp) v(xdut.xint2.vgn)

* A batch run would simulate the deck's .tran once more after the control block.
quit
.endc

.end
