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
