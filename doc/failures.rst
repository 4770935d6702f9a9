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

1.6 ota1's virtual grounds fell to -0.35 V at tt and -0.45 V at ff_cold
(mod_dc, +0.5 V DC, first cut). Cause: with the Cs1 top plates reset to vss
the virtual-ground common mode sat at 0.9 V - vdd/2, and the bottom-plate
step at each p2d pulled one side below vss. Fix: pfet_01v8_lvt input pair and
the top plates and ota1's reset level at refn; vg_min is +0.12 V at tt and
+0.035 V at ff_cold (mod_dc on the extracted dsm_int1).

1.7 ota1's DC gain fell from 80 dB to 70 dB at tt with the LVT pair
(int1_ac). Cause: the pair's source-drain voltage shrank to 0.25 to 0.55 V
and the LVT device has a lower output resistance at L = 1 um. The row
(60 dB) held at the four sign-off corners with 6.8 dB of margin at ff_cold,
so the pair was left at L = 1 um. It did not hold at ff, 1.98 V and 85 C
(1.8).

1.8 ota1's DC gain was 55.5 dB at ff, 1.98 V and 85 C, against the 60 dB
row (int1_ac, extracted dsm_int1, corner ff_hot of signoff/dsm_int1.toml).
The sign-off corners pair fast transistors with 0 C at 1.98 V, and the
crossing runs put fast, hot transistors only at 1.62 V, so no bench had run
there. Cause: the virtual-ground common mode is refn + 0.9 V - vdd/2, 0.31 V
at 1.98 V, and the fast, hot LVT pair's low threshold put the tail 0.34 V
above it, while the first-stage outputs sit at v1cm. The pair kept 0.16 V of
source-drain voltage and left saturation. Fix: the pair's bodies on vdd
instead of the tail. The body effect raises the pair's threshold most where
vdd minus the tail is largest, which is at high supply with low virtual
grounds. There the pair now keeps 0.37 V and the gain is 69.1 dB (int1_ac
at ff_hot, clean-clone CI run of commit 19d3afb). Over the
twelve crossings of both supply ends and both temperature ends with each
process (make int1-corners) the gain is at least 69.1 dB and the margin at
least 83.1 deg. The cost is tail headroom at ss_cold, 0.40 V against 0.49 V
before, above the 0.3 V row.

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

3.5 At the default reltol the quantizer took decisions of up to 0.3 V at
the summer the wrong way (mod_dc, tt, 60 cycles; a bench of the quantizer
driven by dsm_clkgen reproduced it). Cause: p1b, the StrongARM's clock, rose
about 6 ns after the clk edge, when ngspice's time step had grown to 2 ns, so
the whole evaluation fell inside one implicit step and Newton's iteration
chose the latch's state. The weak keeper of the lock flipped in such a step
too. Fix: the quantizer is clocked by qclk, the clock input buffer's own
inverted copy of clk, which rises within 0.3 ns of the clk edge, where the
steps after the edge are still short. The decision moves from the p1 fall to
the clk fall, which widens the decision window from 5 ns to 16 ns at tt. No
wrong decision above 1 mV remained in 60 cycles at tt and ff_cold at the
default reltol with trtol 20, and reltol 3e-4 was dropped.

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
did not occur at reltol 3e-4 in any run of record. With the quantizer clock
of 3.5 none occurred at the default reltol either (logs of mod_dc and
mod_startup at tt, 288 and 96 cycles).

4.7 A 288-cycle mod_dc run took 8 to 10 minutes of CPU at tt (reltol 3e-4,
trtol 7). Cause: the tight reltol that the quantizer needed (3.3), and the
truncation tolerance. Fix: the quantizer clock of 3.5, the default reltol and
trtol 20; 3.4 minutes at tt on schematic netlists. trtol 20 moved the first
integrator's charge step by under 0.1 mV against trtol 7 and left the
bitstream mean unchanged (mod_dc, tt, 288 cycles). trtol 40 brought back
wrong decisions of 20 to 40 mV and saved 7 %. With the extracted dsm_int1
the run takes 5.9 minutes at tt and 21 minutes at ff_cold, since the layout
splits fingers into separate devices, adds dummies and 654 coupling
capacitors, and ff_cold needs about 14 Newton iterations a time point
against 6 at tt. Raising abstol to 1e-10 and vntol to 1e-5 did not change
the count. The 4-minute target at tt stays open.

