# pk_fault_detector: threshold study, layout and benches

pk_fault_detector tells the system whether a read was valid. It holds two comparators, one for
each bitline, that compare the bitline with a reference a set amount below the precharge level
VPRE. Each comparator says either "fell" (F) or "held" (H), and ISVALID is high when exactly one
bitline fell. The comparators sit on the same bitlines as pk_sense_amp, so their inputs add to
the amplifier's kick. Each comparator must say F at VPRE - 50 mV and H at VPRE with the kick on
it, at all seven corners and for every sample.

The cell is drawn and clean in DRC, LVS, extraction and LEF. After extraction both comparators
decide by the read time at all seven corners, with thresholds of 21.75 to 32.75 mV (BL) and
25.75 to 41.75 mV (BLB) below VPRE on the detector bench, which holds the detector alone on the
bitlines. With pk_sense_amp on the same bitlines, as in the slice, both thresholds read lower.
Beside the amplifier ISVALID reads 1 on both one-fall reads and stays under 3 % of VDD on
both-fall and neither-fall reads. The amplifier and the detector together kick at most 8.80 mV
on the pi (see After extraction). The study's pass rule, which asks the same over 40 mismatch
samples, is not met (see Pass rule). Comparators that store their own offset while SE is low
were compared on schematic in step 4b, and none meets the window yet (see Offset-storage
study).

Unless a section says otherwise, the figures come from schematic runs of
netlist/pk_fault_detector.spice on the kit's models, made with the scripts in
benches/study/detector/ on the working tree of this step. The bench and harness are
benches/study/detector/th.sp and fd.py; each script's name is given with its figures. A script named
with a commit has since been removed from the folder, and git keeps it at that commit.

## Ports
| pin | direction | place | function |
|---|---|---|---|
| BL, BLB | in | Metal3 at x 1.16 and 2.84 um, south to north edge | bitlines, passed through to the amplifier above |
| VPRE | in | Metal2 rail, west and east edges | precharge level, sampled as the reference |
| SE | in | Metal2 rail, west and east edges | sense enable; the detector decides while SE is high |
| VDD, VSS | supply | Metal2 rails, west and east edges | 1.2 V supply and ground |
| ISVALID | out | Metal3 at x 2.00 um, north edge | 1 when exactly one bitline fell; 0 while SE is low |
| X_BL, X_DOUT, X_ISVALID, X_DOUTB, X_BLB | through | Metal3 at x 5.16, 5.58, 6.00, 6.42, 6.84 um, south to north edge | pass-through tracks, no device |

## Circuit
Each comparator is a latch-type comparator with a clocked tail (the StrongARM form). The bitline
drives the input MIS, and the reference vr drives its twin MIR. Both sit on the tail node t,
which MT pulls down when the delayed enable sed rises. The NMOS latch (MLNA, MLNB) and the PMOS
latch (MLPA, MLPB) regenerate the difference into the nodes a and b. While SE is low, MPA, MPB,
MPP, MPQ and MPT precharge a, b, p, q and t to VDD, and MEQ shorts a to b.

The reference is sampled from VPRE through MSR while SE is low and held on MHR, an NMOS
capacitor of about the bitline pin's capacitance. When SE rises, seb falls, and the step
capacitor MC (a PMOS inverted by seb) pulls vr down by a fixed share of VDD. The threshold is
this step plus the comparator's own offset. Each comparator has its own two inverters from SE.
The first drives seb, and the second drives sed, which fires the tail one inverter later, so the
step lands before the comparison starts.

The kick of the inputs is cancelled by two sets of small NMOS devices on the bitline and on vr
(MKS, MKR and MKE, MKF). The first set is released by u, an inverter of t with a high switching
point, so it follows the input's channel as it forms. The second is released by sed, which
leads it. With the earlier 2.0 / 0.5 um inputs on the detector alone at ff_cold, either set alone
left a peak of more than 20 mV on the bitline and the two together 14.5 mV (split.py and kick.py
at commit 29af088). kgrid.py of the same commit sized the two sets for the cell's inputs of that time.

The output form is the architecture's. F = not b and H = not a rest low while SE is low, because
a and b are precharged high, and exactly one of them rises when the latch resolves. An AOI22 and
an inverter give ISVALID = F_BL.H_BLB + H_BL.F_BLB. Every input of that gate only rises during a
sense, so ISVALID cannot pulse on a read where both bitlines fall or neither does, however the
two comparators race.

| group | devices | W / L (um), fingers | role |
|---|---|---|---|
| inputs | MIS, MIR | 2.0 / 0.25, 1 | bitline and reference inputs |
| input dummies | MDI1, MDI2 | 2.0 / 0.25, 1 | ends of the input pair's row |
| tail | MT | 4.0 / 0.13, 4 | fired by sed |
| NMOS latch | MLNA, MLNB (dummies MDN1, MDN2, 1.0 um) | 2.0 / 0.3, 2 | regeneration |
| PMOS latch | MLPA, MLPB (dummies MDP1, MDP2, 1.0 um) | 2.0 / 0.15, 2 | regeneration |
| precharge | MPA, MPB, MPP, MPQ, MPT, MEQ | 0.5 / 0.13, 1 | reset while SE is low |
| reference | MSR; MHR; MC | 4.0 / 0.13, 4; 8.0 / 3.6, 4; 3.2 / 0.4, 4 | sampler, hold, step |
| cancellers | MKS, MKR; MKE, MKF | 0.4 / 0.5, 1 | kick cancellers driven by u and by sed |
| u inverter | MUP; MUN | 4.0 / 0.13, 4; 1.0 / 0.13, 1 | drives the late cancellers |
| outputs | MOPF, MOPH; MONF, MONH | 1.2 / 0.13; 0.6 / 0.13 | F and H, skewed low |
| enables | MSBP, MSBN; MSDP, MSDN | 3.0 / 0.13, 3; 1.5 / 0.13, 2; 2.0 / 0.13, 2; 1.0 / 0.13, 1 | seb, sed |
| shared | MXN1-4; MXP1-4 | 2.0 / 0.13, 2; 0.6 / 0.13, 1 | AOI22 |
| shared | MVP; MVN | 2.0 / 0.13, 2; 0.6 / 0.13, 1 | ISVALID driver |

