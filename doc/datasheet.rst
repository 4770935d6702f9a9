.. ============================================================
.. datasheet.rst -- DSM2 audio delta-sigma modulator
.. ============================================================

DSM2 audio delta-sigma modulator on SKY130
===========================================

1. Description
--------------

DSM2 is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the audio front end of a voice sensor. It samples a
2 Vpp differential input at 2.048 MHz and delivers a bitstream for a decimator
on the same chip, with a 4 kHz band (OSR 256). The loop is the low-distortion
feedforward form: the input reaches both the first integrator and a passive
1:2:1 capacitive summer at the StrongARM quantizer, so the integrators carry
only shaped quantization error. A 5-bit current DAC on the first op-amp's
loads trims the input offset, and dsm_ctrl retimes the bitstream and
sequences the reset.

The loop, in volts differential for cycle n, is

::

    vq[n]   = u[n] + 2 x1[n] + x2[n]
    y[n]    = sign(vq[n])
    x1[n+1] = x1[n] + 0.3 (u[n] - y[n])
    x2[n+1] = x2[n] + 0.7 x1[n]

2. Pins
-------

The pins of dsm_top are listed below.

=============  ============  =================================================
Pin            Type          Function
=============  ============  =================================================
vdd, vss       supply        1.62 to 1.98 V
inp, inn       analog in     input, common mode vdd/2, +-0.5 V a side at full scale
refp, refn     analog in     references, 1.4 V and 0.4 V, 10 pF on chip each
ibias          analog in     10 uA into the bias diode
clk            digital in    2.048 MHz, 50 % duty
rst_n          digital in    reset, active low
trim[4:0]      digital in    offset trim code, 16 is the untrimmed centre
dout           digital out   bitstream, retimed on the clk rise, 1 for +full scale
valid          digital out   high once the loop has settled after reset
=============  ============  =================================================

Full scale is the reference difference, 1.0 V differential peak. Each step up
of the code on trim[4:0] raises the bitstream's mean at zero input by about
1.16 mV of input (trim, tt, extracted, clean-clone CI run of commit 19d3afb),
so an offset that the bitstream reads as +V at zero input is nulled by
lowering the code from 16 by about V / 1.16 mV.

3. Operating conditions
-----------------------

The modulator is specified and signed off over the conditions below.

==========================  ==========================================
Condition                   Range
==========================  ==========================================
supply vdd                  1.62 to 1.98 V
temperature                 0 to 85 C
process corners             tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
                            ss_cold (1.62 V, 0 C), ff_cold (1.98 V, 0 C),
                            and ff_hot (1.98 V, 85 C) for dsm_int1
reference source impedance  50 ohm
input source impedance      100 ohm a side
dout load                   5 fF
==========================  ==========================================

4. Start-up and control
-----------------------

After rst_n rises, dsm_ctrl holds the integrators in reset for 8 clk cycles,
then raises valid 32 cycles later. A reset in mid-run repeats the sequence.
dout is the quantizer's decision of the previous clk fall, registered on the
clk rise. The logic is checked by a self-checking testbench around the
real-number model (logic_bench, 0 failures), an Icarus reset test (logic_reset,
no unknown output after reset), and the stock OpenROAD flow on sky130hd
(logic_flow). The flow's figures are given in section 5.

5. Performance
--------------

The table gives the figures of the sign-off runs. The netlist column says what
was simulated: "model" is the real-number model with parameters from the block
benches at that corner, "extracted" is the drawn dsm_int1, dsm_int2,
dsm_summer and dsm_quant extracted with dsm_clkgen, dsm_bias and dsm_trim on
their schematics. The runs are the clean-clone CI run of signoff/dsm.toml and
the four drawn blocks' configurations on commit 19d3afb, each of which ended
in SIGNOFF PASS.

