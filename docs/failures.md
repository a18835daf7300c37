# Design failures

Each entry gives the symptom, the cause and the fix, in the order they were met.

## Stage-1 outputs collapsed to 0.15 V
Symptom: in the first core transient the stage-1 outputs sat at 0.15 V, the second stage was off
and vap rose to 0.75 V with the CMFB at its rail.
Cause: the local common-mode loop steered only 15% of the stage-1 load, and its 10 uA sense diode
was already at full current. The fixed loads, biased from a diode at 0.57 V Vsd, give 30% less
current at their real 0.27 V Vsd, so the loop ran out of range.
Fix: a quarter of the load is steered (0 to 50 uA a side), the sense diode carries 5 uA at balance,
and the fixed load is sized for its working Vsd (25 um). The stage-1 CM now sits within 5 mV of its
reference at tt.

## PMOS cascode bias put the stage-1 load in triode
Symptom: with the cascode gate from a 0.5/2 um diode the load devices had 0.15 V Vsd.
Cause: the bias diode's Vsg (0.95 V at 5 uA) was far from the 0.85 V that leaves the load 0.3 V.
Fix: a 0.35/1 um diode, vbcp 0.34 V at tt.

## vap common mode 55 mV low
Symptom: the SC CMFB settled vap at 0.545 V, not VCM.
Cause: the CMFB reference is a narrow replica (0.78 um) of the stage-2 PMOS, whose fingers are 6 um
wide. The narrow-width shift of the threshold made the replica's Vsg 33 mV too small, and the SC
loop turns that error one to one into vap's common mode.
Fix: the replica was resized for the shift (0.7 um). Matching finger widths is the lasting fix and
is still open.

## Loop bench operating point was a pseudo-transient one
Symptom: every operating point of the loop bench ended in "Transient op started", and the DC level
given to vcmfb through its filter was wrong in the E configuration.
Cause: the open Cc and HOLDC plates have no DC path, so Newton failed; the pseudo-transient never
charged the 1 mF filter of the vcmfb level.
Fix: .option rshunt=1e12 in the small-signal benches, so the operating point converges directly.

## Loop gain read as positive feedback below 1 MHz
Symptom: the common-mode loop in the E configuration read -40 at 1 MHz.
Cause: a switched-capacitor loop has no DC path, and in E a second common-mode path through the
feedback caps turns the low-frequency phase past 180 degrees. Only the crossing decides the margin.
Fix: the measurement takes the phase at the unity crossing in (-360, 0] degrees and no longer asks
for a positive real gain at the first frequency.

## Arm latch reset folded into its gate (sequencer)
Symptom: a wake-up edge of the detector could fire LS before PHI2.
Cause: an `always_latch` with reset came out of synthesis as a plain latch with the reset folded
into GATE and D, which raced when PHI1 fell.
Fix: the arm latch is the kit's sg13g2_dlhrq_1, with a true asynchronous reset.

## Detector to LS took 0.45 ns (sequencer)
Symptom: the path zcd to LS went through an xnor, an and, a flop's clock-to-Q and two gates.
Cause: LS was taken from the flop that holds it.
Fix: the crossing drives LS directly through an a22oi and a nand2; the flop only holds it. 0.155 ns
at tt, 0.25 ns at ss.

## LS to COMP took 0.55 ns (sequencer)
Symptom: over the 0.4 ns allowed between LS and D.
Cause: sg13g2_dlygate4sd3_1 is slower than the plan assumed.
Fix: sg13g2_dlygate4sd2_1, 0.35 ns at tt (0.24 to 0.55 ns over the corners).

## Unknown outputs after reset in Icarus (sequencer bench)
Symptom: reset_unknowns = 699.
Cause: a reset assigned at declaration gives no negative edge, so the asynchronous-reset flops stayed X.
Fix: the bench starts rst_n at X and drives it low at 10 ps.

## Detector bias kicked at enable
Symptom: the detector's bias line jumped 47 mV when its tails were enabled and took about 50 ns to
recover, so tail currents ran 50% high and early delays looked better than they are.
Cause: the long-channel tail mirrors release channel charge onto the bias gate when their drains
rise from 0 V, and a 10 uA diode restores it slowly.
Fix: MOS-capacitor dummies on the bias line whose source and drain take the inverted enables, so
they return the same charge.

## Detector hysteresis read on a ramp was only delay
Symptom: 2.4 mV of hysteresis on a 2 mV/ns triangle, 0.7 mV at 0.5 mV/ns and none in DC sweeps.
Cause: the comparator pair ran in triode under its small, clamped loads and had no bistable state.
Fix: an output-steered current into the third preamplifier's load; hysteresis is measured by DC
sweeps in both directions.

## Detector offset from unequal output loads
Symptom: -4.5 mV of systematic offset on an early sizing.
Cause: the two output-stage devices had different widths, so the comparator nodes were loaded
unequally.
Fix: equal widths.

## Residue read 0.7% high on the next stage's capacitor
Symptom: the first whole-stage residue run gave errors proportional to the residue, +2.9 mV at +FS.
Cause: the bench's next stage sampled through a transmission gate onto a grounded capacitor, so the
gate's signal-dependent channel charge landed on the sample.
Fix: the next stage is bottom-plate sampled as a real one is: its bottom plates leave VCM at phi2n
(22.0 ns), before its top-plate switch and the stage's PHI2 open, and the residue is read across
the capacitor.

## Two stages in one deck had no operating point
Symptom: the held bench stopped at the first time point ("timestep too small").
Cause: with two stages of latches, floating plates and an SC CMFB, Newton, gmin and source stepping
all fail, and the pseudo-transient start failed too.
Fix: the whole-stage benches ramp the supplies and IREF from zero, so the operating point is the
trivial one and every latch powers up as it would on the chip; the first conversion is a warm-up.

## Benches stopped at their time-out under load
Symptom: settle, held and startup gave no value after 10 to 15 minutes with eight runs at once.
Cause: a whole-stage conversion takes about 1.3 CPU minutes (the sequencer alone is about 650 PSP
transistors), and the minutes of a bench is its time-out.
Fix: time-outs set from the measured CPU time with room for a loaded machine, and fewer warm-up
conversions.

## Sub-ADC decision depended on the previous one
Symptom: about 1.5 mV of hysteresis, then of anti-hysteresis, in the thresholds.
Cause: NAND SR latches fed straight from the StrongARM outputs loaded the two sides unequally,
depending on their state.
Fix: an inverter on each StrongARM output, then NOR SR latches.

## Sub-ADC thresholds pulled by kickback
Symptom: thresholds moved by 2 to more than 5 mV with the tap capacitance.
Cause: the input pair and the reference pair were kicked to different common modes.
Fix: a tail for each pair, and tap caps that match the tap kick to the input kick.

## Sub-ADC threshold memory after large inputs
Symptom: a threshold moved after a large input.
Cause: with precharge in PHI2 the floating tail node charged to the previous input's gate level.
Fix: precharge only while PHI1E is high and hold the decision through PHI2.

## Sub-ADC series-capacitor thresholds
Symptom: decisions flipped at a few mV and thresholds moved by more than 5 mV.
Cause: the floating gates' own kickback acted as negative feedback on the decision.
Fix: dropped; the gates sit directly on the inputs and the ladder taps.