The names above carry the suffix _BL or _BLB in the netlist, one set for each comparator, except
the shared AOI22 and ISVALID driver. The sizes come from picketcells/sizing.py, which writes sizes.toml and stamps the schematic
xschem/pk_fault_detector.sch. The netlist is written by xschem (`make netlist`).

### Choices made on the way
The first two items below come from runs of an earlier session of this step, whose scripts were
not kept; the others name their scripts.
- An earlier reference was a small floating capacitor with no hold device. Its charge moved by
  hundreds of mV when the tail fired, so MHR was added at about the bitline pin's capacitance,
  which lets the tail kick both inputs alike.
- Sampling both inputs through switches was dropped: the bitline's tracking lag through the
  switch and the switch's injection both moved the threshold.
- A comparator with the inputs' sources on VSS and the tail moved to their drains (the "drain"
  variant in fd.py) kicked only 4.5 mV at ff_cold and spread only 22.5 to 30.5 mV over the
  corners, but its inputs work in the triode region, where their current mismatch counts at the
  full overdrive, and 9 of 16 samples at tt did not change their decision between 0 and 128 mV (dvar.py at commit 29af088).
- A comparator fired from VDD through a header, with its nodes reset low and its inputs' channels
  always formed (the "header" variant), kicked only 2 mV, but its latch sat at half VDD for up to
  a nanosecond and its threshold ranged from 13.5 to 67.5 mV over the corners (hvar.py at commit 29af088).
- The first PMOS step capacitor sat in its own NWell tied to seb. A PMOS in the common VDD well,
  inverted by seb, gives a similar corner spread at 4.0 um (15 mV, against 18 mV), so the cell
  needs one well (mcvar.py at commit 29af088).
- Back-to-back reads at ss_cold first read 36 mV high after opposite data, because t and the
  latch nodes had not been reset in the 400 ps of SE low. MPT and MEQ were added. On the cell as
  drawn, a read after either bitline fell matches a single read within 1 mV at ss_cold and ff_hot
  in both comparators (second.py, results/second.json, on the tree at ad89cbc with the study
  scripts as committed in b9c0a82).

## Output form
The two comparators resolve furthest apart in time on a read where neither bitline falls, at
ss_cold for mismatch sample 10: BLB's comparator decided 316 ps before BL's. race.py ran the
amplifier and detector together (benches/study/detector/race.sp, the detector_read bench with
the decision times added) at seven corners over 40 samples on reads where both bitlines fell and
where neither did, 560 runs, and picked that case. It ran on the tree at 685c47e, whose netlist
and benches are those of ad89cbc, with the study scripts as committed in b9c0a82, and wrote
results/race.json. The four reads at that corner and sample:

| read | comparators apart (ps) | ISVALID at the read time (% of VDD) | ISVALID peak over sense and precharge (% of VDD) | valid |
|---|---|---|---|---|
| BLB falls (dir +1) | 116 | 0.0 | 0.31 | 0 |
| BL falls (dir -1) | 37 | 100.0 | 105.0 | 1 |
| both fall (dir 0) | 85 | 0.0 | 0.31 | 0 |
| neither falls (dir 2) | 316 | 0.0 | 0.31 | 0 |

A race of 316 ps leaves ISVALID at 0.31 % of VDD, so the output form holds. The read with BLB
falling reads valid 0 here because, in this sample, the BL comparator's threshold lies below the
kick on its held bitline and it says F, as its decision times in race.sp show. That is a wrong
decision, not a race. Over the 560 runs, ISVALID rose above 10 % of VDD in 80 reads: 62 of the
280 reads where neither bitline fell (8 to 10 at each corner) and 18 of the 280 where both fell
(8 at ff_hot, 4 at ff_cold, 2 each at tt, sf and fs). In each of them exactly one comparator said
F, so one comparator decided wrongly: its threshold in that sample lies below the kick on a held
bitline or above the 50 mV of a falling one. The pass rule below counts them.

## Threshold mechanisms
Two mechanisms were simulated with the same comparator. In the first (the cell as drawn) the
reference is sampled from VPRE and stepped down by MC. In the second, MIR's gate sits on VPRE
itself, MIR is 1.82 um wide against MIS's 2.0 um, and the sampler, hold, step and vr cancellers
are left out, so the threshold is set by sizing alone. MIR's width was picked with study.py's
threshold function at tt on the BL comparator, where 1.80, 1.82 and 1.84 um read 26.5, 23.5 and
20.5 mV against the step's 22.5 mV. study.py measures each comparator with the threshold bench
th.sp: a bisection on the bitline level below VPRE, 8 steps from -64 to +192 mV, read at SE's
50 % point plus 1 ns. The supply current with SE low is an operating point
(idle.sp). The second read follows a read of opposite data (200 mV on the other bitline) after
400 ps of SE low. The table is written by table.py from results/step.json and
results/sized.json (`python3 study.py step`, `python3 study.py sized '{"mir_w_um": 1.82}'`,
seeds 1 to 40). The step ran on the tree at ad89cbc and sizing alone at 685c47e, which changes
no file the study reads, both with the study scripts as committed in b9c0a82.