=============================================  ===========  ==========  ========  ========  ========  ========
Figure (limit)                                 Bench        Netlist     tt        ss_hot    ss_cold   ff_cold
=============================================  ===========  ==========  ========  ========  ========  ========
SNDR, -6 dBFS 1 kHz (>= 80 at ss_hot, dB)      model        model       87.95     87.68
x1 RMS, model against dsm_top (<= 10 %)        agreement    extracted   1.89
bitstream mean error, +0.5 V DC (<= 1 %)       mod_dc       extracted   0.170     0.194     0.194     0.145
power (<= 1.5 mW at tt)                        mod_dc       extracted   0.505
start-up (<= 32 cycles)                        mod_startup  extracted   16        20        20        17
ota1 DC gain (>= 60 dB)                        int1_ac      extracted   70.8      70.7      71.2      70.4
ota1 phase margin (>= 55 deg)                  int1_ac      extracted   89.2      94.6      97.3      84.2
ota1 CM loop phase margin (>= 45 deg)          int1_ac      extracted   86.7      87.8      85.2      85.9
ota2 DC gain (>= 60 dB)                        int2_ac      extracted   77.8      75.9      78.5      78.4
ota2 phase margin (>= 55 deg)                  int2_ac      extracted   82.6      87.0      82.4      78.2
ota2 CM loop phase margin (>= 45 deg)          int2_ac      extracted   106.6     107.3     105.1     106.2
quantizer decision, 1 mV (<= 3 ns)             quant        extracted   2.18      2.80      2.96      1.74
summer gain (0.85 to 1)                        summer_tran  extracted   0.891     0.897     0.897     0.884
offset after trim, worst of 40 (<= 1.5 mV)     trim         extracted   0.572
offset before trim, sigma of 40 (mV)           trim         extracted   1.931
largest trimmed drift, supply (mV)             trim         extracted   0.235
largest trimmed drift, temperature (mV)        trim         extracted   0.277
logic testbench failures (0)                   logic_bench  RTL         0
unknown outputs after reset (0)                logic_reset  RTL         0
routing violations (0)                         logic_flow   sky130hd    0
setup slack, slow and fast (>= 0 ns)           logic_flow   sky130hd    240.27
hold slack, slow and fast (>= 0 ns)            logic_flow   sky130hd    0.239
=============================================  ===========  ==========  ========  ========  ========  ========

The trim and mismatch figures are at tt only. The trim search's DC offset
bench gives an offset as the input that nulls it, the negative of what the
bitstream reads at zero input. The trim rows are the magnitude after trim,
the sigma before trim and the largest change of the trimmed offset, so none
of them depends on that sign. The logic figures are at no process corner
(the flow times its own slow and fast sky130hd corners with a 5 % derate).
ota1's input noise from 94 Hz to 4 kHz, an estimate from .noise in the
integrating phase, is 3.76, 3.91, 3.71 and 3.57 uV rms at the four
corners (int1_ac, extracted). At ff_hot, where the virtual grounds sit lowest
(0.31 V) and the input pair's threshold is lowest, ota1's DC gain is 69.1 dB
and its phase margin 83.1 deg (int1_ac, extracted, signoff/dsm_int1.toml in
the same CI run).

6. Real-number model
--------------------

model/dsm_model.sv is the loop of section 1 in real numbers, run in Icarus. At
each clk fall it decides the bit from the summer and then updates the
integrators. Each non-ideal term comes from a block simulation at the same
corner, made inside the model and agreement benches:

- finite gain and feedback factor of each op-amp (int1_ac, int2_ac), giving
  the integrator's pole and charge gain,
- slew rate, time constant and integrating window of each integrator's
  largest step (int1_step, int2_step),
- kT/C noise of Cs1, Cs2 and the summer from the capacitances in the netlist,
  with the kit's own MIM formula at the corner,
- each op-amp's input noise, white and 1/f, from .noise densities at 1 kHz and
  100 kHz (an estimate, since ngspice has no periodic noise analysis), with
  the white part folded over the closed-loop bandwidth,
- each op-amp's output range, the differential output at which its gain in
  the integrator falls to half (int1_range, int2_range), at which the model
  clips x1 and x2,
- the quantizer's static offset (quant) plus three sigma of five fixed-seed
  mismatch samples of the same bench, and the summer's gain (summer_tran).

Every noise source is drawn from one seeded generator, so a run repeats
exactly. The loop coefficients 0.3 and 0.7 and the summer weights 1:2:1 are
the design's. A circuit that departs from them shows in model_agreement,
which compares the first integrator's output RMS of the model and of dsm_top
on transistors under the same -6 dBFS 1 kHz sine (32 + 232 cycles at tt).

The parameters printed by the model bench are given below.

==============================  ========  ========  ==============================
Parameter                       tt        ss_hot    Source
==============================  ========  ========  ==============================
ota1 DC gain (dB)               70.8      70.7      int1_ac
ota1 feedback factor            0.658     0.659     int1_ac
ota1 loop unity gain (MHz)      13.25     11.81     int1_ac
ota1 white noise (nV/rtHz)      14.6      16.4      int1_ac, .noise at 100 kHz
ota1 1/f noise at 1 kHz         61.5      63.6      int1_ac, .noise at 1 kHz
(nV/rtHz)
ota1 slew rate (V/us)           28.0      22.2      int1_step
ota1 settling tau (ns)          11.3      15.1      int1_step
ota1 output range (V diff.)     1.31      0.99      int1_range
integrating window (ns)         236.6     232.5     int1_step
ota2 DC gain (dB)               77.8      75.9      int2_ac
ota2 feedback factor            0.184     0.159     int2_ac
ota2 white noise (nV/rtHz)      25.3      22.7      int2_ac
ota2 slew rate (V/us)           47.7      20.7      int2_step
ota2 settling tau (ns)          7.32      11.22     int2_step
ota2 output range (V diff.)     1.31      0.99      int2_range
Cs1 / Ci1 a side (pF)           1.022 /   1.156 /   netlist, extracted dsm_int1
                                3.406     3.853
