Design review: cases from a second review of the plan
=====================================================

Each case below held for the plan. Each names the shortest run that showed it, what changed,
and where it stays open. Runs are schematic runs on the kit's models, without parasitics,
unless they say otherwise.

Case 1: ISVALID can pulse on a read where neither bitline falls
----------------------------------------------------------------

- An open word line leaves both bitlines at VPRE; both comparators then resolve "not fallen".
- With one output per comparator, the two outputs fall at different times under mismatch, and
  an XOR of them pulses.
- No run: the fault detector is not built yet (step 4).
- The rule now stands in the pending row of pk_fault_detector: ISVALID stays 0 through sense
  and precharge when neither bitline falls.
- The detector's own bench must read the peak of ISVALID over a neither-fall read.

Case 2: the kick budget leaves out the detector's inputs
---------------------------------------------------------

- The detector's comparators put two more input gates on the same bitlines.
- Run: the read bench (benches/read.sp) on schematic with two stand-in comparators on the
  bitlines: pk_sense_amp instances, BL against VPRE and VPRE against BLB, each with its own
  cancellers. Bitline load from benches/bitline_load.spice (cbl_min 259.4 fF).
- With the first sizes (no working cancellation) the kick on BL rose from 52 mV to 90 mV at
  ff_cold; that run used a 150 fF stand-in load.
- With the chosen sizing e1 (cancellers through MKPASS) the kick on BL rose from 9.9 mV to
  18.8 mV at ff_cold and from 7.7 mV to 13.2 mV at tt: a detector of the same inputs doubles it.
- The 15 mV row therefore needs a split now: 10 mV for the amplifier, 5 mV for the detector.
- With the chosen sizing g4 the amplifier's rows read 4.6 to 10.05 mV after extraction
  (`signoff run signoff/readpath.toml`, seven corners); its 10 mV share is met at every corner
  but ff_cold, where BLB reads 10.05 mV, and the worst of 40 samples reads 10.3 mV.
- With a 4-section ladder in place of the pi, the same amplifier reads up to 15.9 mV at ff_cold
  (own stretch rows kickback_bl_ladder and kickback_blb_ladder): the budget is thinner than the
  locked pi shows.
- The detector's share goes into its threshold and kickback study (step 4), with the
  amplifier attached, as the pending row of pk_fault_detector says.

Case 3: coupling between staggered slices is never simulated
-------------------------------------------------------------

- In the tile, X_BL and X_BLB of the upper row pass over the lower slice's switching nodes.
- No run: pk_sense_tile is not built yet (step 4).
- The rule now stands in the pending row of pk_sense_tile: an own bench on the extracted tile
  with every bitline loaded, every slice firing, both neighbour data values, holding kick, DOUT
  and ISVALID to the slice's limits.

Case 4: no minimum SE-low time, and no back-to-back read
---------------------------------------------------------

- Run: benches/backtoback.sp, a first read of the opposite value with 200 mV, SE low for t_low,
  then a 50 mV read judged as the read bench judges it.
- The case held: with the first sizes at ss_cold, 300 ps of SE low failed; both latch nodes fell
  together to about 0.3 V and the output of the old data stayed high past the new SE rise.
  That first version of the bench drove only the near end of each bitline, so part of what it
  measured was the bitline's settling; the bench now holds both ends.
- With the chosen sizing g4 the least SE-low time is 160 ps at ss_cold and 186 ps at ss_hot on
  schematic, and 272 ps at ss_hot after extraction (docs/postlayout.md).
- The interface states 400 ps (docs/interface.md). The project's own row read_after_opposite
  runs the bench at 400 ps at every corner after extraction and must read 1.