| mechanism | comparator | threshold at tt / ss_hot / ss_cold / ff_hot / ff_cold / sf / fs (mV) | sigma of 40 at tt (mV) | 40 at ss_cold, least to most (mV) | 40 at ff_hot (mV) | most current from VDD / VPRE, SE low (nA) | second read at ss_cold, mean (sigma) against one read (mV) | samples undecided |
|---|---|---|---|---|---|---|---|---|
| sampled reference, capacitor step | BL | 22.5 / 19.5 / 17.5 / 27.5 / 26.5 / 24.5 / 20.5 | 18.7 | -14.5 to 57.5 | -30.5 to 79.5 | 369 / 316 | 16.6 (15.8) against 16.0 | 0 |
| sampled reference, capacitor step | BLB | 23.5 / 20.5 / 17.5 / 29.5 / 27.5 / 25.5 / 21.5 | 20.2 | -35.5 to 45.5 | -32.5 to 56.5 | 369 / 316 | 14.3 (18.1) against 14.2 | 0 |
| input sizing alone | BL | 23.5 / 20.5 / 14.5 / 37.5 / 28.5 / 23.5 / 23.5 | 19.0 | -17.5 to 55.5 | -9.5 to 89.5 | 369 / 0 | 13.7 (16.2) against 13.4 | 0 |
| input sizing alone | BLB | 24.5 / 21.5 / 14.5 / 38.5 / 30.5 / 24.5 / 24.5 | 17.1 | -23.5 to 35.5 | -28.5 to 77.5 | 369 / 0 | 11.8 (14.3) against 11.8 | 0 |

The capacitor step holds its threshold tighter over the corners (17.5 to 29.5 mV) than sizing
alone (14.5 to 38.5 mV, against 21.8 to 43.8 mV in the design review, finding B3), because the
step is a fixed share of VDD while the sized input pair's offset follows its overdrive. Neither
cancels mismatch: the sigma over 40 samples at tt is 17 to 20 mV in both, and 14 to 26 mV at
ss_cold and ff_hot. Offset storage while SE is low would cancel it, but it holds each comparator
biased, with current flowing, in the array's idle state. It was not simulated in this step. With
SE low, neither mechanism draws more than 369 nA from VDD (ff_hot, leakage, 10 nA or less at the
other corners). The sampled reference also draws up to 316 nA from VPRE at ff_hot, most likely
the gate leakage of the hold and step capacitors through the sampler (not traced further);
sizing alone draws none.

## Pass rule
For each comparator, the worst sample at ss_cold and at ff_hot must lie above 0 mV plus the kick
on a held bitline and below 50 mV. The kick with the amplifier attached (the larger of the two
bitlines) is 10.06 mV at ss_cold and 11.83 mV at ff_hot on schematic (ampalone.py, see Kick).
From the capacitor-step rows of the table above (the cell as drawn):

| comparator | ss_cold, least and most of 40 (mV) | ff_hot, least and most of 40 (mV) | window | verdict |
|---|---|---|---|---|
| BL | -14.5 and 57.5 | -30.5 and 79.5 | 10.1 to 50 at ss_cold, 11.8 to 50 at ff_hot | outside |
| BLB | -35.5 and 45.5 | -32.5 and 56.5 | the same | outside |

The pass rule is not met, for either comparator at either corner. Without mismatch the
thresholds lie in the window at every corner (17.5 to 29.5 mV). At ss_cold, however, the
nominal threshold of 17.5 mV sits only 7.4 mV above the window's lower edge, so the worst of 40
samples stays inside only with a sigma of about 3 mV, and each comparator has 16 to 26 mV over
tt, ss_cold and ff_hot. groups.py turns the mismatch of one device group on at a time (14 samples
at tt, BL comparator, results/groups.json, with the study scripts as committed in b9c0a82; the tree
moved from ad89cbc to 685c47e during the run, which changes no file it reads):

| group with mismatch | sigma (mV) |
|---|---|
| NMOS latch MLNA, MLNB | 10.9 |
| inputs MIS, MIR | 9.6 |
| PMOS latch MLPA, MLPB | 3.3 |
| outputs MOPF, MONF, MOPH, MONH | 2.8 |
| precharge | 1.5 |
| reference, cancellers, tail, SE drivers, AOI22 and ISVALID driver | below the bench's 1 mV step |

With the earlier 1.0 / 0.5 um inputs the NMOS latch gave 7.6 mV and the inputs 10.7 mV. The
inputs now have the same area at four times the W/L, and the tail is twice as wide. The most
likely cause of the larger latch share is that the input pair now hands over to the NMOS latch
sooner, so that less of the latch's offset is divided by the input pair's gain; this was not
traced further. The NMOS latch is now the largest single source.

The inputs are 0.5 um2 each because the kick row allows no more. With 1.0 um2 inputs
(2.0 / 0.5 um, input dummies alike, cancellers doubled to 0.8 / 0.5 um) the amplifier and
detector together kick 15.7 mV at ff_cold on schematic, against the 15 mV limit, and the
thresholds barely move (16.5 mV at ss_cold, 28.5 mV at ff_hot). These figures come from
resize.py on the tree at 685c47e with the study scripts as committed in b9c0a82. With the earlier
1.0 / 0.5 um inputs, no canceller sizing of kgrid.py (commit 29af088) brought the kick below 10.7 mV at ff_cold.
The conflict of the design review (finding R3) therefore stands: a passing comparator needs an
offset that its input area cannot give within the kick budget, and a next attempt needs offset
cancellation or inputs whose channel does not switch.

