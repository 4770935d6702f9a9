* offset_dc -- first integrator drift at zero input

.param tclk=488.28125n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.param cmc_ic=0.63

* trtol 20 halved the time steps against the default 7 and moved no trim
* figure by more than 0.01 mV (trim, tt, sample 1).
.options trtol=20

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

* ---------------------------------------------------------- zero input
vinp   inp_s   0      {vdd/2}
rinp   inp_s   inp    100
vinn   inn_s   0      {vdd/2}
rinn   inn_s   inn    100

* ---------------------------------------------------------- clock, reset, bit and trim code
* rst holds the integrator for the first cycles, since the open-loop op-amp
* would otherwise start on a rail. bit alternates at every p1 fall, as the
* quantizer's would, so the DAC adds nothing over an even count.
vclk   clk_s   0      pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk   clk_s   clk    50
vrst   rst_s   0      pwl(0 {vdd} {4*tclk + 5n} {vdd} {4*tclk + 6n} 0)
rrst   rst_s   rst    50
vbit   bit_s   0      pulse(0 {vdd} {10n + tclk/2 + 3n} 1n 1n {tclk - 1n} {2*tclk})
rbit   bit_s   bit    50
vbitb  bitb_s  0      pulse({vdd} 0 {10n + tclk/2 + 3n} 1n 1n {tclk - 1n} {2*tclk})
rbitb  bitb_s  bitb   50
vtrim0 trim0_s 0      {vdd*b0}
rtrim0 trim0_s trim0  50
vtrim1 trim1_s 0      {vdd*b1}
rtrim1 trim1_s trim1  50
vtrim2 trim2_s 0      {vdd*b2}
rtrim2 trim2_s trim2  50
vtrim3 trim3_s 0      {vdd*b3}
rtrim3 trim3_s trim3  50
vtrim4 trim4_s 0      {vdd*b4}
rtrim4 trim4_s trim4  50

* ---------------------------------------------------------- first integrator with its bias, trim and clock
xbias  ibias refp refn nb pb ntrim vcm v1cm vdd 0                         dsm_bias
xtrim  trim0 trim1 trim2 trim3 trim4 ntrim trimp trimn vdd 0              dsm_trim
xclk   clk p1 p1b p1d p1db p2 p2b p2d p2db qclk vdd 0                     dsm_clkgen
xint1  inp inn refp refn vcm v1cm x1p x1n bit bitb rst
+      p1 p1b p1d p1db p2 p2b p2d p2db trimp trimn pb vdd 0                dsm_int1

* next stage: int2's Cs2 and the summer's x1 caps
xclp   x1p     0      sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1
xcln   x1n     0      sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1

* ---------------------------------------------------------- analysis
* The output CMFB holds no charge at power-up, so its control node starts at pb.
* The trim procedure sets cmc_ic to the corner's own pb from an operating point.
.ic v(xint1.xota.cmc)={cmc_ic}
.save v(x1p) v(x1n) v(pb)
.options klu
.tran 10n {12.5*tclk + 20n}

.end
