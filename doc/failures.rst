.. ============================================================
.. failures.rst -- design failures met and their fixes
.. ============================================================

Design failures
===============

Each note gives what failed, its cause and its fix. Figures name the bench
and corner that showed them, all on schematic netlists.

1. First op-amp
---------------

1.1 The first-stage CM loop read as positive feedback (int1_ac, cm1_sign -1).
Cause: the path from the output CM through Ci1 to the virtual grounds, the
tail's output conductance and the first-stage CM formed an inner positive loop
with a gain of 2.65 once the loads were long. Fix: tail at L = 4 um and
1 Mohm of res_high_po from each first-stage output to vss; the inner loop gain
is now 0.14 to 0.47 over the corners.

1.2 The op-amp's in-band input noise was 12 uV rms (.noise, tt). Cause: 1/f
noise of the L = 2 um first-stage loads. Fix: L = 10 um loads and a 100/1
input pair; 4.9 uV at tt and 5.1 uV at ss_hot.

1.3 The first-stage CM loop margin fell to about 50 deg (int1_ac). Cause: the
gate capacitance of L = 16 um loads on the CM loop's node. Fix: L = 10 um
loads; 73 deg.

1.4 The second stage drew 29 to 68 uA instead of 40 uA. Cause: the
first-stage CM missed v1cm by 14 to 23 mV, because the load mirror ratio left
out the trim and resistor currents and the CM pairs had unequal drain
voltages. Fix: a CM diode of 1.18 load fingers, a dummy diode that equalises
the drains, and CM amplifier tails made of main-tail fingers.

1.5 Reset left 36 mV on x1. Cause: the op-amp offset times the first-stage
gain drove current through the output short. Fix: rst also shorts trimp to
trimn; the residue is under 0.15 mV.

2. Second op-amp
----------------

2.1 The first-stage outputs sat 37 mV above v1cm, so the second stage drew
72 uA instead of 30 uA. Cause: the output side of each LVT CM pair drained
straight to vss, and DIBL at L = 0.5 um unbalanced the pairs. Fix: a matching
dummy diode on those drains; the first-stage outputs sit within 2 mV of v1cm.

2.2 The planned PMOS CM-sense pairs had no headroom. Cause: with their gates
at v1cm (0.54 to 0.58 V), pfet_01v8 sources sit near 1.6 V at ss_cold. Fix:
pfet_01v8_lvt pairs, which leave their tail about 0.47 V at ss_cold.

3. Quantizer, bias and trim
---------------------------

3.1 The quantizer flipped at -12 mV with no mismatch (quant, tt). Cause: the
NAND SR latch loaded the StrongARM outputs by an amount that depended on its
state. Fix: isolation inverters between the StrongARM and the latch; the
offset is 0 with no hysteresis.

3.2 The quantizer made wrong decisions at inputs of 0.2 to 1 mV (quant).
Cause: ngspice's default reltol of 1e-3 leaves about 1 mV of numerical error
on nodes near 0.8 V. Fix: the quant bench sets reltol = 1e-5 and vntol = 1e-8.

3.3 In the whole modulator the quantizer took wrong decisions at up to
0.15 V at the summer, and near the threshold it sat metastable for 8 ns
(mod_dc, tt, 288 cycles: 11 wrong decisions; x1 reached 0.76 V against the
ideal loop's 0.30 V). Cause: a strong tail drove the input pair into triode
within 1 ns, before op and on separated, so the latch started from an almost
symmetric state that Newton residue decided, and the summer reset in p2 could
still flip a late decision. Fix: a weak long tail and L = 0.5 um input pair
that stay saturated through the separation, a lock that blocks the latch's
set and reset gates once a full-swing output has set it, and reltol = 3e-4 in
every simulation. A 288-cycle run at tt outside CI then gave 1 wrong
decision, at -1.6 mV, and x1 peaked at 0.33 V.

3.4 The trim LSB moved 13% between corners (trim_dac). Cause: the kit scales
corner and mismatch threshold shifts by a device's total width, so a
many-finger diode did not track its single-finger units. Fix: the reference
diode is made of separate unit instances.

4. Benches and simulation
-------------------------

4.1 int1_ac settled at a false operating point. Cause: an unbounded CMFB
servo drove the control node to 3.4 V and turned on the CMFB switches. Fix: a
servo bounded within 0.3 V of pb and filtered so that it is open at 10 Hz.

4.2 int1_ac latched at ss_cold with the outputs at vdd and the input pair
off, a second stable state of the bench's DC path. Fix: a .nodeset and a
smooth clamp in the DC-path source that is inactive at the working point.

4.3 The margins read wrongly at 85 C (pm_deg 439). Cause: the instance
parameter of a resistor leaves out its temperature coefficient, so the break
resistor's value was wrong. Fix: each break resistor carries 10 uA DC and its
value is read by Ohm's law.

4.4 A 288-cycle mod_dc run took 20 minutes of CPU at tt. Cause: any XSPICE
device in a deck makes ngspice cut trtol from 7 to 1, which tripled the time
steps at every clock edge (10 cycles: 5884 time points against 1528 without
the logic's bridges). Fix: set xtrtol=7 in every simulation, which gives the
analog part the default trtol.

4.5 mod_dc and mod_startup ran their transient twice. Cause: in batch mode
ngspice simulates the deck's .tran again after a .control block that already
ran it. Fix: the control blocks end with quit.

4.6 At reltol 1e-3 the co-simulated logic reported time reversals ("time
reversal in Icarus Shim VPI", 46 in 50 cycles), which void a run. Cause: the
analog solver backed up past a time that the logic had already reached. They
did not occur at reltol 3e-4 in any run of record.