## No DC path while SE is high
hold.py runs the amplifier and detector with the detector on its own supply and SE high for
5 ns, and averages the detector's supply current over 0.8 ns once every node has settled. On the
tree at ad89cbc, with the study scripts as committed in b9c0a82, it reads at most 474 nA (ff_hot,
leakage) and under 30 nA at every other corner, for both read directions (results/hold.json).
Once a comparator has resolved, no path is left from VDD to VSS. With the earlier sizes, a sample
at one time point instead of an average read up to 26 uA at ff_cold, which is the solver's
ringing on the large capacitors (MHR, the bitlines), not supply current: its size and sign
changed when any one of many devices was removed from the netlist.

## Kick
Kick is the peak change of each bitline at the pin from its level just before SE rises, over
the sense and the following precharge, with the amplifier and the detector on the same bitlines
(the detector_read bench). The detector's share is the kick with both circuits less the
amplifier's alone.

| corner | pi, amplifier alone (mV) | pi, with detector (mV) | ladder, amplifier alone (mV) | ladder, with detector (mV) | pi after extraction, with detector (mV) | ladder after extraction (mV) |
|---|---|---|---|---|---|---|
| tt | 7.29 | 11.67 | 16.04 | 14.92 | 7.10 | 12.36 |
| ss_hot | 5.93 | 9.28 | 12.07 | 11.44 | 6.39 | 9.40 |
| ss_cold | 5.95 | 10.06 | 10.81 | 13.84 | 6.55 | 11.00 |
| ff_hot | 8.99 | 11.83 | 21.03 | 19.30 | 7.18 | 12.05 |
| ff_cold | 8.21 | 13.68 | 19.10 | 18.70 | 8.80 | 15.55 |
| sf | 6.81 | 11.99 | 15.41 | 15.44 | 7.06 | 12.24 |
| fs | 7.91 | 11.40 | 16.71 | 16.58 | 7.10 | 12.39 |

Each figure is the larger of the two bitlines over both read directions. The schematic columns
come from ampalone.py (results/kick.json) on the tree at ad89cbc with the study scripts as
committed in b9c0a82. The extracted columns come from
`signoff sim signoff/readpath.toml detector detector_read -j 5` at commit ad89cbc, with signoff's
own extraction of both cells. On schematic the detector's share is 5.47 mV at ff_cold
and 5.18 mV at sf, just over the 5 mV that "Second review of the plan" (section Case 2) leaves to it,
and 2.84 to 4.38 mV at the other corners. On the ladder the detector lowers the peak at five
corners, because its cancellers act against the amplifier's kick, and raises it at ss_cold (by
3.03 mV) and sf (by 0.03 mV). After extraction the pi rows fd_kick_bl and fd_kick_blb are met at
every corner (8.80 mV at most), and they are binding from this step on. The 4-section ladder
reads up to 15.55 mV (own stretch rows, no limit). After extraction the kick reads lower than on
schematic, for the amplifier alone as well (6.21 against 8.21 mV at ff_cold, "pk_sense_amp after
extraction: closing the delay", section Step 3). The cause was not traced.

## After extraction
The drawn cell is 8.0 by 121.12 um ("Layout of pk_fault_detector"). Each comparator's latch,
precharge and output rows are drawn as mirror images about the cell's middle, at the
comparator's outer end, so that its two latch nodes carry 8.8 to 9.7 fF of wiring each and differ
by at most 0.3 fF (netcaps.py, "Layout of pk_fault_detector", section Wiring after extraction).
After signoff's extraction the detector bench and the read bench give:

| corner | th_bl_mv | th_blb_mv | valid, dir +1 and -1 | ISVALID at the read time, dir +1 and -1 (% of VDD) | ISVALID peak, dir 0 and 2 (% of VDD) |
|---|---|---|---|---|---|
| tt | 26.25 | 32.25 | 1, 1 | 100.0, 100.0 | 2.08, 2.10 |
| ss_hot | 28.75 | 34.75 | 1, 1 | 98.2, 84.6 | 1.33, 1.35 |
| ss_cold | 21.75 | 25.75 | 1, 1 | 97.2, 98.0 | 1.43, 1.45 |
| ff_hot | 32.75 | 41.75 | 1, 1 | 100.0, 100.0 | 2.52, 2.54 |
| ff_cold | 23.25 | 29.25 | 1, 1 | 100.0, 100.0 | 2.93, 2.95 |
| sf | 27.25 | 33.25 | 1, 1 | 100.0, 100.0 | 2.05, 2.07 |
| fs | 25.75 | 32.25 | 1, 1 | 100.0, 100.0 | 2.10, 2.12 |

Every threshold is printed, so both comparators have decided by the read time 10 mV either side
of it at every corner. The figures come from `signoff sim signoff/readpath.toml detector
detector_read -j 5` at commit ad89cbc, with signoff's own extraction of the amplifier and the
detector. Magic's extraction differs slightly from run to run, so a later run can read a
threshold up to 2 mV apart ("Corner crossings", section pk_fault_detector). The thresholds are
the detector's alone: the detector bench holds no amplifier on the bitlines. With pk_sense_amp
beside the detector, as on the read bench and in the slice, both thresholds read lower. Each
threshold lies above the kick on a held bitline (at most 8.80 mV, see Kick) and below 50 mV,
so without mismatch each comparator reads a 50 mV read right at every corner. The
BLB comparator reads 4 to 9 mV higher than the BL comparator, in line with its larger difference
of wiring between b and a, and between q and p ("Layout of pk_fault_detector", Wiring after
extraction). At ss_hot on a read where BL falls, ISVALID is at 84.6 % of VDD at the read time,
the least margin of the table.

### The first layout of this step
The first drawn layout, with the earlier sizes, routed each net automatically on one column over
the whole height of a stack of blocks. After extraction it did not decide at ss_hot and ss_cold,
and where it decided its thresholds lay at 49 to 99 mV. Two causes were found with the schematic
and each net's extracted wiring as one capacitor to VSS (wired.py, symwired.py and target.py,
with that layout's wiring in results/wiring_first_layout.json):
- The threshold moves about 30 mV for each fF of difference between p and q, or between a and
  b. At tt, 8 fF on both p and q gives 33.5 mV, 8 and 7 fF give 2.5 mV, and 7 and 8 fF give
  63.5 mV. That layout's p and q carried 7.3 and 8.3 fF of wiring, and a and b about 14 fF.
- The comparator was slow at the ss corners. A timeline of that extraction at ss_cold, from a
  scratch deck that was not kept, had F rising 1.29 ns after SE with the bitline 100 mV below
  VPRE, against 0.56 ns on schematic. In between, a and b fell together to about 0.55 V, where at
  1.08 V and -40 C neither latch inverter has much gain, and regenerated from there slowly.

A mirrored relayout with the same router matched the totals of p and q, and of a and b, within
0.05 fF, but the nets beside a and b still differed, and it still did not decide at the ss
corners. Reruns of the first layout's extracted netlist with devices resized in place, from
scratch scripts that were not kept, pointed to the changes that the cell now has: larger enable
drivers, output PMOS devices of 1.2 um, inputs of the same area at a shorter length (2.0 / 0.25
um), and less wiring on and between a and b. A wider or shorter latch did not help. The enable
drivers are now one pair per comparator, so that seb and sed stay within the comparator, and
the latch sits at the comparator's outer end, so that a and b reach only the latch, precharge and
output rows. The step capacitor went from 4.0 to 3.2 um to bring the thresholds down into the
window, and the AOI22's pull-downs to 2.0 um so that ISVALID rises by the read time at ss_hot and
ss_cold.

## Offset-storage study
The comparator above carries the mismatch of its devices into its threshold. This section
compares comparators that store their own offset while SE is low, on schematic, each beside the
amplifier on the read bench's pi loads, against the pass rule of the architecture
("picketcells: architecture", section Fault detector: pk_fault_detector). The signed-off cell is
unchanged, so CI's figures do not move. Step 4c draws the form chosen here.

### Forms
Every form keeps the detector's pins and the output form of the architecture (F and H rest low,
exactly one rises, ISVALID is the AOI22 of the four). The three new forms share the enable logic.
az = NOR(SE, sed) ends the storage one gate after SE rises. The VPRE switches open at sed, and the
bitline switches close one gate later. The input side is therefore open before the bitline
arrives. The latch fires three inverters after that. Its last stage is a NOR with seb, so the
latch resets as soon as SE falls. Whatever conducts while SE is low runs on a mirror of the current through a
kit rppd resistor, never on a device held at its own switching point (review D4).

