# Second review of the plan

A second review of the plan found four cases in which the read path around pk_sense_amp could
fail. For each case this page gives the shortest run that showed it, what changed in the
design, and where it stays open. Runs are schematic runs on the kit's models without
parasitics unless the case says otherwise. The state of each case is tracked in the review
table ("Review table").

## Case 1: ISVALID can pulse on a read where neither bitline falls
An open word line leaves both bitlines at VPRE, and both comparators of the fault detector
then resolve "not fallen". If each comparator had one output, mismatch would make the two
outputs fall at different times, and an XOR of them would pulse.

pk_fault_detector answers the race with the architecture's output form. Each comparator gives F
and H, both low while SE is low, and ISVALID = F_BL.H_BLB + H_BL.F_BLB. With the two comparators
316 ps apart on a neither-fall read, ISVALID peaks at 0.31 % of VDD ("pk_fault_detector:
threshold study, layout and benches", Output form). The row fd_isvalid_glitch, binding since
step 4, holds its peak under 10 % on both-fall and neither-fall reads after extraction. A comparator whose threshold
lies outside the window in a given sample still raises ISVALID, which is the open pass rule of
that document.

## Case 2: the kick budget leaves out the detector's inputs
The detector's comparators put two more input gates on the same bitlines. You can see the
effect in the read bench (benches/read.sp) on schematic with two stand-in comparators on the
bitlines. The stand-ins are pk_sense_amp instances, one with BL against VPRE and one with VPRE
against BLB, each with its own cancellers. The bitline load is cbl_min from
benches/bitline_load.spice (259.4 fF) unless the table says otherwise.

| sizing | load | corner | kick on BL, amplifier alone | with the stand-ins |
|---|---|---|---|---|
| first sizes, no working cancellation | 150 fF | ff_cold | 52 mV | 90 mV |
| e1, cancellers driven through MKPASS | cbl_min | ff_cold | 9.9 mV | 18.8 mV |
| e1 | cbl_min | tt | 7.7 mV | 13.2 mV |

A detector with the amplifier's inputs doubles the kick, so the 15 mV row needs a split now:
10 mV for the amplifier and 5 mV for the detector.

With the chosen sizing g4, the amplifier's kick rows read 4.6 to 10.05 mV after extraction
(`signoff run signoff/readpath.toml`, seven corners). Its 10 mV share is met at every corner but
ff_cold, where BLB reads 10.05 mV and the worst of 40 samples reads 10.3 mV. With a 4-section
ladder in place of the pi, the same amplifier reads up to 15.9 mV at ff_cold (own stretch rows
kickback_bl_ladder and kickback_blb_ladder), so the budget is thinner than the locked pi shows.
With the redesigned detector drawn, the amplifier and detector together read at most 8.80 mV on
the pi after extraction at seven corners (rows fd_kick_bl and fd_kick_blb, binding; `signoff sim`
at commit ad89cbc). On schematic the detector's share at ff_cold is 5.5 mV, just over its 5 mV
budget, while the two together stay at 13.68 mV ("pk_fault_detector: threshold study, layout and
benches", Kick).

## Case 3: coupling between staggered slices is never simulated
In the tile, X_BL and X_BLB of the upper row pass over the switching nodes of the lower slice.

No run shows this yet, because pk_sense_tile is not built. The rule stands in the pending row
of pk_sense_tile: an own bench on the extracted tile, with every bitline loaded, every slice
firing and both neighbour data values, holds kick, DOUT and ISVALID to the slice's limits.

## Case 4: no minimum SE-low time, and no back-to-back read
The back-to-back bench (benches/backtoback.sp) reads the opposite value first with 200 mV,
keeps SE low for t_low, then reads 50 mV and judges it as the read bench does.

The case held. With the first sizes at ss_cold, 300 ps of SE low failed. Both latch nodes fell
together to about 0.3 V, and the output of the old data stayed high past the new SE rise. That
first version of the bench drove only the near end of each bitline, so part of what it measured
was the settling of the bitline. The bench now holds both ends.

With the chosen sizing g4 the least SE-low time is 160 ps at ss_cold and 186 ps at ss_hot on
schematic, and 272 ps at ss_hot after extraction ("pk_sense_amp after extraction: closing the
delay", Least SE-low time). The interface states 400 ps ("pk_sense_amp: the interface",
Timing). The project's own row read_after_opposite runs the bench at 400 ps at every corner
after extraction, and it must read 1.