4.8 A trim sample took 147 s, then 86 s at the default reltol. Fix: trtol 20
in the offset bench (48 s) and an 8-cycle window in place of 16 (36 s); the
trim figures of the sample moved by under 0.01 mV. On the extracted
dsm_int1 a sample takes 53 s.

4.9 The trim bench's .ic held ota1's CMFB control node at 0.63 V, pb at tt
only. Fix: the trim procedure reads pb from an operating point at each supply
and temperature and sets the .ic from it.

4.10 With every signal-path block drawn, mod_startup took 86 cycles at
ss_cold and 61 at tt, and mod_dc at ss_cold swung x1 to 0.99 V and x2 to
1.41 V (clean-clone CI run). Cause: in some cycles the extracted quantizer's
latch fell back to its old state 2 to 4 ns after deciding, so the reference
DAC took the previous bit. The latch was fully set (q 1.65 V, qb 0 V) when
its lock released the set input, and one implicit time step of up to 0.9 ns
at trtol 20 across that moment put it back. The quantizer alone, and the
modulator at trtol 7, held every decision. Fix: mod_dc and agreement put a
breakpoint every 1 ns over the 4 ns after each clk fall, from a source that
drives only its own resistor; mod_dc at ss_cold then swings x1 to 0.53 V,
and mod_dc at tt takes 3.6 minutes of CPU. Breakpoints every 0.5 ns also
worked but cost 1.5 times the CPU, and every 1.5 ns did not work. The quant
bench now also counts decisions that are not held a quarter period later
(quant_held).

4.11 With the breakpoints, mod_startup still took 54 to 59 cycles at ss_hot.
Cause: ota2's output common mode jumped by up to 14 mV in single cycles at
trtol 20, against a 10 mV settling window, and the jumps came and went with
the time steps (26 cycles without the breakpoints, 59 with them). Fix:
mod_startup runs at trtol 7 (set xtrtol in its control block, since the
configuration's xtrtol overrides a deck's trtol option) and settles in 16,
20, 20 and 17 cycles at tt, ss_hot, ss_cold and ff_cold (clean-clone CI run
of commit 19d3afb), at about 1.6 times the CPU.

4.12 With the pair's bodies on vdd (1.8), int1_ac on the extracted dsm_int1
fell to a false operating point at ss_cold, with the outputs at 1.57 V and
0.06 V across the tail. Cause: the tail .nodeset at the virtual ground plus
0.6 V lay 0.13 V below the new working point. Gmin and source stepping
failed, and ngspice's transient start found the wrong state. At the virtual
ground plus 0.67 V, ss at 1.98 V and 0 C settled at another false point,
with the first-stage outputs below vss. Fix: the nodeset at the virtual
ground plus 0.77 V in int1_ac and int1_range, which converges at all twelve
crossings. Plus 0.72 and 0.82 V also converged at the six corners tried.

4.13 With the pair's bodies on vdd, the model and agreement benches failed
at int1_range (clean-clone CI run of commit a9ce259). Cause: from nodesets
at zero output, the operating point failed at several steps of the output
sweep, and ngspice's transient start then stopped short of DC with the
output near -0.3 V, or failed. Fix: each step is a parameter and a reset, so
that the output nodesets sit at the swept level. The sweep converges at
every step, and ota1's output range reads 1.31 V at tt and 0.99 V at ss_hot
(model bench, clean-clone CI run of commit 19d3afb).

5. Layout of dsm_int1
---------------------

5.1 res_high_po was extracted as res_generic_po. Cause: Magic's full DRC
style, once loaded in the layout script, stays the output style and drops the
resistor implant from the GDS. Fix: the script writes the GDS without running
DRC itself, which signoff runs anyway.

5.2 The centre dummy of the capacitor array had no DC path, and int1_ac's
operating point failed. Fix: it is tied to the dummy ring on metal 4.

5.3 ota1's phase margin reads about 5 deg lower on the extracted layout than
on the schematic (int1_ac, 89.2 against 94.5 deg at tt). Cause: the top-plate
lines on metal 5 add 53 fF between vgp and vgn and 26 fF to the other half's
top plates, which lowers beta by about 7 %. The Cs lines were moved to the
middle of each row, which took vgp to vgn from 92 fF to 53 fF; the margin
stays at least 28 deg above the 55 deg row at every corner that int1_ac
runs (83.1 deg at ff_hot).

