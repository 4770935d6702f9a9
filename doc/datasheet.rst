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
the clean-clone CI run of signoff/dsm.toml and signoff/dsm_int1.toml.

SNDR_TABLE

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

MODEL_TABLE

7. Plots
--------

PLOTS

8. Layout
---------

dsm_int1 is drawn in Magic Tcl (layout/dsm_int1.tcl). It has zero DRC errors
and matches its schematic in LVS (signoff/dsm_int1.toml).

.. image:: dsm_int1_layout.png