| form | how the offset is stored | devices | bias |
|---|---|---|---|
| step-4 StrongARM | not stored; VPRE sampled on a MOS capacitor and stepped down by a MOS capacitor | 82 MOS | none |
| auto-zeroed front end | per comparator, a gain stage (NMOS on a PMOS mirror) is held at its balance point by a transmission gate from output to input, fed through CIN (11.4 fF) whose far plate sits on VPRE while SE is low and on the bitline after; a twin stage on VPRE alone gives the reference; both outputs reach a StrongARM latch through 6.3 fF capacitors whose latch side is held at VDD while stored | 127 MOS, 16 cap_cmim, 1 rppd | PMOS diode on a 105 um rppd, 9.5 uA at tt |
| auto-zeroed front end, high bias | the same, with a 35 um rppd | 127 MOS, 16 cap_cmim, 1 rppd | 20.0 uA at tt |
| preamplifier with output storage | per comparator, an NMOS pair on a mirror tail with triode PMOS loads; its bitline input is switched from VPRE to the bitline, its reference input holds VPRE and is stepped down; its outputs reach a StrongARM latch through 4.1 fF capacitors whose latch side is held at VDD while stored | 87 MOS, 12 cap_cmim, 1 rppd | NMOS diode on a 150 um rppd, 9.7 uA at tt |

The threshold step of each new form comes from capacitor ratios driven from the enable logic, so
it follows VDD and not the devices. Because the smallest cap_cmim is 2.13 fF and a 30 mV step is
only 2.5 % of VDD, the step goes through a divider: CA (2.13 fF) from an enable node onto a node m
that is held at a rail while SE is low, CB (11.4 fF in the auto-zeroed forms, 4.1 fF in the
preamplifier) from m to VSS, and CS (2.13 fF) from m onto the input node. In the auto-zeroed forms
the step lifts the gain stage's input by about 26 mV (by hand) as the bitline reaches CIN, so
the bitline must fall by VDD x CA/(CA + CB + CS in series with CIN) x CS/CIN = 31.4 mV at 1.2 V
before the stage tips to F. In the preamplifier the step lowers the held reference.

In the auto-zeroed forms the bitline plates and the step return to VPRE three slower inverters
after the latch fires (the latch holds its decision), and the stages are held at their balance
points again from then on (az2 = OAI21(SE, sed; retn)). Without the early return, a stage whose
output had swung to a rail in a read shared that charge onto its input when the storage closed
after SE fell, and the next threshold moved by tens of millivolts in exploratory runs of this step
whose scripts were not kept.