Cs2 / Ci2 a side (pF)           0.357 /   0.413 /   netlist, extracted dsm_int2
                                0.510     0.590
summer capacitance a side (pF)  0.204     0.236     netlist, extracted dsm_summer
quantizer offset, static (mV)   0         0         quant
quantizer offset sigma (mV)     5.52      5.52      quant, 5 fixed seeds
offset used by the model (mV)   16.57     16.57     static + 3 sigma
summer gain                     0.891     0.897     summer_tran
==============================  ========  ========  ==============================

The figures come from the model bench in the clean-clone CI run of commit
19d3afb, on the extracted signal path. The capacitances are the MIM devices
that the netlist holds, by the kit's formula at the corner's cap setting;
wiring capacitance is not counted in them but acts in the transistor benches,
which is why ota2's feedback factor is lower than on the schematic (0.229 at
tt). The quant bench resolves the offset in 1 mV steps, so the five samples
read the same at both corners. At -6 dBFS the model's x1 peaks at 0.44 V and
x2 at 0.65 V, well inside both ranges. The model bench took 5.3 minutes at tt
and 5.5 minutes at ss_hot, and the agreement run 5.1 minutes at tt (wall time
of each single-thread run in that CI run, read from its run folder).

7. Plots
--------

The plots below name their runs. Those of the model come from ``make model-
records`` with the parameter files that the model bench wrote at tt and
ss_hot in the clean-clone CI run of commit 19d3afb; doc/model_records.rst
gives their figures.

The sweep's -6 dBFS point (0.501 V peak) reads 88.2 dB at tt and 88.1 dB at
ss_hot, against the model bench's 87.95 and 87.68 dB at 0.500 V, a difference
of the noise draw. The peak SNDR is 88.9 dB at -5 dBFS (tt), -1 dBFS gives
82.8 dB (82.9 dB at ss_hot), and at 0 dBFS the loop overloads (53.1 dB) with
x2 at ota2's measured range. At -1 dBFS x2 peaks at 0.84 V at tt and 0.85 V
at ss_hot, against ranges of 1.31 and 0.99 V. On transistors, 0.9 V DC at
ss_hot takes x2 to 0.74 V (doc/crossings.rst).

.. image:: model_spectrum.png

The model's spectrum at -1 dBFS, tt and ss_hot (model).

.. image:: model_sndr.png

SNDR against input level from -100 to 0 dBFS, tt and ss_hot (model).

.. image:: model_idle_tones.png

Idle tones over small DC inputs, tt (model).

.. image:: opamps.png

DC gain and phase margin of both op-amps over the corners (int1_ac and
int2_ac on the extracted integrators, clean-clone CI run of commit 19d3afb).

.. image:: trim.png

Input offset of the 40 mismatch samples before and after trim (trim, tt,
extracted dsm_int1, clean-clone CI run of commit 19d3afb).

8. Layout
---------

The signal path is drawn in Magic Tcl, one script a block in layout/, with
the kit's device generators and the shared primitives of layout/draw.tcl.
Each drawn block has zero DRC errors (KLayout and Magic) and matches its
schematic in LVS in its own configuration (signoff/dsm_int1.toml,
dsm_int2.toml, dsm_summer.toml, dsm_quant.toml). The table gives each block's
area, from the clean-clone CI run of commit 19d3afb.

==========  ===========  ==============================================
Block       Area (um2)   Matching
==========  ===========  ==============================================
dsm_int1    74900        common-centroid Cs1/Ci1 array, ABBA input pair
dsm_int2    28692        common-centroid Cs2/Ci2 array, ABBA input pair
dsm_summer  4510         common-centroid 1:2:1 row pair, equal tracks
dsm_quant   1257         interdigitated input pair, mirrored halves
==========  ===========  ==============================================

dsm_clkgen, dsm_bias and dsm_trim are not drawn yet and are simulated as
schematics with estimated wire loads.

.. image:: dsm_int1_layout.png

dsm_int1 (layout/dsm_int1.tcl).

.. image:: dsm_int2_layout.png

dsm_int2 (layout/dsm_int2.tcl).

.. image:: dsm_summer_layout.png

dsm_summer (layout/dsm_summer.tcl).

.. image:: dsm_quant_layout.png

dsm_quant (layout/dsm_quant.tcl).
