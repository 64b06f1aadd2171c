# Review table

One row per finding of the design review of the architecture ("Design review of the
architecture", with C1 and C2 from its third reading), and per case of the second review
(issue "Cases from a second review of the plan"). Each row names the test or run that answers
it, or the later step that will, and its state. States: answered (a test or run shows the fix
holds), open (a run shows it unmet; the row stays in signoff/pending), later (a later step of the
order of work builds the part).

| finding | answered by | state |
|---|---|---|
| B1 delay far from met with a series stack | Schematic study (docs/sizing.md): a series stack (StrongARM) reached at best 275 ps at ss_cold; inputs in parallel with the latch NMOS reached 123 to 165 ps. After extraction ss_hot is the slowest corner; docs/postlayout.md closes it to 239.3 ps (signoff row delay, seven corners). | answered: delay met after extraction |
| B2 kickback and offset conflict at the inputs | Cancellers MK_BL and MK_BLB driven from SE through MKPASS (docs/sizing.md, Canceller drive), narrowed to 0.9 um in step 2 ("pk_sense_amp after extraction: closing the delay", section Step 2: point h1). On the drawn bitline load of step 3 the signoff rows kickback_bl and kickback_blb read at most 6.21 mV (ff_cold), and the offset bench (benches/offset.sp, tests/test_offset_bench.py) gives offset_sigma 9.22 mV over the 40 fixed seeds (same document, section Step 3). With a 4-section ladder the kick reads up to 13.80 mV (own stretch rows). | answered: kick and offset met after extraction |
| B3 and L1 detector threshold window | "pk_fault_detector: threshold study, layout and benches": on schematic a sampled reference stepped down by a capacitor (the cell) spreads 17.5 to 29.5 mV over the corners; its sigma over 40 samples at tt is 18.7 and 20.2 mV, so the worst samples at ss_cold and ff_hot lie outside the window (sections Threshold mechanisms, Pass rule). After extraction both comparators decide by the read time at seven corners, at 21.75 to 41.75 mV (`signoff sim` at commit ad89cbc, section After extraction), and at the ten crossings and the locked corners' own wiring at 12.75 to 45.25 mV, with no case failing ("Corner crossings", section pk_fault_detector). | open: the pass rule is missed over mismatch; valid_both_fall and valid_on_read stay pending until the slice |
| O2 and L2 read bench edges and glitch | benches/read.sp: delay_ps is timed to DOUT at dir +1 and DOUTB at dir -1, not computed at dir 0; ok requires the other output never to pass 50 % after SE rose; tests/test_read_bench.py. The glitch half (valid at dir 0) comes with the detector. | answered for the amplifier; valid later |
| O1 outputs trapped under the row above | pk_sense_amp carries X_BL, X_BLB, X_DOUT, X_DOUTB as straight tracks at their twins' x plus 4.0 um and keeps the X_ISVALID column free (docs/layout.md); the pin check comes in step 4. | answered in the layout; checked in step 4 |
| O3 ring check failed every clean ring | Step 3 (ring check). Rings are drawn as their own subcells with Activ, implant and Metal1 annuli and contacts along each side. | later |
| O4 sizes did not reach the schematic netlist | picketcells/sizing.py stamps literal sizes into xschem/pk_sense_amp.sch; xschem runs one at a time with its own HOME and undo in memory (Makefile); tests/test_sizing.py; `[[rebuilt]]` holds sizes.toml, netlist/*.spice, lef/*.lef and benches/bitline_load.spice. | answered |
| L4 kickback verdict depended on the R position | benches/bitline_load.spice from picketcells/load.py: a pi with the pin at the near end, cbl_min for kickback. tests/test_pi_ladder.py holds the pi against a 32-section ladder. On the drawn load of step 3 the 50 mV time holds within 1.9 %, but the pi reads a 20 ps kick 53 % low (a listed miss, expected to fail); it was 34 % low on the assumed load. Own stretch rows print the kick with a 4-section ladder, which holds the 32-section one within 5.2 % ("Bitline load", section Pi against a ladder). | open: listed miss; the locked bench keeps the pi |
| B4, L5, O5 CI over 60 minutes | docs/ci-time.md: one extracted read run and the whole .ci/run under `taskset -c 0,1` with `signoff run -j 2`. | see docs/ci-time.md |
| B5 first steps too large | This step builds only what pk_sense_amp needs; the rest stays in signoff/pending. | answered |
| L3 first release waits for later parts | Kept: signoff/pending holds replica_swing and array_read until steps 7 and 8. | later |
| Second review, case 1: ISVALID pulse on a neither-fall read | Dual-rail output form F/H with ISVALID = F_BL.H_BLB + H_BL.F_BLB ("pk_fault_detector: threshold study, layout and benches", Output form): with the comparators 316 ps apart (ss_cold, sample 10, picked from 560 schematic runs) ISVALID peaks at 0.31 % of VDD. The binding row fd_isvalid_glitch holds the peak under 10 % at dir 0 and 2 after extraction (at most 2.95 %). | answered for races; in 80 of the 560 runs a comparator whose threshold lies outside the window in that sample still raises ISVALID (pass rule, open) |
| Second review, case 2: kick budget leaves out the detector's inputs | benches/detector_read.sp puts the amplifier and detector on the same bitlines. After extraction the binding rows fd_kick_bl and fd_kick_blb read at most 8.80 mV at seven corners on the pi (`signoff sim` at commit ad89cbc). On schematic the two together read 13.68 mV at ff_cold, 5.5 mV more than the amplifier alone, just over the detector's 5 mV share ("pk_fault_detector: threshold study, layout and benches", section Kick). | answered on the pi; the ladder reads up to 15.55 mV after extraction (stretch rows) |
| Second review, case 3: coupling between staggered slices | Rule in the pending row of pk_sense_tile: an own bench on the extracted tile, all slices firing, both neighbour data values. | later |
| Second review, case 4: no minimum SE-low time | benches/backtoback.sp reads the opposite value first, keeps SE low 400 ps (docs/interface.md), then reads 50 mV; own row read_after_opposite holds it at seven corners after extraction; tests/test_backtoback_bench.py. | answered |
| R1 a met row cannot return to the pending list | Step 2 changed the precharge level, the cancellers and the tail, and kept every met row met after extraction: delay 226.4 ps, kick 9.05 mV, read_50mv 560 of 560, read_after_opposite at every corner ("pk_sense_amp after extraction: closing the delay", section Step 2: point h1). offset_sigma left signoff/pending once met (9.26 mV), and the own row delay_mismatch became binding once met (237.2 ps, the slowest of 160 samples). Step 3 changed the bitline load and the benches' bitline drive and kept them all met: delay 226.12 ps, kick 6.21 mV, read_50mv 560 of 560, offset_sigma 9.22 mV, delay_mismatch 236.97 ps, read_after_opposite at every corner (same document, section Step 3). bitcell_width left signoff/pending once met. The repair of D3 relaid the amplifier and widened MON and kept them all met: delay 219.70 ps, kick 6.53 mV, read_50mv 560 of 560, offset_sigma 8.05 mV, delay_mismatch 232.31 ps, read_after_opposite at every corner, and the fd_ rows with the detector (fd_kick at most 8.65 mV); `signoff run signoff/readpath.toml -j 4` on the working tree just before commit 6a6435a, whose GDS is the same. | answered for steps 2, 3 and 4 and the repair of D3; every later step must hold it |
| R2 removing the DC path can cost the delay and kick rows | Schematic study ("pk_sense_amp: schematic sizing study", section The DC path while SE is high, benches/study/dcpath.py). A source-side cut (dc1), a drain-side cut (dc2) and a cut of both inputs by NOR(DOUT, DOUTB) (dc3), each with its own canceller, all remove the path (at most 2.1 uA), but cost 60 to 90 ps at ss_hot on schematic and raise the offset sigma to 14 to 19 mV. A 12 um tail buys back the delay but not the kick, the offset or the reads at ff_cold. No candidate was taken to layout, and the topology stays. | open: i_hold stays a stretch row, missed at every corner (285 to 852 uA after extraction), with the attempts recorded |
| R3 the detector needs half the amplifier's offset | Same document, section Pass rule: with one device group's mismatch at a time (14 samples at tt), the inputs carry 9.5 mV of the sigma and the NMOS latch 10.9 mV. The inputs keep the 0.5 um2 that the kick row allows (now 2.0 / 0.25 um, for speed). The back-to-back part of R3 is answered: after opposite data and 400 ps of SE low, the second read's threshold at ss_cold and ff_hot matches the first within 1 mV on schematic. Step 4b compared offset storage in two forms on schematic; none meets the window yet (row D1). | open: offset cancellation is studied (D1) and drawn in step 4c |
| R4 CI outgrows 60 minutes once the slice and faults land | "CI time", section Step 2: run count through the last step. A slice-size read run takes about 2.9 s on one core. Through step 10 the count is 108.7 core-minutes, 57 minutes on two cores, and through step 11 about 218 core-minutes, because the array test alone costs about 109. Four savings listed there bring step 10 to 70.2 core-minutes. An extracted amplifier-and-detector run of the redesigned detector takes about 10 s on one core, so the slice's 868 read runs alone would cost about 145 core-minutes ("CI time", section Step 4, the redesigned detector). | open: over 100 core-minutes from step 5 unless the slice's run time or run count comes down; the array needs its own timing |
| R5 load and precharge level settled after the rows that depend on them | The precharge level is fixed at VDD by a sweep on the extracted amplifier ("pk_sense_amp: schematic sizing study", section Precharge level), and sizes.toml feeds it to every bench through benches/bitline_load.spice. In step 3 pk_bitcell_6t is drawn, signed off (DRC, LVS, extraction, LEF, width) and extracted, and picketcells/load.py computes the load from its extracted access device and wire, with the resistance and wiring corners from a three-cell stack ("Bitline load"). cbl_min rose from 258.7 fF to 416.1 fF, so the kick fell (6.21 mV), and every met row stayed met. The bitline bench (benches/bitline.sp) holds the load file within 0.001 % in C at seven corners (tests/test_bitline_bench.py). The sizing faults' width scaling comes in step 6. | answered for the precharge level and the load; the fault scaling in step 6 |
| C1 corner crossings never in the plan | signoff/crossings.toml defines ten crossings (slow and cold at high supply, fast and hot at low supply, sf and fs at both temperatures at low supply, ss with bcs and ff with wcs passives at both temperatures), and `make -k crossings` runs them outside CI ("Corner crossings"). pk_sense_amp: read and back-to-back benches at every crossing after extraction, with its wires moved to each crossing's wiring style from signoff's own two Magic passes; offset over 40 samples at ss_hot_bcs, the crossing of least margin (8.98 mV for the step-3 amplifier, 7.62 mV for the amplifier relaid in the repair of D3). pk_bitcell_6t: read SNM, hold SNM, write margin and read current at every crossing (least write margin 19.5 % of VDD at sf_cold_lv, least read SNM 18.3 % at ff_hot_wcs); the bitline bench at the four passives crossings; the load at each crossing's wiring inside the bench's bounds. pk_fault_detector: the detector bench at every crossing and locked corner, on signoff's extraction and at each corner's own wiring, 12.75 to 45.25 mV with both comparators deciding everywhere; least margin 3.75 mV above the held bitline's kick at ff_cold_wcs (tests/test_detector_crossings.py). No crossing fails. The locked ss_hot corner with its own wcs wiring, which signoff never simulates, missed delay over mismatch (14 of 80 samples over 250 ps, slowest 257.44 ps) until the repair of D3 (slowest 246.59 ps). tests/test_crossings.py, tests/test_bitcell_crossings.py and tests/test_load_crossings.py hold the readers, pickers, wiring edit and bound checks. | answered for the crossings of pk_sense_amp, pk_bitcell_6t and pk_fault_detector, and for ss_hot at its own wiring since the repair of D3; each later block adds its table, and unbuilt:study:crossings stays pending until the last one |
| C2 a named layout target fails on a fresh clone | Every GDS rule names its generated sizes file outright, and the extracted bitcell its limits file; tests/test_make.py plans each file target with `make -n` on a fresh copy (the sizes step comes first) and builds one GDS for real in a clean folder; each generator run alone still names a missing sizes file (tests/test_layout.py). | answered |
| D1 the step-4 detector's mismatch misses the window | Step 4b's offset-storage study on schematic ("pk_fault_detector: threshold study, layout and benches", section Offset-storage study; benches/study/detector/storage.py and passrule.py, results at commit bcd01f7). Beside the amplifier on the pi loads, over 40 samples at ss_cold and ff_hot, the step-4 comparator spreads from -41.5 to 72.5 mV, the auto-zeroed front end at the idle budget from -6.5 to 77.5 mV (and leaves up to 2 samples undecided at ss_cold), the auto-zeroed front end at the higher bias from 7.5 to 62.5 mV, and the preamplifier with output storage from -52.5 to 91.5 mV (39 undecided at ss_cold), against a window of about 12 to 47 mV. No form meets the window on schematic; step 4c draws the auto-zeroed front end at the higher bias. | open: valid_both_fall and valid_on_read stay pending; step 4c and the slice carry the 40-sample reads |
| D2 the step-4 detector makes the slice's read too slow for CI | The study times each form's schematic read beside the amplifier against the amplifier alone in the same deck on one idle core (`python3 storage.py FORM cost`): 4.60 times for the step-4 comparator, 6.36 and 5.77 for the auto-zeroed front end at its two bias currents, 4.99 for the preamplifier, each to about 10 % (same section, results at commit bcd01f7). The first layout of the chosen form, not signed off, read in 55 s on one core after extraction at the deck's 2 ps step and 20 s at 10 ps ("pk_fault_detector: threshold study, layout and benches", section First layout of the chosen form). | open: no signed-off layout of the form yet |
| D3 the amplifier misses delay over mismatch at ss_hot with its wires at wcs | The amplifier was relaid at its cause (commit 6a6435a, "Layout of pk_sense_amp"): the tail switch's sources reach the VSS rail on four columns, its row holds two VSS tracks, the Via2 cuts of tail, VSS, VDD and SE come in pairs where they fit, and the output inverters sit under the north edge. MON_1 and MON_2 were widened to 1.6 um to keep the losing output's margin. At ss_hot with the wires at wcs the read takes 233.42 ps without mismatch and at most 246.59 ps over the 80 fixed samples, none wrong (`make crossings-amp` at commit 6a6435a; "Corner crossings", section The locked slow corner at its own wiring). tests/test_crossings.py runs the same reads in CI as an ordinary test, and the 'tool:' row under delay_mismatch is dropped. | answered |
| D4 a self-biased auto-zero stage cannot settle at ss_cold within the idle budget | Every new form of the study runs what conducts while SE is low on a mirror of the current through a kit rppd resistor; the bias current by hand (voltage across the resistor over its squares) agrees with the simulation within 3 % (results/hand.json, tests/test_detector_study.py). With SE low the auto-zeroed front end draws at most 42.3 uA at the lower bias and 91.2 uA at the higher one (ff_cold), over all 17 corners and crossings. The higher bias settles within 1 mV at ff_hot, but at ss_cold the threshold after an F is still 30 mV above a single read's (54 mV at the lower bias), because the latch decides late there and the stage is held at its balance point again only shortly before the next read (same section). | open: settling after an F at ss_cold is missed by every auto-zeroed sizing studied |
| D5 a 3.0 s read run does not keep CI within 60 minutes | The budget of 2.0 s for the extracted amplifier and detector read stands; step 4b measured only the schematic ratios (row D2). | later: step 4c |
| D6 the fallback let binding rows stand out of reach for missing own budgets | The study applies the rule as written: no form meets the window, settling and sequence items, so the best form is drawn in step 4c and its misses are written down with their figures, including the own budgets it misses (idle 91.2 uA against 50 uA, estimated height about 217 um against 121.12 um). No budget was changed, and only the specification's rows may later be declared out of reach. | answered for step 4b |
| D7 the settling case tested the harmless history | The study's settling item measures the threshold after a read where the comparator said F and after one where it said H, and its sequences item reads a both-fall, a neither-fall and a repeated read 400 ps after a one-fall read, at ss_cold and ff_hot (benches/study/detector/window.sp and reads.sp). Every form, the step-4 comparator included, leaves ISVALID high at the start of the both-fall and neither-fall reads at ss_cold, so those reads read valid 1 by the read bench's rule although ISVALID is 0 at the read time; ff_hot passes in every form (same section). | open: ISVALID does not return to 0 within 400 ps of SE low at ss_cold in any form; the slice's own rows (step 5) hold it |
| D8 four statements claimed more than held | The pi reads a 20 ps kick about half low; the detector's thresholds are its bench's, alone on the bitlines; the pending rows valid_both_fall and pk_sense_tile name what the drawn cells fail. | answered |

## Listed misses and known weaknesses
- `python3 hand.py` in benches/study/detector exits non-zero: the preamplifier's threshold (29.5 mV
  at tt) does not follow its capacitor ratio (50.4 mV by hand). The auto-zeroed forms agree within
  4 % and their check runs in CI (tests/test_detector_study.py); the preamplifier is not drawn.
- The study's height is an estimate from a per-device pitch of the two drawn cells, not a layout.
- tests/test_pi_ladder.py::test_pi_kick_holds fails and stays in as an expected failure (strict):
  the pi reads a 20 ps kick 53 % low against a 32-section ladder on the drawn load (docs/load.md).
- With a 4-section ladder in place of the pi the amplifier kicks up to 15.06 mV (ff_hot, BL, dir
  +1) since the repair of D3, against 13.80 mV before. That is over the amplifier's 10 mV share at
  five corners (all but ss_hot and ss_cold) and over the 15 mV of the pi rows at ff_hot (stretch rows kickback_bl_ladder,
  kickback_blb_ladder, which gate nothing). The faster tail of the relaid amplifier sharpens the
  kick, which the pi reads low (docs/load.md).
- offset_sigma_stretch (7 mV) is missed: 8.05 mV over the 40 fixed seeds since the repair of D3,
  9.22 mV on the drawn load of step 3 (9.26 mV in step 2), and 8.30 mV over seeds 41 to 120 of the
  step-2 netlist (benches/study/offset_seeds.py). The worst samples of the read differ between the
  two layouts (dir -1 before, dir +1 now), so part of the change from 9.22 mV may come from how each
  fixed sample falls on the newly extracted devices rather than from the layout.
- The losing output peaks at 0.394 x VDD in the worst of the fixed mismatch samples (fs, dir +1,
  sample 39; 0.44 x VDD before the repair of D3), against the 0.5 x VDD at which read_50mv fails.
  With the differential lowered to 25 mV the relaid amplifier's losing output reaches 0.525 x VDD
  at fs, against 0.514 x VDD for the step-3 amplifier, so a sample whose offset works against the
  read keeps slightly less margin than before ("Corner crossings", section The losing output). A
  larger tail, a faster output stage or a higher precharge level would eat this margin.
- i_hold (own stretch row, at most 10 uA) is missed at every corner: 285 to 851 uA.
- The offset bench reads an offset within 1 mV of either end of its +-64 mV range as not
  bracketed, and prints no vos_mv there.
- Signoff's LVS drops fully shorted dummies, so it does not hold their count or size; the input
  pair's dummies are held by nothing else yet.
- The bitline bench prints r_ohm from the drawn length and width and the kit's Metal3 sheet
  resistance, not from a simulation: a single extracted cell holds no resistance along the
  bitline. The load file's resistance comes from Magic on a three-cell stack, and the two agree
  within 0.03 % ("Bitline load", section Bitline bench).
- Signoff simulates every corner on its one nominal extraction. The load file's cbl_min and rbl use
  Magic's low-C and high-R wiring styles at the ff and ss corners, so the bitline bench is compared
  with the file's nominal-wire figures, not with cbl_min and cbl_max.
- Signoff simulates every corner on one nominal extraction, and the corners' res and cap act only on
  the kit's resistor and capacitor devices, which no cell holds. The amplifier's delay over mismatch
  at ss_hot with its own wcs wiring is therefore held by tests/test_crossings.py in CI, not by
  signoff. It reads at most 246.59 ps over the 80 fixed samples, 3.41 ps under the limit.
- pk_bitcell_6t's read and write margins are from the schematic study without parasitics, and
  over mismatch only for the read SNM at tt ("pk_bitcell_6t: sizing, layout and extraction",
  section Not run).
