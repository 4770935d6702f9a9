* tg_sine -- charge that the input switches sample from a full-scale sine

.include build/xschem/dsm_tgl.spice
.include build/xschem/dsm_tg.spice
.include build/xschem/dsm_swn.spice

.param tclk=488.28125n
.param settle=8 samples=512 periods=1
.param fin={periods/(samples*tclk)}

* ---------------------------------------------------------- supply and references
vdd_s   vdd_s   0       {vdd}
rvdd    vdd_s   vdd     1
vrefp   refp_s  0       1.4
rrefp   refp_s  refp    50
crefp   refp    0       10p
vrefn   refn_s  0       0.4
rrefn   refn_s  refn    50
crefn   refn    0       10p

* ota1's virtual grounds, held at their working level
vvg     vg_s    0       {0.4 + 0.9 - vdd/2}
rvg     vg_s    vg      100

* ---------------------------------------------------------- full-scale sine, 1 V differential peak
vinp    inp_s   0       sin({vdd/2} 0.5 {fin} {settle*tclk})
rinp    inp_s   inp     100
vinn    inn_s   0       sin({vdd/2} -0.5 {fin} {settle*tclk})
rinn    inn_s   inn     100

* ---------------------------------------------------------- clock phases
vclk    clk_s   0       pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk    clk_s   clk     50
xclk    clk p1 p1b p1d p1db p2 p2b p2d p2db qclk vdd 0 dsm_clkgen

* ---------------------------------------------------------- sampling network, as in dsm_int1
* In p2 each bottom plate goes to refn, so every sample starts from the same
* level, and the refp switch stays off as a load.
xsip    bp  inp  p1d  p1db vdd 0  dsm_tgl
xsin    bn  inn  p1d  p1db vdd 0  dsm_tgl
xsrpn   bp  refn p2d  p2db vdd 0  dsm_tg
xsrnn   bn  refn p2d  p2db vdd 0  dsm_tg
xsrpp   bp  refp 0    vdd  vdd 0  dsm_tg
xsrnp   bn  refp 0    vdd  vdd 0  dsm_tg
xcsp1   tp  bp   sky130_fd_pr__cap_mim_m3_1 W=12.9 L=12.9 MF=1
xcsp2   tp  bp   sky130_fd_pr__cap_mim_m3_1 W=12.9 L=12.9 MF=1
xcsp3   tp  bp   sky130_fd_pr__cap_mim_m3_1 W=12.9 L=12.9 MF=1
xcsn1   tn  bn   sky130_fd_pr__cap_mim_m3_1 W=12.9 L=12.9 MF=1
xcsn2   tn  bn   sky130_fd_pr__cap_mim_m3_1 W=12.9 L=12.9 MF=1
xcsn3   tn  bn   sky130_fd_pr__cap_mim_m3_1 W=12.9 L=12.9 MF=1
xstp1   tp  refn p1   0  dsm_swn
xstn1   tn  refn p1   0  dsm_swn
xstp2   tp  vg   p2   0  dsm_swn
xstn2   tn  vg   p2   0  dsm_swn

* clock phase loads of the rest of the modulator
cp1     p1      0       0.3p
cp1b    p1b     0       0.3p
cp2     p2      0       0.3p
cp2b    p2b     0       0.3p
cp1d    p1d     0       0.5p
cp1db   p1db    0       0.5p
cp2d    p2d     0       0.5p
cp2db   p2db    0       0.5p
cqclk   qclk    0       20f

* ---------------------------------------------------------- analysis
.save v(p1d) v(bp) v(tp) v(bn) v(tn)
.options klu
.tran 10n {(settle + samples + 1)*tclk}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata tg_sine.txt v(p1d) v(bp) v(tp) v(bn) v(tn)
quit
.endc

.end
