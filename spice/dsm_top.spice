* ============================================================
* dsm_top.spice -- second-order delta-sigma modulator
* ============================================================

.subckt dsm_top inp inn refp refn ibias clk rst_n trim0 trim1 trim2 trim3 trim4
+ dout valid vdd vss

* ---------------------------------------------------------- bias and trim
xbias  ibias refp refn nb pb ntrim vcm v1cm vdd vss                      dsm_bias
xtrim  trim0 trim1 trim2 trim3 trim4 ntrim trimp trimn vdd vss           dsm_trim

* ---------------------------------------------------------- clock phases
xclk   clk p1 p1b p1d p1db p2 p2b p2d p2db qclk vdd vss                  dsm_clkgen

* ---------------------------------------------------------- loop filter
xint1  inp inn refp refn vcm v1cm x1p x1n bit bitb rst
+      p1 p1b p1d p1db p2 p2b p2d p2db trimp trimn pb vdd vss             dsm_int1
xint2  x1p x1n vcm v1cm x2p x2n rst
+      p1 p1b p1d p1db p2 p2b p2d p2db pb vdd vss                         dsm_int2
xsum   inp inn x1p x1n x2p x2n refn sump sumn
+      p1d p1db p2 p2b p2d p2db vdd vss                                   dsm_summer

* ---------------------------------------------------------- quantizer
xquant sump sumn qclk bit bitb vdd vss                                   dsm_quant

* ---------------------------------------------------------- reference decoupling
* 10 pF on each reference, four MIM units of 2.6 pF
xcrp1  refp vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1
xcrp2  refp vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1
xcrp3  refp vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1
xcrp4  refp vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1
xcrn1  refn vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1
xcrn2  refn vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1
xcrn3  refn vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1
xcrn4  refn vss sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1

* ---------------------------------------------------------- control logic
* dsm_ctrl runs in Icarus through d_cosim. Its pins are kit buffers, so the
* analog blocks see real gates on both sides of the bridges.
xbclk  clk   vss vss vdd vdd clk_buf                                      sky130_fd_sc_hd__buf_1
xbrstn rst_n vss vss vdd vdd rst_n_buf                                    sky130_fd_sc_hd__buf_1
xbbit  bit   vss vss vdd vdd bit_buf                                      sky130_fd_sc_hd__buf_1

actl_in  [clk_buf rst_n_buf bit_buf] [d_clk d_rst_n d_bit]                 dsm_ctrl_in
actl     [d_clk d_rst_n d_bit] [d_dout d_valid d_rst]                       dsm_ctrl_logic
actl_out [d_dout d_valid d_rst] [dout_int valid_int rst_int]               dsm_ctrl_out

xbdout  dout_int  vss vss vdd vdd dout                                    sky130_fd_sc_hd__buf_2
xbvalid valid_int vss vss vdd vdd valid                                   sky130_fd_sc_hd__buf_2
xbrst   rst_int   vss vss vdd vdd rst                                     sky130_fd_sc_hd__buf_2

* The bridges stand for the logic's own input and output stages, so their
* thresholds and edges follow the supply and their delays are a gate's. The
* logic's delay is a flip-flop's clock to output.
.model dsm_ctrl_in  adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p)
.model dsm_ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                               t_rise=200p t_fall=200p)
.model dsm_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsm_ctrl.vvp"]
+                               delay=500p

* ---------------------------------------------------------- wire loads
* estimated top-level routing between the blocks
cwx1p  x1p  vss 20f
cwx1n  x1n  vss 20f
cwx2p  x2p  vss 15f
cwx2n  x2n  vss 15f
cwbit  bit  vss 10f
cwbitb bitb vss 10f
cwrst  rst  vss 20f

.ends
