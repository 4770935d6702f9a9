* mod_dc -- bitstream mean for a +0.5 V DC input

.include ../spice/dsm_top.spice

.param tclk=488.28125n
.param vin=0.5

* ---------------------------------------------------------- supply and references
vvdd   vdd_s   0      {vdd}
rvdd   vdd_s   vdd    1
vrefp  refp_s  0      1.4
rrefp  refp_s  refp   50
vrefn  refn_s  0      0.4
rrefn  refn_s  refn   50
iibias 0       ibias  10u
ribias ibias   0      10meg

* ---------------------------------------------------------- input
vinp   inp_s   0      {vdd/2 + vin/2}
rinp   inp_s   inp    100
vinn   inn_s   0      {vdd/2 - vin/2}
rinn   inn_s   inn    100

* ---------------------------------------------------------- clock, reset and trim code 16
vclk   clk_s   0      pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk   clk_s   clk    50
vrstn  rstn_s  0      pwl(0 0 600n 0 601n {vdd})
rrstn  rstn_s  rst_n  50
vtrim0 trim0_s 0      0
rtrim0 trim0_s trim0  50
vtrim1 trim1_s 0      0
rtrim1 trim1_s trim1  50
vtrim2 trim2_s 0      0
rtrim2 trim2_s trim2  50
vtrim3 trim3_s 0      0
rtrim3 trim3_s trim3  50
vtrim4 trim4_s 0      {vdd}
rtrim4 trim4_s trim4  50

* ---------------------------------------------------------- decision time steps
* The quantizer's latch settles within 4 ns of the clk fall. At trtol 20 the
* time step there grows to 0.9 ns, and one implicit step across the latch's
* lock can put it back in its old state. This source drives only its own
* resistor and puts a breakpoint every 1 ns over the 4 ns after each clk fall,
* so that the simulator resolves each decision.
vtick  tick    0      pulse(0 1 {10n + tclk/2 + 1n} 1n 1n 1n {tclk})
rtick  tick    0      1meg

* ---------------------------------------------------------- modulator
xdut inp inn refp refn ibias clk rst_n trim0 trim1 trim2 trim3 trim4 dout valid vdd 0 dsm_top
cdout  dout    0      5f

* ---------------------------------------------------------- analysis
.save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p1)
+     v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(vdd_s) i(vvdd) i(vrefp) i(vrefn) v(ibias)
* KLU takes about 1.4 times less CPU than the default solver. The 20 ns step
* cap takes 15 % less than 10 ns, with the same mean and reference charge, and
* x1 steps within 0.1 mV of the 10 ns run while the two bitstreams agree.
.options klu
.tran 20n {288*tclk + 20n}

* ---------------------------------------------------------- measures
.meas tran vgp_min min v(xdut.xint1.vgp) from={32*tclk} to={288*tclk}
.meas tran vgn_min min v(xdut.xint1.vgn) from={32*tclk} to={288*tclk}
.meas tran vg_min_v param='vgp_min < vgn_min ? vgp_min : vgn_min'
.meas tran vgp_max max v(xdut.xint1.vgp) from={32*tclk} to={288*tclk}
.meas tran vgn_max max v(xdut.xint1.vgn) from={32*tclk} to={288*tclk}
.meas tran vg_max_v param='vgp_max > vgn_max ? vgp_max : vgn_max'

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run

* power over cycles 33 to 288, from the supply, both references and ibias
let supply_w = -(v(vdd_s)*i(vvdd) + 1.4*i(vrefp) + 0.4*i(vrefn)) + 10u*v(ibias)
meas tran supply_avg avg supply_w from=15.635u to=140.635u
let power_mw = supply_avg*1e3
echo "power_mw = $&power_mw"

wrdata mod_dc.txt v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p1)

* A batch run would simulate the deck's .tran once more after the control block.
quit
.endc

.end