## Sub-ADC outputs stuck at mid-rail
Symptom: both outputs at mid-rail and wrong decisions.
Cause: the precharge release came 0.3 ns late from a heavily loaded NOR2 and fought the tail.
Fix: one inverter from PHI1E drives the tails and precharge; the window switch sits in series in
each tail.

## Sub-ADC decision of 1.6 ns at ss_cold
Symptom: over the 1.2 ns budget.
Fix: direction selected on the strobe results and latched once, input devices 16/0.25 um instead of
4/0.5 um, latch devices at L = 0.18 um and a wider window device: 1.05 ns.

## Start-up figure passed a stage that never came right
Symptom: at ss_cold and ss_hot the startup bench printed 10 conversions, inside the limit of 10,
although every conversion was wrong.
Cause: the measurement printed one more than the conversions simulated when the last one was
wrong, and the bench simulates nine.
Fix: the measurement now fails with a message when the residue is still wrong at the end; a test
covers it.

## Slow corners: loop unstable, stage misconverts
Symptom: at ss_cold the D-phase margin reads -43.6 deg and 12 of 13 conversions are faulty; at
ss_hot 39.8 deg and 7 faulty.
Cause: not found yet. The telescopic stage 1 has about 0.1 to 0.2 V of headroom per device at
1.08 V, and its local CM loop and the cascode biases were set at tt only.
Fix: open, listed in signoff/pending.

## Bootstrapped switches had no defined gate in the small-signal benches
Symptom: the loop and noise benches saw the core's switches with whatever gate a bootstrap left at
DC.
Cause: a bootstrapped gate rides a capacitor's charge, which an operating point does not know.
Fix: the core holds only the switch devices with their gates as ports; the bootstrap drivers sit in
the switch network, and the small-signal benches drive each closed gate at a fixed boost over the
node it passes.

## Stage 1 stuck low at ss_cold
Symptom: the stage-1 outputs sat at 0.17 V in the loop bench's operating point.
Cause: the fixed loads lost current at 0.2 V of Vsd, and the local CM loop steered too little to
make it up.
Fix: an 80 uA fixed load, a 7.5x steered mirror and 4 um sense pairs.

## Stage-2 current 365 to 573 uA
Symptom: the second stage drew up to 2.5 times its budget over corners.
Cause: the narrow replica that sets the stage-1 CM level is weaker than the wide stage-2 device.
Fix: stage 2 resized against the replica (14/0.5 um), 230 uA at tt.

## Stage-1 CM loop rang in estimation
Symptom: with Cc open the stage-1 CM loop had 18 deg of margin at tt and -5 deg at ff_cold.
Cause: without Cc nothing made the stage-1 nodes the CM loop's dominant pole.
Fix: 0.2 pF on each stage-1 output and longer pair and stage-2 devices; 87 to 115 deg.