5.4 mod_startup at ff_cold took 53 cycles to settle (mod_startup, CI run
on the extracted dsm_int1), against 18 to 22 at the other corners. Cause:
ota1's output common mode moved by -0.018 times x1 (mod_dc, tt), about four
times the schematic's, and wandered 21 mV peak to peak at ff_cold, wider than
the 10 mV settling window. The metal-2 track of the CMFB control node cmc ran
beside x1p alone, 24 fF against 6 fF to x1n, so the sense saw differential
swing as common mode. Fix: the cmc track between the x1p and x1n tracks
(24 fF to each); mod_startup settles in 18 cycles at ff_cold (clean-clone
CI run).

6. Layout of dsm_int2 and dsm_summer
------------------------------------

6.1 The Cs2/Ci2 array failed DRC (capm.11). Cause: metal-3 top-plate lines in
the row gaps ran 0.7 um from the MIM plates, where 1.34 um is needed to
metal 3 of another net. Fix: the lines run in the middle of each gap, and each
bottom plate drops a via onto a metal-2 line under its own row.

6.2 A sense capacitor of ota2's CMFB sat 0.5 um from the x2p trunk (met3.3d,
capm.11). Fix: the sense caps moved out to +-48.5 um and the switch columns to
+-54 um.

6.3 LVS of dsm_int2 found cmc shorted to vdd. Cause: the sense caps' cmc line
and the vdd line of the second-stage loads shared one x position. Fix: the vdd
line moved to +-56 um.

6.4 ota2's phase margin reads about 4 deg lower on the extracted layout than
on the schematic (int2_ac, 82.6 against 86.9 deg at tt). Cause: about 95 fF of
wiring on each virtual ground lowers beta from 0.229 to 0.184. The row holds
55 deg, and the worst corner reads 78.2 deg (ff_cold).

6.5 The extracted summer read 0.872 and 0.852 for the two input signs
(summer_tran, tt), an offset of about 0.75 mV. Cause: the N bank's p2 trunk
ran over its own top-plate reset's drain, 0.18 fF into sumn against 0.08 fF
into sump. Fix: the two top-plate resets are mirrored so that each gate
leaves toward the bus; both couplings are 0.082 fF and the two gains agree
within 0.002.

6.6 The extracted summer's gain was 0.872 against 0.95 on the schematic
(summer_tran, tt). Cause: the top-plate tracks ran the full 60 um, 1.6 um
apart, with 7.6 fF between sump and sumn. Fix: tracks that end just past
their farthest unit, the resets beside the array and narrower risers; 0.891
at tt and 0.884 at ff_cold, against a row of 0.85 to 1. A wider gap between
the tracks made almost no difference.

6.7 The summer's dummy ring failed DRC (met3.3d, m3.3cd, capm.11). Cause: its
drop to vss ran between two bottom dummies, too close to their plates. Fix:
the drop leaves from directly under two bottom dummies.

7. Layout of dsm_quant
----------------------

7.1 The first quantizer layout decided in 2.99 ns at tt (quant, extracted),
against a row of 3 ns at every corner. Cause: dp and op ran on long metal-3
risers through a shared routing channel with qclk beside dp, about 17 fF
between them. Fix: a compact comparator block under the logic rows, with the
set gates beside it and the latch moved toward the axis; 2.18 ns at tt and
2.96 ns at ss_cold. About 5 fF on each of dp and dn and 6 fF on op and on
remain, each fF costing about 0.055 ns, so ss_cold keeps only 42 ps of
margin. A metal-3 bypass of the drain column, a gate line stepped away from
the drain column and metal 4 for the dp run were each tried and gave no gain.

7.2 The guard rings failed metal-1 width and contact spacing at their
corners. Cause: contact rows drawn at full length on two sides of a corner.
Fix: side rows at half length, on the sides that are joined only.

7.3 A metal-2 notch appeared at the L = 0.5 um keeper device MK7. Cause: its
column via pad sat under 0.14 um from a jog. Fix: full-height metal-2 steps
onto the lanes.
