* agreement -- first-integrator output under a -6 dBFS 1 kHz sine

.include ../spice/dsm_top.spice

.param tclk=488.28125n
.param amplitude=0.25 tone=1k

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
* 0.5 V differential peak, half the full scale
vinp   inp_s   0      sin({vdd/2} {amplitude} {tone})
rinp   inp_s   inp    100
vinn   inn_s   0      sin({vdd/2} {-amplitude} {tone})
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
.save v(xdut.x1p) v(xdut.x1n) v(xdut.p1)
.options klu
.tran 20n {264*tclk + 20n}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata agreement.txt v(xdut.x1p) v(xdut.x1n) v(xdut.p1)

* A batch run would simulate the deck's .tran once more after the control block.
quit
.endc

.end
