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
- The amplifier's rows read 7.5 to 11.6 mV after extraction (signoff sim, ss_hot, tt and
  ff_cold, 40 samples): its share is met at tt and ss_hot, not at ff_cold.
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
- With the first sizes at ss_cold, a 300 ps SE-low time failed: both latch nodes fell to about
  0.3 V together and the output of the old data stayed high past the new SE rise. 500 ps passed
  at ss_cold.
- The minimum SE-low time is now a figure of the interface, written in docs/sizing.md, and the
  back-to-back bench is a row of the project's configuration at that time.
