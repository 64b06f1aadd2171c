# Review table

One row per finding of the design review of the architecture ("Design review of the
architecture"), and per case of the second review (issue "Cases from a second review of the
plan"). Each row names the test or run that answers it, or the later step that will, and its
state. States: answered (a test or run shows the fix holds), open (a run shows it unmet; the
row stays in signoff/pending), later (a later step of the order of work builds the part).

| finding | answered by | state |
|---|---|---|
| B1 delay far from met with a series stack | Schematic study (docs/sizing.md): a series stack (StrongARM) reached at best 275 ps at ss_cold; inputs in parallel with the latch NMOS reached 123 to 165 ps. After extraction ss_hot is the slowest corner; docs/postlayout.md closes it to 239.3 ps (signoff row delay, seven corners). | answered: delay met after extraction |
| B2 kickback and offset conflict at the inputs | Cancellers MK_BL and MK_BLB driven from SE through MKPASS (docs/sizing.md, Canceller drive). Signoff rows kickback_bl and kickback_blb read at most 10.05 mV after extraction; offset sigma 9.40 mV on schematic (benches/study/offset.py g4 40). With a 4-section ladder the kick reads up to 15.9 mV (own stretch rows). | kick answered; offset_sigma open until the offset bench (step 2) |
| B3 and L1 detector threshold window | Step 4 (pk_fault_detector), threshold study first. | later |
| O2 and L2 read bench edges and glitch | benches/read.sp: delay_ps is timed to DOUT at dir +1 and DOUTB at dir -1, not computed at dir 0; ok requires the other output never to pass 50 % after SE rose; tests/test_read_bench.py. The glitch half (valid at dir 0) comes with the detector. | answered for the amplifier; valid later |
| O1 outputs trapped under the row above | pk_sense_amp carries X_BL, X_BLB, X_DOUT, X_DOUTB as straight tracks at their twins' x plus 4.0 um and keeps the X_ISVALID column free (docs/layout.md); the pin check comes in step 4. | answered in the layout; checked in step 4 |
| O3 ring check failed every clean ring | Step 3 (ring check). Rings are drawn as their own subcells with Activ, implant and Metal1 annuli and contacts along each side. | later |
| O4 sizes did not reach the schematic netlist | picketcells/sizing.py stamps literal sizes into xschem/pk_sense_amp.sch; xschem runs one at a time with its own HOME and undo in memory (Makefile); tests/test_sizing.py; `[[rebuilt]]` holds sizes.toml, netlist/*.spice, lef/*.lef and benches/bitline_load.spice. | answered |
| L4 kickback verdict depended on the R position | benches/bitline_load.spice from picketcells/load.py: a pi with the pin at the near end, cbl_min for kickback. tests/test_pi_ladder.py holds the pi against a 32-section ladder: the 50 mV time holds within 1.4 %, but the pi reads a 20 ps kick 34 % low (a listed miss, expected to fail). Own stretch rows print the kick with a 4-section ladder, which holds the 32-section one within 2 %. | open: listed miss; the locked bench keeps the pi |
| B4, L5, O5 CI over 60 minutes | docs/ci-time.md: one extracted read run and the whole .ci/run under `taskset -c 0,1` with `signoff run -j 2`. | see docs/ci-time.md |
| B5 first steps too large | This step builds only what pk_sense_amp needs; the rest stays in signoff/pending. | answered |
| L3 first release waits for later parts | Kept: signoff/pending holds replica_swing and array_read until steps 7 and 8. | later |
| Second review, case 1: ISVALID pulse on a neither-fall read | Rule in the pending row of pk_fault_detector: ISVALID stays 0 through sense and precharge when neither bitline falls. | later |
| Second review, case 2: kick budget leaves out the detector's inputs | Schematic run with two stand-in comparators on the bitlines doubles the kick ("Second review of the plan", Case 2); the split 10 mV amplifier, 5 mV detector stands in the detector's pending row. | open until the detector (step 4) |
| Second review, case 3: coupling between staggered slices | Rule in the pending row of pk_sense_tile: an own bench on the extracted tile, all slices firing, both neighbour data values. | later |
| Second review, case 4: no minimum SE-low time | benches/backtoback.sp reads the opposite value first, keeps SE low 400 ps (docs/interface.md), then reads 50 mV; own row read_after_opposite holds it at seven corners after extraction; tests/test_backtoback_bench.py. | answered |

## Listed misses and known weaknesses
- tests/test_pi_ladder.py::test_pi_kick_holds fails and stays in as an expected failure (strict):
  the pi reads a 20 ps kick 34 % low against a 32-section ladder (docs/load.md).
- With a 4-section ladder in place of the pi the amplifier kicks up to 15.9 mV at ff_cold
  (stretch rows kickback_bl_ladder, kickback_blb_ladder), over the 15 mV that the pi row meets.
- The amplifier's kick at ff_cold, 10.05 mV on the pi, is just over its 10 mV share of the
  budget (second review, case 2).
- Delay at ss_hot is 239.3 ps against 250 ps: 10.7 ps of margin on the nominal run; the slowest
  of 40 samples is 247.3 ps (docs/postlayout.md).
- Offset sigma is a schematic figure (9.40 mV); the specification's offset bench comes in step 2.
- Signoff's LVS drops fully shorted dummies, so it does not hold their count or size; the input
  pair's dummies are held by nothing else yet.