## Output noise integrated to 100 GHz
Symptom: 369 uV, most of it from switch resistances.
Cause: .noise at the output pins integrates each switch's RC tail far past what the next stage
can take in.
Fix: the noise bench reads the noise across the next stage's sampling capacitor, behind its
sampling switch, which is what that stage freezes (its own switch's kT/C excluded); the full-band
figure at the pins is still printed as wide_noise_uv.

## Mid-rail transmission gates at 1.08 V
Symptom: 3 to 7 kohm near 0.6 V at ss_cold; the stage misconverted at ss_cold with final levels
of 0.25 V.
Cause: at 1.08 V neither device of a gate at mid-rail has much overdrive.
Fix: NMOS switches with bootstrapped gates (Vgs 0.83 to 0.9 of VDD) on every mid-rail node,
55 to 400 ohm at ss_cold.

## Detector enable slow under its real load
Symptom: en_zcd reached only 0.65 V 1 ns after PHI1E fell.
Cause: a size-1 gate drove the detector's tail-switch gates.
Fix: kit output buffers on en_zcd and en1.

## The detector turned off by the edge it made
Symptom: by reading, LS held only if a flop's clock-to-Q beat the detector's own turn-off.
Cause: en_zcd followed LS, so the crossing became a pulse.
Fix: the crossing is held in a kit latch set by fire, and en_zcd follows the held state; the fire
pulse outlasts the latch's set time by 3.5 to 5 times at every corner.

## Whole-stage operating point fell back to a transient one at ss_cold
Symptom: "Transient op started" in the settle deck at ss_cold.
Cause: with the supplies at 0 V, nodes inside the sub-ADC and the bootstraps carry no current,
so the matrix is singular and gmin and source stepping fail.
Fix: .option rshunt=1e12 in the bench frame; the tt residue moved by 0.2 uV.

## Residue read after the next stage let go of its charge
Symptom: 2.50 mV of residue error at tt, proportional to the residue.
Cause: the bench read the next stage's capacitor after its input-side switch had opened, so that
switch's channel charge was in the figure.
Fix: the next stage opens its summing side at 22.0 ns and its input side at 22.2 ns, and the
residue is read between the two edges; 0.37 to 0.55 mV at tt.

## Drawn core settled 1.1 ns later than its schematic
Symptom: with the extracted core the settle bench gave 19.0 ns at tt against 17.9 ns.
Cause: the channel-routed layout put 130 fF of wiring on each stage-1 output and 110 fF on vap
and van, which slowed the estimation phase.
Fix: stage-1 caps moved next to the spine, and the stage-1 outputs, summing nodes and vap/van
routed beside quiet lines; 92 to 96 fF on the stage-1 outputs.

## Mirrored core's amplifier outputs over the wiring aim
Symptom: the core redrawn mirrored about one axis extracted 53.4 fF on vap and on van (aim 50 fF,
W6), 7.1 fF of it between them, and 40.6 fF on s1p and s1n with 5.5 fF between them.
Cause: each PHI1 reset switch's two stripes rose side by side on Metal2, one to each half's output,
which had a track and a crossover in the other half for that switch alone; the E and CLS switches'
vap stripes rose between vout's and the CLS plate's to a channel-4 track; the HOLDC plate's column
came down 0.85 um from Cc's bottom plate.
Fix: each reset switch part's far stripe joins the other half's part under its row, so no output has
a track in the other half; the E and CLS switches' vap stripes join under row D onto vap's column;
the HOLDC column 8 um outside Cc. 43.9 and 44.0 fF on vap and van (4.2 between them), 38.4 fF on
s1p and s1n (4.2), halves within 0.4%.

## LVS refused the drawn core's schematic
Symptom: LVS stopped on ideal elements in the core's schematic.
Cause: the estimated wire capacitors stayed in the drawn block's schematic.
Fix: they were removed; the extraction supplies the wiring.

## Metal3 notch between via pads
Symptom: 12 Metal3 spacing errors along the first channel track.
Cause: 0.3 um via pads on a 0.2 um track, 0.68 um apart, left 0.18 um notches.
Fix: channel tracks 0.3 um wide.

## Common-mode loop of the drawn core rang in estimation
Symptom: with the extracted core the E-phase common-mode margin fell to 13 deg at ff_cold and
46 deg at tt (93 deg on the schematic).
Cause: the long Metal4 spine columns and channel tracks put vap and van beside the stage-1 CM
loop's control lines (cmg, cmx, 3 fF each) and the tail bias (vbn, 5 fF); each coupling closes a
positive common-mode loop around both stages.
Fix: the spine pitch doubled to 1.8 um, and the columns and tracks ordered so that the outputs sit
only beside supply, reference and output lines; 63 deg at ff_cold, 79 deg at tt.

## Loop bench read the switch network's switches open
Symptom: pm_dm of 48 to 54 deg at ss_cold and a noise estimate of 1184 uV there.
Cause: the switch network's bootstrapped gates hold no charge in an operating point, so the flip
and DAC switches sat at about 0.35 V of Vgs in the loop and noise benches.
Fix: the small-signal frame sets each closed bootstrapped gate in the switch network at its boost
over the node it passes, as it does for the core's gates; 77 to 79 deg and 188 to 248 uV.

## Sub-ADC kickback sampled with the input
Symptom: a D-signed residue error of 0.7 mV at tt and 1.2 to 1.6 mV at ff_cold.
Cause: the latches strobed one inverter after PHI1E, while the top-plate switch was still closing.
Fix: the strobe waits a kit delay cell (decision 0.84 ns from PHI1E at tt, 1.53 ns at ss_cold,
inside the 2 ns before PHI2).

## Next stage of the benches lagged at ss_cold
Symptom: six faulty conversions at ss_cold with the stage's own output within 0.7 mV.
Cause: the benches' next stage sampled through transmission gates at mid-rail, a 5 ns time
constant on 0.5 pF at 1.08 V and -20 C.
Fix: its switches are bootstrapped NMOS, as this stage's own.

## A late timeout LS went uncounted
Symptom: at ss_hot a conversion whose LS came from the timeout was not counted as a fault.
Cause: the measurement took an LS as the timeout's only within 0.5 ns of its clock edge, and the
forced LS came 0.64 ns after it.
Fix: any LS at or after the timeout's clock edge counts; a test covers both sides.

## Device-level headroom print failed on the extracted core
Symptom: the loop bench stopped on "no such device" once the core was extracted.
Cause: the extraction renames devices, and the headroom print read each device's Vds and Vdsat.
Fix: the print moved to a bench of its own, run on the schematic by `make headroom`; the
extraction adds capacitance only, so the operating point is the same.

## Gain error of +0.45 % that no settling time removes
Symptom: the interstage gain is 0.3 to 0.45 % high at tt with no mismatch; a damped phase 30 ns
longer leaves the error where it is (runs/gain_error.md, run L).
Cause: the output node floats from the instant E opens, so it keeps the charge of an output that
has run 25 mV past its target (0.47 ns of detector and LS delay on the E ramp); the damped phase
corrects that charge only through the CLS cap's share of the node and A0 beta of about 110. The
run-past grows with the step, so the error is a gain error.
Tried: a 2 pF CLS cap halves it but misses the settle row at ss_hot (20.8 ns); more stage-2
gain makes the E ramp faster and the error larger.
Fix: gain from output resistance instead of gm: a cascoded stage-2 NMOS, 0.6 um stage-2 PMOS
sources, a cross-coupled pair against the input pair's output conductance, and an E enable one gate
from LS. A0 beta is 318 to 642 over the corners (loop bench, 2026-12-25); the nominal gain error is
+0.05 % and 30 samples span -0.075 to +0.135 % at 3 sigma (runs/gain_error.md).

## Whole-stage benches cost more than the CI budget
Symptom: two clean-clone CI runs with the same circuits took 195 and 218 core-minutes of benches
against a budget of 200, with the model and the flow still to come; the mismatch bench alone was
105 (30 samples of three conversions).
Cause: a whole-stage conversion costs about 70 s of one core, and each bench needs a warm-up
conversion after the supply ramp: neither a start from a full-supply operating point nor a warm-up
cut to the amplification phase gives a valid first conversion (the switched-capacitor CMFB and the
detector need a whole cycle).
Fix: the mismatch and start-up decks run at reltol 1e-3, where their figures match the 1e-4 runs
(30-sample span within 0.013 %, start-up counts equal); the residue deck stays at 1e-4, since on a
full-scale step the detector's edge moves 0.4 ns at 1e-3 (runs/ci_cost.md).

## Start-up from zero state moves the second conversion
Symptom: at ss_cold the settle, residue and start-up decks take their operating point from
ngspice's transient fallback (the review's V10).
Cause: read then as a failure on a trivial operating point; the frame's references, common modes
and inputs in fact sat at their levels while the supplies were at 0 V (see the next note).
Tried: the start-up deck with `uic` (no operating point, every node from 0 V) reaches no fallback at
any corner and counts 1 conversion everywhere, but the second conversion's error at tt grows from
-0.39 to -1.15 mV: floating plates start uncharged instead of at their leakage levels, and the
CMFB's error halves only each cycle. The benches that read from the second conversion would move,
so it was not adopted (`signoff sim signoff/valset.toml startup --corner tt,ss_hot,ss_cold,ff_cold`
with the deck's tran given `uic`, 2026-12-24). V10 stays open.

## Model's settling 41 % slow at ff_cold
Symptom: the model bench gives settle_ns 11.00 ns at ff_cold against the transistors' 7.79 ns
(gap 41 %), while tt, ss_hot and ss_cold lie within 0.9 to 13.1 %.
Cause: the model's estimation phase is the small-signal two-pole loop capped by a slew rate. On the
transistors at ff_cold the flip lifts the summing node's common mode by 93 mV, the stage-1
differential output clips lopsided at -0.23 V, and the second stage drives that clipped swing into
the output at 0.16 V/ns: LS comes later (3.35 against 2.51 ns) with 17 mV of overshoot against the
model's 69 mV. After D the CMFB's drift moves the output for about 15 ns.
Fix: open. Three recorded attempts (runs/model_agreement.md) change neither gap enough; the clipped
stage-1 swing and the CMFB's excursion each need a block simulation of their own before they can
enter the model. The row stays pending.

## Sequencer flow stopped in the power grid, placement and timing repair
Symptom: the stock flow stopped on PDN-0185 (insufficient width), then IFP-0028 (core origin off
the row grid, one row lost), RSZ-3006 on net clr_n, and judged hold at the fast corner with slow
delays up to the clock gate.
Cause: the stock grid's top-metal straps need 53.6 um of core each way; the core's y origin was not
on the 3.78 um row grid; clr_n's fanout of 9 exceeds the Liberty limit of 8 and the resizer cannot
split a net at a do-not-touch latch; a generated clock on the clock gate's output mixes the two
corners' latencies in one session.
Fix: a 57.6 x 56.7 um core at (17.28, 18.90); the two latches left unmarked (a final check
confirms their kit cells survive); no generated clock, CLK320 passes through the gate; the timing
repair after the clock tree runs with set_propagated_clock (flow/post_cts.tcl).

## Logic bench read an unknown field as a number
Symptom: a case line holding `x` passed the bench's check of the generated case file.
Cause: `$sscanf %d` reads `x` into an integer field.
Fix: four-state fields and `$isunknown` on each; a missing, short or garbled case file counts as
failures. The bench now prints its figures and exits 0 on misses, so a planted fault shows as a
figure and not a crash; `make test` checks both figures itself.

## Datasheet plot named the wrong corner; the dense residue run timed out
Symptom: a settle plot's footer said "ss" for ss_hot; a 40-input convert run was stopped by the
bench's 30-minute time-out.
Cause: a run's deck names only the process; 40 conversions take more than 30 minutes at tt.
Fix: the corner is read from the run folder and checked against the deck; `make residue-dense`
converts 23 inputs (about 27 minutes).

## References on an unpowered stage
Symptom: at ss_cold the settle, residue and start-up decks still took their operating point from
ngspice's transient fallback after the 1 Tohm shunt.
Cause: the supplies ramp from 0 V, but the frame's references (0.4 to 0.8 V), common modes and
inputs were at their levels at t = 0, so pins of an unpowered stage forward-biased its wells and
the operating point was not a trivial one.
Fix: references, common modes and inputs ramp with the supplies (benches/frame.inc); the settle
deck at ss_cold then needs no stepping at all (`signoff sim signoff/valset.toml settle --corner
ss_cold --schematic`, 2026-12-25).
The model bench writes its own whole-stage step deck (model/bench.py) and kept the old input
sources: it still fell back at ss_cold in the clean-clone CI run of b17d8f1. Its inputs ramp too
since 7f20e57, and the CI run of 240659d has no fallback in any log.

## Output common mode not held by a replica-referenced CMFB
Symptom: with a CMFB sensing vap against a reference line from a stage-2 replica, vout's common
mode sat 128 mV above VCM in D at tt.
Cause: the replica was sized for the 36/0.3 um stage-2 PMOS sources; the new core's 72/0.6 um
devices need another gate level, and the sense on vap leaves the CLS cap's CM charge uncorrected.
Tried next: a PHI1-refreshed loop on the island, which settled too slowly to matter within D.
Fix: sense caps on vout itself and a PHI1 zero that diode-connects the stage-2 PMOS sources, so
the stage-2 devices are their own replica. It reaches 55 to 104 mV at the corners, not the 20 mV
aimed at (next note).

## Output common mode moves with the stage-1 level between PHI1 and D
Symptom: vout's CM at 21.9 ns is +55 mV at tt, -79 at ss_hot, -95 at ss_cold and +104 at ff_cold
with 150 fF sense caps, and +37, -62, -86 and +55 mV with 300 fF (settle bench, extracted core,
2026-12-25).
Cause: the PHI1 zero holds only if stage 2 needs the same PMOS gate level in D; the stage-1 common
mode is 11 mV lower in D at tt, stage 2's 1.7 mS turns that into 19 uA, and the sense divider
(k = 0.32) multiplies the gate change needed by three at vout. The Cc switch's charge at COMP's
fall pulls the stage-1 CM down 108 mV at the start of E, and the CM error that E builds is frozen
on the island at LS.
Tried: 300 fF sense caps (kept, for the CM loop's margin: next note); a stage-1 CM loop three
times stronger (-13 mV at tt, but E ran 90 mV past its target, which is the gain error's cause).
Fix: open (runs/vout_cm.md): a stage-1 level that is the same in PHI1 and D, or gain ahead of the
sense divider with the PMOS gates buffered.

## A faster stage-1 CM loop sped up E
Symptom: with the local CM loop three times stronger, the full-scale step ran 90 mV past its target
at E-open instead of 25 mV (settle bench, tt, scratch copy, 2026-12-25).
Cause: not traced. A likely reading, not checked in the waveforms: E is no longer slowed by the
stage-1 CM dip that the Cc switch's charge makes, so stage 2 slews at its full current.
Fix: not adopted; the core keeps its 5 uA local loop.

## CM loop of E with 40 degrees at a crossing
Symptom: `make crossings` (2026-12-25) read pm_cm 40.3 deg at ss 1.32 V -20 C (cm_e), under the
row's 45, and 46.7 deg at ss_cold inside CI's corners.
Cause: with 150 fF sense caps the CMFB's divider k is 0.32, and a positive CM path runs beside it:
vout's CM moves the summing nodes' CM through Cf, the tail's output conductance turns that into
stage-1 current, and stage 2 returns it to vout with the stage-1 node's lag.
Fix: 300 fF sense caps (k 0.49), which make the CMFB's own path the stronger: pm_cm 55.5 to 76.5
deg at CI's corners and 52.6 to 91.5 at the crossings (loop bench, 2026-12-25).

## Loop bench's low-frequency sweep read a railed stage
Symptom: at the crossings ss 1.32 V -20 C and ff 1.08 V 85 C the loop bench stopped: "the loop
gain moves by 210 %" and 56 % over 1 to 10 kHz; with 300 fF sense caps the same deck read A0 as
-39.6 dB as if flat.
Cause: two. The sweep's bias-only resistors are 10 Gohm, and leakage through them took the summing
nodes to 0.25 V, so the operating point was a railed stage (vap at 0 V, the CLS divider read as 1.75
and 307). At ff 85 C the floating output island leaks through its off switches, which puts a
high-pass corner of the CLS divider at about 2 kHz, inside the sweep.
Fix: 1 MH inductors pin the summing nodes to VCMI at DC and are open in every sweep; A0 beta is
taken as T over the CLS divider at each frequency, where the island's corner cancels; the
measurement fails when the divider is outside 0 to 1 or A0 under one (tests in
tests/test_measure.py). Inductors on the output as well were tried first: in E the output is
joined to vap, the short to VCM fought the CMFB servo, starved the stage-2 PMOS sources and read
pm_cm 39 deg at ff_cold; the output keeps its resistors. A0 at tt reads 64.2 dB with the summing nodes at VCMI, against 68.3 dB
read before at the leakage-shifted point.

## Headroom print missed the new stage-2 cascode
Symptom: after the stage-2 NMOS was cascoded, `make headroom` still listed only the devices of the
first cut, and its least figure at ss_hot fell to 47.9 mV (55.5 before), under the 50 mV aim.
Cause: the bench names each stacked device by hand; XM4 was not added with it. The least figure
is the steered stage-1 load XMka, whose 10/0.5 um carries 30 uA at a higher Vdsat than the fixed
load beside it.
Fix: XM4 is in the print (74.7 mV or more). XMka is left as drawn: the aim stays open in
docs/review.md (V3).

## Settle bench's island caps typed apart from the netlist
Symptom: after the CMFB's sense caps went from 150 to 300 fF, ls_charge_pct read -2.4 to -4.2 %
until benches/measure.py's CSO was changed by hand.
Cause: the island charge counts nominal caps typed in the measurement.
Fix: a test (tests/test_measure.py) compares each typed cap with the one drawn in the IP and the
bench frame, within 2 %.

## More mismatch samples take LS from the timeout
Symptom: in the clean-clone CI run of 240659d, 3 of the mismatch deck's 60 conversions at tt
(samples 9, 26 and 30, all at |vin| = 0.084 V) got LS from the timeout at 11.4 ns; nominal never
does. The earlier core had 1 of 60.
Cause: the detector's offset and the overdrive it needs exceed the undershoot that E leaves at the
crossing in those samples (the review's W7). The smaller run-past that the loop-gain work sought
also means less undershoot to fire on; this reading was not checked in those samples' waveforms.
Fix: offset storage in the detector from its enable (PHI1E falling) to PHI2 rising, while the
summing nodes hold their sampled charge (next notes, runs/zcd.md): 0 of 60 conversions take LS from
the timeout in the branch's mismatch run at tt, LS at most 5.1 ns after PHI2.

## Detector offset beyond E's undershoot (W7)
Symptom: under mismatch the zcd bench found no trip point within its +-4 mV sweeps in 10 of 10
samples at tt.
Cause: the first pair's 4.5 x 0.18 um devices alone give about 6 mV sigma (3.9 mV um a device), and
Cin <= 15 fF leaves no room for area.
Fix: series caps before preamps 2 and 3, stored while phi2 is low with the detector on: preamp 2's
gates held at preamp 1's output common mode, preamp 3 diode-connected; the hysteresis leg is off
while stored. Offset sigma 1.4 mV at tt over 30 samples (zcd_mm).

## Offset after storage comes from behind it
Symptom: storage on both later preamps left 1.4 mV sigma; holding preamp 2's gates at a common mode
instead of diode-connecting it changed nothing.
Cause: by groups of devices (8 seeds each), the output stage (0.99 mV rms), preamp 3 (0.75) and the
comparator (0.59) dominate: only about 12 of gain lies before the comparator and its current-mode
output, whose node sets where the hysteresis legs switch.
Fix: partly: preamp 2's load up for gain before the comparator. L 0.26 um in the output stage or the
comparator loads did not lower the sigma and slowed the detector by 0.2 ns (rejected). Open: a
storage stage at the comparator's input, or more gain there.

## Larger comparator pair offset the detector at ss_hot
Symptom: with a 6/0.2 um comparator pair (sigma 1.07 mV at tt) the nominal detector read +2.4 mV
at ss_hot (trip points +4.8 and -0.1 mV) and +1.5 mV at ss_cold, and the zcd bench's triangles
found no edge.
Cause: the larger, slower pair moved the comparator's own switching point at the slow corners.
Fix: back to 4.5/0.13 um: 0.47 mV at ss_hot, 0.06 mV at tt.

## zcd_mm stopped at the enable's falling edge
Symptom: 2 to 4 of 30 samples ended with "timestep too small" at en falling.
Cause: the 20 ps maximum step against the kit buffer's edge and the detector turning off.
Fix: a 10 ps maximum step: 30 of 30 run, 9 s each.

## Small-signal and hysteresis figures had no operating point to stand on
Symptom: with the storage caps, the zcd bench's DC sweeps and the operating point of its noise, gain
and Cin runs leave the stored gates floating.
Cause: series caps hold no charge at DC.
Fix: the small-signal detector gets four noiseless 1 Gohm resistors across its storage switches
(bias only, a 3 kHz pole), and the static hysteresis comes from two slow triangles after storage,
extrapolated to zero slope. The noise the storage samples is not in vn_uv.

## Stored detector on the fast ramp is slower
Symptom: the zcd bench's delay at 0.1 V/ns went from 0.314/0.318 ns (rise/fall) to 0.343/0.369 ns at
tt, over the 0.35 ns budget on the fall.
Cause: the storage caps' load and loss and the higher preamp 1 and 2 loads.
Fix: partly: preamp 2 at 280 uA on 3.0 kohm (0.354/0.379 before). Open; the stage's own crossing is
faster than before (run-past at E-open 11.8 mV at tt, against 22 mV in the CI run).

## Sequencer bench's wrong side at phi2 cannot come from a stored detector
Symptom: seq at tt: "LS set before the crossing" after the detector gained its storage.
Cause: at phi2 a stored detector shows whatever its storage left; where that was the starting side
the sequencer armed, and the bench's wrong-side input then fired it. In the stage vx never goes to
the wrong side after PHI2.
Fix: the bench's detector takes its own phi2d, 1 ns before the sequencer's phi2, so that the bench
can still put it on the wrong side at phi2.


## Island charge from the switches counted E's own conduction
Symptom: the first cut of the settle bench's switch-current figure read -0.73 % at tt, and moved
only 0.04 % with 100 fF added to each side of the island.
Cause: the LS switches' replica currents first pass 1 % of their peak 0.1 ns after the LS edge,
from the displacement current their rising gates drive out of both ends; E, which opens one gate
after LS, still carried the island then (150 uA a side), and that intended conduction was counted.
The LS switches' channels start to conduct about 0.3 ns after the edge.
Fix: each LS replica has an ammeter at both ends, and half their difference, the channel current,
marks where LS closes: -0.13 % at tt, -0.20 % at ss_hot (settle, extracted core, 2026-12-25).

## Loop benches drove the stage's gates from ideal sources
Symptom: pm_dm, pm_cm and the core's pm_dm rested on switch gates that B-sources set 0.8 VDDD over
their nodes, with no driver of the stage behind them (review W5).
Cause: a bootstrap cap's charge has no DC solution, so the benches left the drivers on dummy nets.
Fix: the loop benches join the stage's own drivers to the gates, with plain sources on the logic
pins. A 5 ns transient from the state before the phase into the phase charges the bootstraps as
the stage does, and a 1 MH inductor on each cap's top plate holds that charge over its node for
the operating point. At tt the D-phase gates sit within 25 mV of the whole-stage transient's.
pm_dm moves by 0.4 deg at tt. pm_cm's E phase gains 3 deg with its crossing at 61 MHz, not 77.
pm_hold falls from 55 to 46 deg: the bootstrapped gates now follow their nodes through the cap
and no longer ideally, and the boost caps' plates load vap.

## Precharge read as an absolute level
Symptom: the first precharge left the LS gates 1.21 V over vap at tt, 0.24 V more than the stage
shows.
Cause: the top plate's level at the transient's end was set as is, but vap's common mode at that
moment is not the operating point's.
Fix: the charge is read as the top plate over the node it passes and set back over the node's own
operating-point level.

## Precharge transient stopped at its first step at ss_hot
Symptom: the loop bench's E-phase precharge transient stopped at 0.4 as (time step too small) at
ss_hot, and the deck went on from a meaningless operating point (stage-1 CM at 0.06 V, bootstraps
read at 30 V).
Cause: the detector was enabled at the transient's operating point. Its latch sat metastable on
the balanced summing node, and the transient could not leave that point.
Fix: the detector's enable starts low, as in PHI1, and steps with the other pins. Both loop decks
quit when a precharge transient stops or a closed bootstrap holds less than half or more than all
of VDDD.

## D decay compared with 1/(2 pi f_c)
Symptom: the settle bench's D-phase decay tau_d was 46 % faster than 1/(2 pi f_c) from the loop
bench's crossing at tt and at ss_hot (V2's 30 % test open). The real gate drives moved the
crossing by 0.3 % at tt, so they were not the cause.
Cause: the comparison took a single-pole loop's closed-loop decay. At a 75 deg margin the loop's
second pole lies only tan(75 deg) = 3.8 times above the crossing. The closed loop is then a pole
pair decaying at p2/2 = 2 pi f_c tan(PM)/2, which is 1.9 times faster than 2 pi f_c.
Fix: the loop bench prints tau_d_pred_ns, the two-pole loop's closed-loop decay from f_c and PM
(benches/measure.py two_pole_decay, with tests). V2's test compares it with tau_d_ns.

## D decay fit weighted by the simulator's steps
Symptom: against the loop's prediction, tau_d read +1.2 % at tt, -6.0 % at ss_hot and +29.7 % at
ss_cold, just inside the 30 %.
Cause: decay_ns fitted the envelope at the simulator's own time points from COMP rising. The
steps are dense at COMP's edge (68 of 619 points in its first ns at ss_cold), where the error is
still rising from COMP's kick and the envelope is flat, so the fit leant toward no decay.
Fit evenly and from the peak, the same waveform gives 1.52 ns, not 1.62.
Fix: the error is fitted on an even 20 ps grid from its peak after COMP. A test with dense steps
at the edge holds the known time constant within 2 %; the old fit missed it by 8 % at 0.8 ns.

## Model's E from the DC sweep: right at tt and ss_hot, 2.6 times fast at ff_cold
Symptom: with E built from the E configuration's DC sweep (W3), the model bench's settle gap is
1.3 % at tt and 2.5 % at ss_hot but 28.8 % at ff_cold and 18.6 % at ss_cold (runs/model_agreement.md,
attempt 5). At ff_cold the model ramps at 0.24 V/ns and runs 66 mV past; the transistors ramp at
0.09 V/ns and run 15 mV past. At ss_cold the model is the slow one in E and the fast one in D.
Cause: the sweep is taken at the frame's common modes (summing node at VCMI, vap held at VCM),
while in the whole stage at ff_cold the summing node sits 30 to 40 mV above VCMI through E and
vap's common mode 110 mV above VCM, so the pair loses its gain and the stage-1 swing reaches
-0.16 V where the sweep gives -0.33 V. The E-phase common modes come from the flip and the CMFB
zeroed in PHI1 (W4), which no block deck of the bench reproduces.
Fix: open. A block run for the E-phase common modes (switch network, core and CMFB through the
flip) and the sweep at them; the row stays pending.

## DC sweep found the stage-1 pair's second state at ss_cold
Symptom: the swing deck's sweep from -160 to +160 mV read +0.106 V of stage-1 swing at +2 mV
against -0.052 V at -2 mV at ss_cold; tt and ff_cold were odd about 0.
Cause: each operating point starts from the last one, and near 0 the cross-coupled stage-1 pair
holds a second state that the sweep coming from the far side lands on.
Fix: the sweep runs from 0 mV outwards on one side and is mirrored (the decks hold no mismatch);
the bench fails if the point at 0 mV is not a balance (5 mV, 5 uA).

## Mismatch command ran on eight cores
Symptom: `signoff sim signoff/valset.toml mismatch --corner tt --out build/mm_nom`, meant as one
nominal run of about 2 minutes, ran the bench's 30 samples eight at a time for about 6 minutes.
Cause: the mismatch bench runs its samples unless `--samples 0` is given, and without `-j` the
tool runs as many at once as the machine has cores.
Fix: run it with `--samples 0` for the nominal figure and `-j 2` at most; the 30 samples' figures
were kept (runs/model_agreement.md) and not run again.

## Noise deck printed kT/C alone when its spectrum was missing
Symptom: the first noise deck on the real-driver frame printed noise_uv = 182.08 uV at tt, kT/C
with no amplifier noise, under ngspice errors.
Cause: the deck read the spectrum from the plot named noise1. ngspice numbers its plots across
analyses, and the precharge's transient and operating points made it noise2. Each failed `let`
left the integral at its starting zero, and a test on a missing vector is false, so no test quit.
Fix: the spectrum and the total are found as the last two plots after .noise, and every test
passes only on a value (spectrum present, total above zero, grids equal, integral above zero), so
anything missing quits the deck. The headroom deck counts the devices it read and quits on fewer.
In both decks' precharge each bootstrap read starts from a single point, as a failed `let` keeps
the last bootstrap's vector, and a read shorter than the transient quits.

## Noise bench's output floated on the flip switches' gate leakage
Symptom: on the real-driver frame the flip gate sat 1.017 V over its output at ff_cold, 0.144 V
under the charge its precharge had set, and the output sat at 0.97 V, not near VCM. The old frame
had the output at 0.70 V at tt and 1.05 V at ff_cold.
Cause: in D the output is only the CLS caps' top plates, with a 1 Gohm bias resistor. The closed
flip switch's gate, 1 V over it, leaks 0.8 nA a side into it at ff_cold, and its level sets how
the next stage's sampling switch conducts: the noise row was read through a sampling network
biased off the stage's level (its transfer at 100 MHz 0.73, not 0.53, at ss_hot).
Fix: the noise and headroom decks hold the output at VCM at DC with a 1 MH inductor a side (open
in the sweeps). The noise row falls by 1.2 to 3.4 %; headroom does not move.

## Loop decks' precharge reads could reuse a stale value
Symptom: in benches/loop.sp and benches/core_loop.sp a bootstrap node name that ngspice does not
find left the previous bootstrap's vectors in place, and the deck went on with them.
Cause: a failed `let` keeps the old vector, and a test on a missing vector is simply false.
Fix: each read starts from a one-point vector and the deck quits unless all three reads have the
transient's length (as in the noise and headroom decks); checked by hand with a wrong node name in
a copy of the tt loop deck, which now quits with its message (2026-12-25).

## Swing deck's vap held 15 to 32 mV off the common mode it was given
Symptom: the first cut of the E sweep at the E phase's common modes stopped at every corner on its
own check: vap's common mode read 0.596 V against 0.611 V asked at tt, 0.673 against 0.705 V at
ff_cold (`signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out
build/m6`, 2026-12-25). The summing node's common mode was held within 0.1 mV.
Cause: the frame's CMFB servo reaches vcmfb through 100 Mohm, so the devices' leakage into vcmfb
(the stage-2 gates, the CMFB's open transmission gates) times 100 Mohm is left as vap's offset
from VCM: a shift of the VCM pin alone does not put vap where it is asked.
Fix: the swing deck trims the VCM pin's current on two operating points before the sweep and
still fails when vap is more than 3 mV off. The same offset sits in every deck on this servo
(loop, noise, headroom): vap's common mode at DC is VCM plus that leakage times 100 Mohm.

## Model's loop deck stopped in its E precharge
Symptom: the first model bench on dphase.inc stopped at tt in the loop deck: "Timestep too small;
time = 1e-22 ... trouble with node vcmi" in the E phase's precharge transient (build/m7 first
try, 2026-12-25).
Cause: the island runs put a 1 F cap across the amplifier's input (cshort = 1) after the D run,
and it was still there when the deck stepped into E for the second precharge; with the summing
nodes on their 1 MH inductors the transient could not take its first step.
Fix: the input short goes back to 1e-18 F for the E precharge and to 1 F only for the island's AC
run.

## E sweep at the E phase's common modes left ff_cold fast
Symptom: with the swing deck at the summing node's and vap's E-phase common modes (attempt 6), the
gap is 28.2 % at ff_cold (28.8 % before) and 24.3 % at ss_cold (18.6 %); tt 1.6 %, ss_hot 0.5 %.
Cause: those two common modes were not what slows E. The E common-mode block run, transistors in
E, crosses 4.5 ns after PHI2 at ff_cold while the sweep at its common modes still gives 325 uA a
side; its stage-1 common mode dips from 0.46 V in PHI1 to 0.32 to 0.41 V through E, which the DC
sweep, resting on stage 1's slow local CM loop, does not have.
Fix: open. Attempt 7 held the stage-1 common mode by a current into both stage-1 outputs and was
dropped (next note); the row stays pending at ff_cold.

## Stage-1 common mode not held by a current
Symptom: with the same current into both stage-1 outputs trimmed to the E run's stage-1 common
mode (attempt 7, `... model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/m8`, stopped after
tt), the trim stopped at 0.362 V against 0.405 V asked, vap moved 8 mV off its own trim, and the
sweep's operating point at -5 mV failed (timestep too small at iref).
Cause: stage 1's local CM loop fights the current, and its gain changes steeply as the stage-1
devices leave saturation, so Newton steps on a slope from two points overshoot; the points that
ran held a starved stage (-0.22 V and 65 uA at 160 mV).
Fix: not adopted; the committed bench sweeps with stage 1 at its own DC common mode.

## Model's D fast at ss_cold on ideal gate drives
Symptom: with the D configuration's step on dphase_ideal.inc the model's D fell to 1 % in 3.25 ns
at ss_cold while the whole stage's D fell nearly linearly for 2 ns; the gap was 24.3 % (attempt 6).
Cause: the ideal drives held the LS switches' gates 0.8 VDDD over vap at every instant; the
stage's bootstraps let them follow vap only through their caps, a higher and moving resistance
where the CLS plate joins vap at 1.08 V and -20 C.
Fix: the model's decks on dphase.inc with the stage's own drivers (attempt 6f): 5.10 ns to 1 %,
gap 6.7 % at ss_cold.

## Loop bench's precharge transient stopped at its first step with the new detector
Symptom: after the detector gained its offset storage (series caps, phi2 switches), the loop
bench's 5 ns precharge transient stopped at about 4e-19 s at tt ("timestep too small", node vcm)
with a 0.01 ns step; 0.02 ns passed at tt and stopped at ss_hot, and a nodeset on the detector's
comparator got all four corners' transients through at tt and ss_hot but left tt's operating point
with a loop gain of 0.03 at 1 MHz and stopped ss_cold and ff_cold.
Cause: the first step of a transient from the frame's operating point is numerically fragile;
which step size gets through moves with the corner. The exact node at fault was not found.
Fix: the loop bench's precharge runs at a 0.005 ns step, which gets through at all four corners
(loop bench, 2026-12-25: pm_dm 74.1 to 76.3 deg, pm_cm 56.9 to 75.8 deg, as before). The noise
bench's 0.01 ns step, which had passed at its four corners in runs made while the nodeset was in,
stopped at ss_hot in the clean-clone CI run of b851c9c; at 0.005 ns it passes at all four (noise
235.3 to 243.5 uV at tt and ss_hot, 187.3 ss_cold, 227.1 ff_cold, as before). The nodeset was
dropped. `make headroom` keeps 0.01 ns, which passes at its four corners. The model bench's
decks met the same: its D-step deck's precharge stops at 0.01 ns at tt and gets through at
0.005 ns, while its loop deck stops at 0.005 ns at ss_cold and its swing deck, at 0.005 ns, lost
an operating point of its sweep at tt; each deck now names its step (0.005 ns for the D step, 0.01
ns for the others).

## Model's swing deck lost its trim current after the precharge
Symptom: with the precharge moved before the trim of vap's common mode (so the trim sees the
charged bootstraps), the swing deck failed at tt: "&ic: no such variable".
Cause: the trim current was a vector; made after the precharge's transient it belonged to that
plot, and each operating point opens a new one.
Fix: the current is kept in a control variable. Before the move the trim, taken on uncharged
bootstraps, left vap's common mode 3.2 mV off its target at tt with the new detector, over the
deck's 3 mV check.

## Detector with offset storage fires LS at the flip for one sign of small residues
Symptom: in the clean-clone CI run of b851c9c the residue deck's +/-20 mV residues with D = +/-1
get LS 0.4 to 1.05 ns after PHI2 on one side (vin -0.19 and -0.21 V at tt, ss_hot and ss_cold,
+0.19 and +0.21 V at ff_cold) against 4 to 6 ns on the other; residue_error rose from 0.04 to 0.23
mV to 0.27 to 0.44 mV (still under 1.0 mV), all of it from these conversions, which D then settles.
Cause: not analysed. The early edge comes where the flip's kick moves the summing node, so the
stored detector most likely sees the kick as the crossing on that side; the function count does
not see it, since a residue under 50 mV is not checked for an early LS.
Fix: open (docs/review.md, W7).

## Sequencer bench's operating point failed at ss_cold with the storing detector
Symptom: after the detector gained its offset storage, the seq bench stopped at ss_cold: every
operating-point method failed, then ngspice's transient fallback ("timestep too small" at a kit
buffer's node); tt, ss_hot and ff_cold ran.
Cause: the bench started from its full supplies, and the operating point of the sequencer, its kit
buffers and the storing detector together did not converge there; the bench is not in CI (no row
reads it), so the clean-clone runs did not show it.
Fix: the bench's supplies ramp from zero over the first 0.4 ns, as the whole-stage frame's do;
all four corners run with 0 faults, fire pulse 0.62 to 1.40 ns against the latch's need of 0.12 to
0.29 ns (2026-12-25).

## Residue error over 1 mV at the fast, hot crossings
Symptom: the residue bench's inputs with -0.2 and +0.2 V added, at ff, 85 C, bcs (row
residue_error_fast_hot of the crossings configuration), gave 1.70 mV at 1.32 V and 2.82 mV with
two faulty conversions (LS from the timeout at -0.105 and +0.105 V) at 1.08 V, against 1.0 mV
(2026-12-25, runs/residue_error.md 13). The residue bench ran only at the four sign-off corners,
and ff only at -20 C, where A0 is 68 dB; the crossings had not taken the residue bench.
Cause: a residue near zero fires LS within 0.5 ns of PHI2, so D corrects nearly the whole step
through the CLS cap with the loop gain alone, and that gain had collapsed: A0 42.1 dB, A0 beta 49 at
1.08 V. The pair's drain sits Vgs1 + Vgs2 - VCMI over the tail; both gate-source voltages fall with
a fast process and heat, leaving the pair in triode (Vds - Vdsat -44 mV at 1.32 V, headroom
bench on the schematic).
Fix: VCMI 0.65 to 0.60 V, stage 2 at 0.7 um (14 um wide) to lift Vgs2, tail and bias mirrors at
0.7 um, wider steered load and stage-2 cascode, nulling resistor to 3.8 um for the slower p2: A0
beta 202 at 1.08 V and 385 at 1.32 V (loop bench, extracted core); residue figures in
runs/residue_error.md 17.

## Short tail lost the E phase's common-mode margin
Symptom: with the tail at 0.5 um (attempt E1 of the fast, hot residue work) pm_cm fell to 37.7 deg
at ff_cold, extracted core, against 45 (loop bench, 2026-12-25).
Cause: not fully analysed. The tail's length alone moves the margin: on the schematic at ff_cold a
1 um tail gave 18 deg more than 0.5 um. The tail's output resistance sets stage 1's common-mode
gain, which lies inside the E phase's common-mode loop.
Fix: tail at 0.7 um: pm_cm 47.6 deg at ff_cold with the layout change of the next note.

## Wider stage 2 at 11 um slowed the step at ss_hot
Symptom: with stage 2 at 11 um / 0.7 um and the nulling resistor at 4.0 um (attempt E3), settle was
19.67 ns at ss_hot and 15.35 ns at tt, against 13.27 and 10.08 ns for the core before (extracted
core, 2026-12-25).
Cause: the narrower stage 2 runs at a higher overdrive, so the stage-1 differential swing in E is
larger, and the charge it leaves on Cc kicks vap when D reconnects it.
Fix: stage 2 at 14 um, resistor at 3.8 um: 13.89 ns at ss_hot, 10.28 ns at tt (E5).

## vcmfb coupled to the load bias in the core's wiring
Symptom: after the redraw for the fast, hot corners pm_cm was 42.4 deg at ff_cold, extracted core.
Cause: the channel beside stage 1 carried vbp next to vcmfb, 10 fF of coupling that feeds the
CMFB's output into the stage-1 load bias, a second path around the E-phase common-mode loop.
Fix: the channel's tracks reordered so vbp sits between vbcp and cmx: 47.6 deg at ff_cold.

## Loop bench's operating point fell back to a transient one in E
Symptom: with the core for the fast, hot corners, the loop bench's E configuration found no
operating point at ss_cold: gmin and source stepping failed with every node at NaN, then ngspice's
transient fallback stopped or left vap railed near 1.1 V; earlier cuts of that work failed so at
other corners.
Cause: the frame's CMFB servo drove vcmfb plus vap's common-mode error, so vcmfb's own terms
cancelled in its row of the Newton matrix and only the stage's common-mode gain was left there;
an iterate that rails the stage makes that gain zero and the matrix singular. The detector's later
stages, on in E, added a latch with two states to the search.
Fix: the servo drives VCM plus 1000 times the error, held within the supply, and the detector's
later stages stay off in every configuration of the loop bench. A 1 MH inductor in place of the
servo's RC filter also converged the loop bench, but stopped the noise bench's precharge transient
at ss, 1.08 V, 85 C, bcs. With the new servo vap's common mode sits within 0.2 mV of VCM, where
the leakage into vcmfb through 100 Mohm had left it 15 to 56 mV off (runs/pm_dm.md 12).

## Detector bench fails at two crossings
Symptom: `make crossings` (2026-12-26) ran the detector bench at the crossings for the first time
since its offset storage: at ff, 1.32 V, 85 C its output makes more than one edge on the noisy
0.5 mV/ns ramp, and at ss, 1.08 V, 85 C, bcs one of its two sequenced detectors falls to 0.38 V
within 0.6 ns of phi2. The sub-ADC bench prints codes_ok = 0 at ss, 1.08 V, 85 C, bcs and at
ff, 1.32 V, -20 C, wcs, as it did in the crossings run before.
Cause: not analysed. No row reads these benches, and the whole-stage rows run at the fast, hot
crossings (settle, residue_error_fast_hot with its function count) hold there.
Fix: open (runs/crossings.md).

## Model bench stopped with a segmentation fault in its loop deck
Symptom: in the clean-clone CI run of b0a5939 the model bench's loop deck ended with exit -11 at
every corner, after its operating points and before its first result, so model_agreement and the
stretch row sfdr had no value.
Cause: ngspice's tf analysis stops with a segmentation fault on a deck that holds a .nodeset; the
frame (benches/dphase.inc) had taken the detector-output nodeset that the loop bench needs at ss,
1.08 V, 85 C, bcs. Without it the model's E deck, with the detector's later stages on, also found
no operating point at tt.
Fix: the nodeset moved into benches/loop.sp, and the model's E decks keep the detector's later
stages off, as the loop bench does: the model bench runs at all four corners with no transient
fallback (`signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`,
2026-12-26).

## Core loop bench's precharge transient crawled past its time-out at ss_hot
Symptom: in the clean-clone CI run of b0a5939 the core's own loop bench (core_pm_dm) had not
finished after 30 minutes at ss_hot: its 5 ns precharge transient crawled at tiny steps;
signoff/valset_core.toml failed on the missing value.
Cause: the same first-step trouble as the noise bench's at ss_hot, on the core for the fast, hot
corners; the bench still had the old CMFB servo form.
Fix: the precharge at a 0.005 ns step and the frame's servo form (VCM plus 1000 times the error):
core_pm_dm 74.1 / 69.6 / 72.7 / 77.4 deg at tt / ss_hot / ss_cold / ff_cold, each run about a
minute, no transient fallback (`signoff sim signoff/valset_core.toml core_loop --corner
tt,ss_hot,ss_cold,ff_cold -j 4`, 2026-12-26). Either change alone also finished at ss_hot (69.61
and 69.64 deg).

## CI over its core-minute budget on the core for the fast, hot corners
Symptom: the clean-clone CI runs of 191c607 and 4ab6db6 counted 233.0 and 231.3 core-minutes of the
stage's benches (residue 71 to 75, mismatch 59 to 61, model 26 to 29, loop 20 to 22), against the
200 aimed at, in 33 minutes on 8 cores; the CI of 46aa5a8 had counted 165.1.
Cause: not analysed. The same benches ran on a different core and machine between the two counts,
and no run here separates the two; the clean-clone CI of 8619b36, same core and benches, counted
191.4 + 1.7.
Fix: open (docs/review.md, V6 and R11; runs/ci_cost.md).

## Model settled 5 ns before the stage at ss_cold on the core for the fast, hot corners
Symptom: the model bench gave 9.56 ns against the transistors' 14.65 ns at ss_cold (34.7 %), where
the core before had 6.7 %; tt, ss_hot and ff_cold stayed within 15 %.
Cause: the model's D phase. The stage's D at ss_cold decays as one exponential of 1.88 ns; the
model's D step falls to 1 % in 3.65 ns. Its decks see the next stage through dphase.inc's
transmission gate, which hardly conducts at mid-rail at 1.08 V and -20 C (frame.inc uses a
bootstrapped NMOS for that reason), and stage 1's common mode at rest, 0.513 V, where the stage
carries 0.50 to 0.54 V through D after E pulled it to 0.42 V; at 0.533 V the D step falls as one
exponential, as the stage's does. The model's E, 1.1 ns late, cancels part of it; its LS jump is
half the stage's (vap runs on between E open and the LS switch closing) and its E run-past larger,
which together give nearly the stage's error at D (117 against 124 mV).
Fix: open. The frame's next-stage switch in the model's decks gave 21.9 % at ss_cold but 17.0 % at
ss_hot and no figure at tt and ff_cold; D at the loop's slowest pole met ss_cold and missed tt and
ff_cold; stage 1's CM in D is given by no block run (runs/model_agreement.md, attempts 8 to 10).
The loop and noise benches take the same transmission gate: with the frame's switch the model's
loop deck read 73.7 deg at ss_cold and 70.9 at ss_hot against 80.3 and 75.5; those benches were not
changed.
