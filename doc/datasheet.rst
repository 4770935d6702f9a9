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

Full scale is the reference difference, 1.0 V differential peak. A code c on
trim[4:0] moves the input offset by about (16 - c) mV.

3. Operating conditions
-----------------------

The modulator is specified and signed off over the conditions below.

==========================  ==========================================
Condition                   Range
==========================  ==========================================
supply vdd                  1.62 to 1.98 V
temperature                 0 to 85 C
process corners             tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
                            ss_cold (1.62 V, 0 C), ff_cold (1.98 V, 0 C)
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
benches at that corner, "extracted" is the drawn dsm_int1 with every other
block on its schematic, "schematic" is schematic netlists only. The runs are
the clean-clone CI runs of signoff/dsm.toml and signoff/dsm_int1.toml on
commits e16d4a5 and 3a21a92, which gave the same figures.

=============================================  ===========  ==========  ========  ========  ========  ========
Figure (limit)                                 Bench        Netlist     tt        ss_hot    ss_cold   ff_cold
=============================================  ===========  ==========  ========  ========  ========  ========
SNDR, -6 dBFS 1 kHz (>= 80 at ss_hot, dB)      model        model       87.85     87.99
x1 RMS, model against dsm_top (<= 10 %)        agreement    extracted   2.95
bitstream mean error, +0.5 V DC (<= 1 %)       mod_dc       extracted   0.170     0.218     0.194     0.170
power (<= 1.5 mW at tt)                        mod_dc       extracted   0.500
start-up (<= 32 cycles)                        mod_startup  extracted   16        19        20        18
ota1 DC gain (>= 60 dB)                        int1_ac      extracted   69.7      70.2      71.1      66.8
ota1 phase margin (>= 55 deg)                  int1_ac      extracted   88.7      94.1      96.7      84.1
ota1 CM loop phase margin (>= 45 deg)          int1_ac      extracted   86.2      87.3      84.8      85.5
ota2 DC gain (>= 60 dB)                        int2_ac      schematic   77.8      75.9      78.5      78.4
ota2 phase margin (>= 55 deg)                  int2_ac      schematic   86.6      91.8      88.0      82.0
ota2 CM loop phase margin (>= 45 deg)          int2_ac      schematic   107.2     108.1     106.4     106.7
offset after trim, worst of 40 (<= 1.5 mV)     trim         extracted   0.596
offset before trim, sigma of 40 (mV)           trim         extracted   1.905
trimmed offset drift, supply (mV)              trim         extracted   0.182
trimmed offset drift, temperature (mV)         trim         extracted   0.225
logic testbench failures (0)                   logic_bench  RTL         0
unknown outputs after reset (0)                logic_reset  RTL         0
routing violations (0)                         logic_flow   sky130hd    0
setup slack, slow and fast (>= 0 ns)           logic_flow   sky130hd    240.27
hold slack, slow and fast (>= 0 ns)            logic_flow   sky130hd    0.239
=============================================  ===========  ==========  ========  ========  ========  ========

The trim and mismatch figures are at tt only, and the logic figures at no
process corner (the flow times its own slow and fast sky130hd corners with a
5 % derate). ota1's input noise from 94 Hz to 4 kHz, an estimate from .noise
in the integrating phase, is 3.80, 3.90, 3.74 and 3.62 uV rms at the four
corners (int1_ac, extracted).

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
ota1 DC gain (dB)               69.7      70.2      int1_ac
ota1 feedback factor            0.651     0.655     int1_ac
ota1 loop unity gain (MHz)      12.06     11.21     int1_ac
ota1 white noise (nV/rtHz)      15.7      17.1      int1_ac, .noise at 100 kHz
ota1 1/f noise at 1 kHz         61.9      63.3      int1_ac, .noise at 1 kHz
(nV/rtHz)
ota1 slew rate (V/us)           28.7      22.3      int1_step
ota1 settling tau (ns)          12.5      15.9      int1_step
integrating window (ns)         236.6     232.5     int1_step
ota2 DC gain (dB)               77.8      75.9      int2_ac
ota2 feedback factor            0.229     0.164     int2_ac
ota2 white noise (nV/rtHz)      29.5      22.0      int2_ac
ota2 slew rate (V/us)           50.3      32.5      int2_step
ota2 settling tau (ns)          7.11      10.66     int2_step
Cs1 / Ci1 a side (pF)           1.022 /   1.156 /   netlist, extracted dsm_int1
                                3.406     3.853
Cs2 / Ci2 a side (pF)           0.357 /   0.413 /   netlist
                                0.510     0.590
summer capacitance a side (pF)  0.204     0.236     netlist
quantizer offset, static (mV)   0         0         quant
quantizer offset sigma (mV)     2.41      2.41      quant, 5 fixed seeds
offset used by the model (mV)   7.22      7.22      static + 3 sigma
summer gain                     0.936     0.936     summer_tran
==============================  ========  ========  ==============================

The quant bench resolves the offset in 1 mV steps, so the five samples read
the same at both corners. The op-amps' output ranges (0.6 V and 0.9 V
differential) are the plan's swing budgets, since no bench measures a clipping
level. At -6 dBFS the model's x1 peaks at 0.44 V and x2 at 0.61 V. In the
clean-clone CI run of commit e16d4a5 the model bench took 4.2 minutes at tt
and at ss_hot (most of it in the block benches, the five quantizer mismatch
runs among them), and the agreement run 5.7 minutes at tt, of which about 4.5
minutes are the transistor run of dsm_top (wall time of each single-thread
run, read from its run folder).

7. Plots
--------

The plots below name their runs. Those of the model come from ``make model-
records`` with the parameter files that the model bench wrote at tt and ss_hot
in the clean-clone CI run of commit e16d4a5; doc/model_records.rst gives their
figures.

The sweep's -6 dBFS point (0.501 V peak) reads 88.1 dB at tt and 88.0 dB at
ss_hot, against the model bench's 87.85 and 87.99 dB at 0.500 V, a difference
of the noise draw. The peak SNDR is 88.8 dB at -5 dBFS (tt), -1 dBFS gives
82.9 dB, and at 0 dBFS the loop overloads (52.5 dB) with x2 at the model's
0.9 V limit. At -1 dBFS x2 reaches 0.84 to 0.86 V differential, close to
ota2's planned range of 0.45 V a side, which no transistor run checks at that
level.

.. image:: model_spectrum.png

The model's spectrum at -1 dBFS, tt and ss_hot (model).

.. image:: model_sndr.png

SNDR against input level from -100 to 0 dBFS, tt and ss_hot (model).

.. image:: model_idle_tones.png

Idle tones over small DC inputs, tt (model).

.. image:: opamps.png

DC gain and phase margin of both op-amps over the corners (int1_ac on the
extracted dsm_int1, int2_ac on the schematic, clean-clone CI run of commit
e16d4a5).

.. image:: trim.png

Input offset of the 40 mismatch samples before and after trim (trim, tt,
extracted, clean-clone CI run of commit e16d4a5).

8. Layout
---------

dsm_int1 is drawn in Magic Tcl (layout/dsm_int1.tcl). It has zero DRC errors
and matches its schematic in LVS (signoff/dsm_int1.toml).

.. image:: dsm_int1_layout.png