The netlists are written by benches/study/detector/forms.py from one size table per form. The
chosen form's netlist and sizes are in benches/study/detector/chosen/ (`python3 forms.py write
autozero_high`), in the layout of sizes.toml, for step 4c to move into picketcells/sizing.py and
xschem.

### Benches and harness
| file | what it does |
|---|---|
| window.sp | bisects both comparators at once over -64 to 192 mV in 8 steps, with the amplifier on the same pi loads, and checks that each has decided 10 mV either side of its result by the read time; with first = 1 or -1 the read under test follows a read in which BL or BLB fell 200 mV, after 400 ps of SE low |
| reads.sp | one read of the read bench's timeline (dir +1, -1, 0, 2), or a read 400 ps after a one-fall read; prints the kick, valid as the read bench defines it, ISVALID and both comparators' outputs at the read time |
| idle_storage.sp | operating point with SE low: the detector's current from VDD and from VPRE |
| storage.py | runs the items for one form and writes results/storage_FORM.json |
| passrule.py | judges each item and prints the table below |
| hand.py | the threshold step and the bias current by hand against the simulation (results/hand.json) |

You run every item of one form with `python3 storage.py FORM` in benches/study/detector
(FD_WORKERS sets the number of ngspice runs at a time). The read cost is left out there, because
it wants an idle core: you time it with `python3 storage.py FORM cost`. You print the table with
`python3 passrule.py`. Mismatch samples use seeds 1 to 40 with the
kit's mismatch sections for MOS, rppd and cap_cmim; the crossings with wcs or bcs passives take the
kit's res and cap corners. tests/test_detector_study.py holds the judge, the hand checks and the
refusals of bad input.

### Results
The table is printed by `python3 passrule.py` from results/storage_*.json, written by storage.py on
the working tree committed as bcd01f7, with the read times from `python3 storage.py FORM cost` on
one core of an otherwise idle machine. The fire times quoted below come from `python3 storage.py
FORM timing` in the same runs. The same step-4 deck timed 4.10 and 4.60 times the amplifier alone
in two such runs, so the read-time column holds to about 10 %. The window's lower edge is the held bitline's largest kick over the
seven corners plus 3 mV, from the form's own one-fall reads. Settling is the threshold after a
read where the comparator said F, and after one where it said H, less a single read's, at ss_cold
and ff_hot. The height is an estimate at 8.0 um width: 1.56 um per MOS device (the drawn
pk_sense_amp and pk_fault_detector together, 157.94 um for their 101 devices), plus each
capacitor's square with 0.6 um spacing and 1.0 um of height per 8 um of rppd.

| form | comparator | window (mV) | nominal, 17 corners (mV) | 40 samples (mV) | window met | settling after F / H (mV) | settled | sequences | detector's kick at ff_cold (mV) | least ISVALID at the read time (% of VDD) | idle, worst corner (uA) | read time against the amplifier alone | height (um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| step-4 StrongARM | BL | 16.6 to 47 | 13.5 to 24.5 | ss_cold: -12.5 to 38.5; ff_hot: -41.5 to 72.5 | no | ss_cold: +0.0 / +0.0; ff_hot: +1.0 / +0.0 | yes | no (4 of 12 wrong) | 5.55 | 100.0 | 0.7 (ff_hot) | 4.60 | 121 |
| step-4 StrongARM | BLB | 16.6 to 47 | 13.5 to 24.5 | ss_cold: -7.5 to 42.5; ff_hot: -27.5 to 72.5 | no | ss_cold: -1.0 / -1.0; ff_hot: +1.0 / +0.0 | yes | no (4 of 12 wrong) | 5.55 | 100.0 | 0.7 (ff_hot) | 4.60 | 121 |
| auto-zeroed front end | BL | 11.8 to 47 | 26.5 to 40.5 | ss_cold: undecided (1 undecided); ff_hot: -2.5 to 70.5 | no | ss_cold: +54.0 / -7.0; ff_hot: +0.0 / -2.0 | no | no (6 of 12 wrong) | 0.02 | 32.6 | 42.3 (ff_cold) | 6.36 | 226 |
| auto-zeroed front end | BLB | 11.8 to 47 | 26.5 to 40.5 | ss_cold: undecided (2 undecided); ff_hot: -6.5 to 77.5 | no | ss_cold: +54.0 / -7.0; ff_hot: +0.0 / -2.0 | no | no (6 of 12 wrong) | 0.02 | 32.6 | 42.3 (ff_cold) | 6.36 | 226 |
| auto-zeroed front end, high bias | BL | 11.8 to 47 | 26.5 to 39.5 | ss_cold: 16.5 to 39.5; ff_hot: 10.5 to 58.5 | no | ss_cold: +30.0 / -4.0; ff_hot: -1.0 / +0.0 | no | no (4 of 12 wrong) | 0.02 | 99.4 | 91.2 (ff_cold) | 5.77 | 217 |
| auto-zeroed front end, high bias | BLB | 11.8 to 47 | 26.5 to 39.5 | ss_cold: 14.5 to 42.5; ff_hot: 7.5 to 62.5 | no | ss_cold: +30.0 / -4.0; ff_hot: -1.0 / -1.0 | no | no (4 of 12 wrong) | 0.02 | 99.4 | 91.2 (ff_cold) | 5.77 | 217 |
| preamplifier with output storage | BL | 11.9 to 47 | undecided | ss_cold: undecided (39 undecided); ff_hot: -52.5 to 91.5 | no | ss_cold: undecided; ff_hot: +3.0 / +2.0 | no | no (6 of 12 wrong) | 0.87 | -5.9 | 42.2 (ff_hot) | 4.99 | 163 |
| preamplifier with output storage | BLB | 11.9 to 47 | undecided | ss_cold: undecided (38 undecided); ff_hot: -15.5 to 75.5 | no | ss_cold: undecided; ff_hot: +2.0 / +2.0 | no | no (6 of 12 wrong) | 0.87 | -5.9 | 42.2 (ff_hot) | 4.99 | 163 |

The supply current with SE low at every corner and crossing, bias included (uA, from VDD). The
current from VPRE is under 0.03 uA in every new form and at most 0.32 uA in the step-4 comparator,
whose column in the table above adds the two.

| corner | step-4 StrongARM | auto-zeroed front end | auto-zeroed, high bias | preamplifier |
|---|---|---|---|---|
| tt | 0.00 | 29.7 | 61.8 | 30.4 |
| ss_hot | 0.01 | 21.0 | 41.3 | 22.5 |
| ss_cold | 0.00 | 20.5 | 43.1 | 20.4 |
| ff_hot | 0.37 | 41.7 | 84.4 | 42.2 |
| ff_cold | 0.00 | 42.3 | 91.2 | 41.2 |
| sf | 0.00 | 31.2 | 65.0 | 29.1 |
| fs | 0.00 | 28.5 | 59.0 | 31.8 |
| ss_cold_hv | 0.00 | 30.6 | 67.6 | 29.5 |
| ff_hot_lv | 0.31 | 30.3 | 58.7 | 31.9 |
| sf_cold_lv | 0.00 | 25.8 | 54.2 | 23.4 |
| sf_hot_lv | 0.11 | 26.4 | 51.9 | 25.5 |
| fs_cold_lv | 0.00 | 23.3 | 48.6 | 26.0 |
| fs_hot_lv | 0.05 | 23.8 | 46.4 | 27.9 |
| ss_cold_bcs | 0.00 | 23.7 | 48.4 | 24.2 |
| ss_hot_bcs | 0.01 | 24.1 | 45.7 | 26.3 |
| ff_cold_wcs | 0.00 | 36.2 | 80.3 | 34.8 |
| ff_hot_wcs | 0.37 | 36.0 | 75.3 | 35.9 |

### Hand checks
The threshold step and the bias current were each held at one point against a hand calculation
(`python3 hand.py`, results/hand.json, on the working tree committed as bcd01f7). The bias by hand is the
voltage across the resistor in the operating point over 260 ohm per square times its squares; the
simulated figure is the supply current of the bias branch alone. tests/test_detector_study.py
repeats the auto-zeroed form's threshold and both bias currents and requires 20 % agreement, and
that twice or half the hand figure fails.

| form | threshold by hand at 1.2 V (mV) | simulated at tt (mV) | bias by hand (uA) | simulated (uA) |
|---|---|---|---|---|
| auto-zeroed front end | 31.4 | 32.5 | 9.34 | 9.53 |
| auto-zeroed, high bias | 31.4 | 32.5 | 19.65 | 19.97 |
| preamplifier | 50.4 | 29.5 | 9.50 | 9.71 |

The preamplifier's threshold does not follow its capacitor ratio: it reads 29.5 mV at tt
against 50.4 mV by hand. In exploratory runs of this step whose scripts were not kept, its
reference switch (a PMOS) lifted the held reference by about 17 mV as it opened, so the threshold
carries that switch's charge and its corner spread. The auto-zeroed forms meet their hand figure
within 4 %, because the signal stage and its twin take the same switch charge.

### What each form misses
- The step-4 comparator holds its window without mismatch at every corner (13.5 to 24.5 mV
  beside the amplifier on schematic) and settles within 1 mV, but over 40 samples its thresholds
  run from -41.5 to 72.5 mV.
- The auto-zeroed front end at the idle budget (at most 42.3 uA) decides too late at ss_cold. Its
  latch fires 246 ps after the bitline switch closes there, and ISVALID reaches only 32.6 % of VDD
  by the read time. After an F at ss_cold its next threshold is 54 mV higher than a single read's.
  In exploratory probes of this step (scripts not kept), the plates returned so late at that
  corner that the stage was still settling when the next read began.
- At about three times the bias current (20.0 uA in the bias branch, 91.2 uA in all at ff_cold) the
  auto-zeroed front end decides at every corner (ISVALID at least 99.4 % of VDD at the read time),
  settles within 1 mV at ff_hot, and holds the window at ss_cold (14.5 to 42.5 mV against 11.8 to
  47 mV). After an F at ss_cold, though, its next threshold is still 30 mV high. At ff_hot its
  40 samples spread from 7.5 to 62.5 mV. Its latch fires only 113 ps after the bitline switch
  closes at ff_hot (246 ps at ss_cold), because the fire delay is a chain of inverters. In
  exploratory runs of this step (scripts not kept), turning on one device group's mismatch at a
  time put most of the spread at ff_hot in the latch's devices, and firing later missed the read
  time at ss_cold.
- The preamplifier with output storage does not decide at ss_cold (39 of 40 samples undecided)
  and spreads from -52.5 to 91.5 mV at ff_hot. The most likely cause is that its gain of a few
  does not cover the latch's offset; this was not traced further.
- Every form, the step-4 comparator included, leaves ISVALID high at the start of a read that
  follows a one-fall read at ss_cold: the reads where both or neither bitline falls then read valid
  1 by the read bench's rule, although ISVALID is 0 at the read time. The first read's ISVALID has
  not fallen in the 400 ps of SE low (review D7). The new forms reset the latch from seb, so the
  remaining delay is most likely in the AOI22 and the ISVALID driver.
- The detectors' kick is small in the auto-zeroed forms (0.02 mV at ff_cold). The bitline sees
  only a 0.3 um switch onto CIN's far plate, which sits at the bitline's own level.
- Every new form reads 5.0 to 6.4 times slower than the amplifier alone in the same deck on
  schematic (the step-4 comparator 4.6 times). The extracted run cost of the chosen form
  against 2.0 s is step 4c's.

### The choice
No form meets the window on schematic, so by the architecture's rule step 4c draws the best one:
the auto-zeroed front end at the higher bias (benches/study/detector/chosen/). It holds the
window at ss_cold, decides by the read time at every corner, settles at ff_hot and has the least
kick. Its misses stay written down with their figures: the window at ff_hot (7.5 to 62.5 mV over 40 samples), settling after an F at
ss_cold (+30 mV), the both-fall and neither-fall reads that follow a one-fall read at ss_cold, and
two own budgets, idle current (91.2 uA against 50 uA per slice) and size (about 217 um against
121.12 um, aiming under 60 um). The budgets stay as they are (review D6). The valid rows stay in
signoff/pending.

### Not run
- Nothing of this section ran after extraction or at the corners' own wiring.
- The sequences and the settling ran only nominally, at ss_cold and ff_hot.
- The read time against the amplifier alone is on schematic; the extracted 2.0 s budget is step
  4c's.
- The step-4 exploratory scripts try1, cand, dvar, hvar, mcvar, split, kconn, kgrid, setail and
  segrid were removed in this step; git keeps them, and the figures above that name them were
  committed with those scripts in commit 29af088.

### First layout of the chosen form
Step 4c's first layout of the chosen form was not signed off, so the cell in signoff is still the
step-4 comparator. The generator, its schematic and the runs named below are on the branch
wip/step4c, whose last commit is 59c54c6. What it showed:

- The form routes in 8.0 um only with each comparator given its own copy of the timing, so that
  its control nets stay in its half of the cell, and with the pass-throughs raised to Metal5
  between the edges. The caps keep the study's areas in shapes that fit beside them (CIN 2.2 x
  3.315 um, CB and CIW 1.8 x 4.05 um, and 1.145 um squares, the least that meets MIM.f). The cell
  is 313.4 um tall, against 121.12 um for step 4 and the 60 um aimed at.
- It passes DRC, LVS, extraction and LEF in signoff (`signoff run signoff/readpath.toml --only
  drc,lvs,lef,pex` on the branch), but it does not work after extraction. On the last commit of
  the branch the detector bench at tt reads th_bl_mv 49.25 and finds no threshold for BLB, which
  says F at every level; on the read bench BL's kick is 11.1 to 14.0 mV at tt and ff_hot and
  ISVALID is wrong on every BL-fall and neither-fall read.
- The cause is the wiring of the high-impedance nodes. After extraction g and k carry about
  10 fF, d and r 9 to 11 fF and ld and lr about 6 fF, against 2 to 3 fF of devices in the
  schematic. In the 300 ps before the latch fires the gain stages then develop 35 to 47 mV
  between d and r instead of about 135 mV, the latch inputs see 10 to 20 mV instead of about
  120 mV, and the StrongARM latch sits near its balance for about 200 ps, where its own layout
  offset decides. Halving RB from 17.5 to 8.75 um, four times the study's bias current, moved
  the latch inputs by less than 2 mV, so the node capacitance and the kickback of the latch
  inputs hold the integration, not the bias.
- Control nets that run beside those nodes moved them by 10 to 60 mV each: 0.4 to 1.6 fF from
  az2, azb2 or dl3 into one twin and not the other. The branch's router keeps them apart, also
  diagonally, but a layout that works must also mirror each twin pair of the front end about the
  cell's middle, as the step-4 cell did for its latch, and cut the wiring on those nodes.
- The extracted read of amplifier and detector took 55 s on one core at the deck's 2 ps step and
  20 s at 10 ps (commit 519a6c5, tt, BLB falling), with the kicks within 0.3 mV and ISVALID at
  the read time within 1.1 % of VDD of the 2 ps run, against the 2.0 s budget (review D5).

## Benches
| bench | deck | what it prints | rows |
|---|---|---|---|
| detector | benches/detector.sp | th_bl_mv, th_blb_mv: the bitline level below VPRE at which each comparator changes from H to F | detector_th_bl, detector_th_blb (locked, stretch) |
| detector_read | benches/detector_read.sp | kick_bl_mv, kick_blb_mv, valid, isvalid_rd_pct, isvalid_peak_pct, dout_bit, doutb_bit | fd_kick_bl, fd_kick_blb, fd_valid_on_read, fd_valid_both_fall, fd_isvalid_glitch (binding, met after extraction in this step); fd_kick_bl_ladder, fd_kick_blb_ladder (stretch, no limit) |

The detector bench bisects both comparators at once in 8 steps over 0 to 128 mV (0.5 mV), then
checks that each comparator has fully decided at the read time 10 mV either side of its result.
A comparator that never changes its decision over the range, or that has not decided, prints no
figure. With `sweep = 1` the same deck steps both bitlines in 1 mV steps instead. At tt on
schematic the bisection reads 22.25 mV (BL) and 22.75 mV (BLB), and the sweep first reads F at
23 mV for both, within 1 mV (tests/test_detector_bench.py at commit ad89cbc). Moving the VPRE pin
by -10 and +10 mV moves both thresholds by +10.0 and -9.5 mV, which catches a swapped sign. The
study's own bench th.sp reads 22.5 and 23.5 mV at the same point (`python3 study.py step`,
results/step.json), a second simulation of the study's threshold figure.

The read bench takes the amplifier and the detector on the pi loads of the locked read bench,
with dir +1 (BLB falls 50 mV), -1 (BL falls), 0 (both fall) and 2 (neither falls). valid is
ISVALID at half VDD: at dir +1 and -1 its level at the read time, at dir 0 and 2 the highest level
from SE's rise to the read time. In CI both benches run the seven corners nominally after
extraction; the slice's valid rows take the same reads over 40 samples in the next step.
