# pk_fault_detector: threshold study, layout and benches

pk_fault_detector tells the system whether a read was valid. It holds two comparators, one for
each bitline, that compare the bitline with a reference a set amount below the precharge level
VPRE. Each comparator says either "fell" (F) or "held" (H), and ISVALID is high when exactly one
bitline fell. The comparators sit on the same bitlines as pk_sense_amp, so their inputs add to
the amplifier's kick, and their window is half the amplifier's. Each comparator must say F at
VPRE - 50 mV and H at VPRE with the kick on it, at all seven corners and for every sample.

The cell is drawn and clean in DRC, LVS, extraction and LEF, and the amplifier and detector
together kick at most 12.58 mV on the pi after extraction. After extraction the detector does
not yet work, however: its thresholds leave the window and it has not decided by the read time
at ss_hot and ss_cold (see After extraction). It stays open in signoff/pending, and the pass rule
of the study below is not met on schematic either.

Unless a section says otherwise, the figures come from schematic runs of
netlist/pk_fault_detector.spice on the kit's models, made with the scripts in
benches/study/detector/ on the working tree of this step. The bench and harness are
benches/study/detector/th.sp and fd.py; each script's name is given with its figures.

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
this step plus the comparator's own offset. sed fires the tails one inverter after seb, so the
step lands before the comparison starts.

The kick of the inputs is cancelled by two sets of small NMOS devices on the bitline and on vr
(MKS, MKR and MKE, MKF). The first set is released by u, an inverter of t with a high switching
point, so it follows the input's channel as it forms. The second is released by sed, which
leads it. With the earlier 2.0 / 0.5 um inputs on the detector alone at ff_cold, either set alone
left a peak of more than 20 mV on the bitline and the two together 14.5 mV (split.py, kick.py).
kgrid.py sized the two sets for the inputs of the cell.

The output form is the architecture's. F = not b and H = not a rest low while SE is low, because
a and b are precharged high, and exactly one of them rises when the latch resolves. An AOI22 and
an inverter give ISVALID = F_BL.H_BLB + H_BL.F_BLB. Every input of that gate only rises during a
sense, so ISVALID cannot pulse on a read where both bitlines fall or neither does, however the
two comparators race.

| group | devices | W / L (um), fingers | role |
|---|---|---|---|
| inputs | MIS, MIR | 1.0 / 0.5, 1 | bitline and reference inputs |
| input dummies | MDI1, MDI2 | 1.0 / 0.5, 1 | ends of the input pair's rows |
| tail | MT | 2.0 / 0.13, 2 | fired by sed |
| NMOS latch | MLNA, MLNB (dummies MDN1, MDN2, 1.0 um) | 2.0 / 0.3, 2 | regeneration |
| PMOS latch | MLPA, MLPB (dummies MDP1, MDP2, 1.0 um) | 2.0 / 0.15, 2 | regeneration |
| precharge | MPA, MPB, MPP, MPQ, MPT, MEQ | 0.5 / 0.13, 1 | reset while SE is low |
| reference | MSR; MHR; MC | 4.0 / 0.13, 4; 8.0 / 3.6, 4; 4.0 / 0.4, 4 | sampler, hold, step |
| cancellers | MKS, MKR; MKE, MKF | 0.4 / 0.5, 1 | kick cancellers driven by u and by sed |
| u inverter | MUP; MUN | 4.0 / 0.13, 4; 1.0 / 0.13, 1 | drives the late cancellers |
| outputs | MOPF, MOPH; MONF, MONH | 0.3 / 0.13; 0.6 / 0.13 | F and H |
| shared | MSBP, MSBN; MSDP, MSDN | 3.0, 2.0 / 0.13; 1.2, 0.6 / 0.13 | seb, sed |
| shared | MXN1-4, MXP1-4; MVP, MVN | 0.6 / 0.13; 0.6, 0.3 / 0.13 | AOI22, ISVALID driver |

The names above carry the suffix _BL or _BLB in the netlist, one set for each comparator. The
sizes come from picketcells/sizing.py, which writes sizes.toml and stamps the schematic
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
  full overdrive, and 9 of 16 samples at tt did not change their decision between 0 and 128 mV (dvar.py).
- A comparator fired from VDD through a header, with its nodes reset low and its inputs' channels
  always formed (the "header" variant), kicked only 2 mV, but its latch sat at half VDD for up to
  a nanosecond and its threshold ranged from 13.5 to 67.5 mV over the corners (hvar.py).
- The first PMOS step capacitor sat in its own NWell tied to seb. A PMOS in the common VDD well,
  inverted by seb, gives a similar corner spread at 4.0 um (15 mV, against 18 mV), so the cell
  needs one well (mcvar.py).
- Back-to-back reads at ss_cold first read 36 mV high after opposite data, because t and the
  latch nodes had not been reset in the 400 ps of SE low. MPT and MEQ were added, and the second
  read now matches the first within 1 mV at ss_cold and ff_hot (second.py).

## Output form
The two comparators resolve furthest apart in time on a read where neither bitline falls, at
ss_cold for mismatch sample 25: BLB's comparator decided 411 ps before BL's. race.py ran the
amplifier and detector together (benches/study/detector/race.sp, the detector_read bench with
the decision times added) at seven corners over 40 samples on reads where both bitlines fell and
where neither did, 560 runs, and picked that case. The four reads at that corner and sample:

| read | comparators apart (ps) | ISVALID at the read time (% of VDD) | ISVALID peak over sense and precharge (% of VDD) | valid |
|---|---|---|---|---|
| BLB falls (dir +1) | 176 | 0.0 | 0.16 | 0 |
| BL falls (dir -1) | 5 | 95.1 | 103.2 | 1 |
| both fall (dir 0) | 149 | 0.0 | 0.16 | 0 |
| neither falls (dir 2) | 411 | 0.0 | 0.16 | 0 |

A race of 411 ps leaves ISVALID at 0.16 % of VDD, so the output form holds. The read with BLB
falling reads valid 0 here because, in this sample, the BLB comparator's threshold lies above
50 mV and it says H. That is a wrong decision, not a race. Over the 560 runs, ISVALID rose above
10 % of VDD in 54 reads, each one a read where a comparator's threshold in that sample lay
outside the window (most at ff_hot and ff_cold with both bitlines falling). The pass rule below
counts them.

## Threshold mechanisms
Two mechanisms were simulated with the same comparator. In the first (the cell as drawn) the
reference is sampled from VPRE and stepped down by MC. In the second, MIR's gate sits on VPRE
itself, MIR is 0.92 um wide against MIS's 1.0 um, and the sampler, hold, step and vr cancellers
are left out, so the threshold is set by sizing alone. study.py measures each comparator with
the threshold bench th.sp: a bisection on the bitline level below VPRE, 8 steps from -64 to
+192 mV, read at SE's 50 % point plus 1 ns. The supply current with SE low is an operating point
(idle.sp). The second read follows a read of opposite data (200 mV on the other bitline) after
400 ps of SE low. The table is written by table.py from results/step.json and
results/sized.json (`python3 study.py step`, `python3 study.py sized '{"mir_w_um": 0.92}'`,
seeds 1 to 40).

| mechanism | comparator | threshold at tt / ss_hot / ss_cold / ff_hot / ff_cold / sf / fs (mV) | sigma of 40 at tt (mV) | 40 at ss_cold, least to most (mV) | 40 at ff_hot (mV) | most current from VDD / VPRE, SE low (nA) | second read at ss_cold, mean (sigma) against one read (mV) | samples undecided |
|---|---|---|---|---|---|---|---|---|
| sampled reference, capacitor step | BL | 32.5 / 28.5 / 25.5 / 40.5 / 38.5 / 34.5 / 30.5 | 16.2 | -2.5 to 60.5 | -11.5 to 83.5 | 217 / 316 | 24.3 (14.3) against 23.7 | 0 |
| sampled reference, capacitor step | BLB | 32.5 / 28.5 / 25.5 / 41.5 / 38.5 / 34.5 / 30.5 | 15.9 | -20.5 to 51.5 | -3.5 to 63.5 | 217 / 316 | 23.1 (15.4) against 22.4 | 0 |
| input sizing alone | BL | 30.5 / 27.5 / 20.5 / 43.5 / 37.5 / 30.5 / 30.5 | 16.4 | -8.5 to 55.5 | -1.5 to 91.5 | 217 / 0 | 19.1 (14.6) against 19.1 | 0 |
| input sizing alone | BLB | 30.5 / 27.5 / 20.5 / 43.5 / 37.5 / 30.5 / 30.5 | 14.4 | -10.5 to 42.5 | -6.5 to 80.5 | 217 / 0 | 18.0 (12.6) against 18.0 | 0 |

The capacitor step holds its mean tighter over the corners (25.5 to 41.5 mV) than sizing alone
(20.5 to 43.5 mV, close to the 21.8 to 43.8 mV of the design review, finding B3), because the
step is a fixed share of VDD while the sized input pair's offset follows its overdrive. Neither
cancels mismatch: the sigma over 40 samples at tt is 14 to 17 mV in both. Offset storage while
SE is low would cancel it, but it holds each comparator biased, with current flowing, in the
array's idle state. It was not simulated in this step. With SE low, neither mechanism draws more
than 217 nA from VDD (ff_hot, leakage). The sampled reference also draws up to 316 nA from VPRE
at ff_hot, most likely the gate leakage of the hold and step capacitors through the sampler (not
traced further); sizing alone draws none.

## Pass rule
For each comparator, the worst sample at ss_cold and at ff_hot must lie above 0 mV plus the kick
on a held bitline and below 50 mV. The kick with the amplifier attached (the larger of the two bitlines) is
7.45 mV at ss_cold and 9.73 mV at ff_hot on schematic (ampalone.py). From the table above:

| comparator | ss_cold, least and most of 40 (mV) | ff_hot, least and most of 40 (mV) | window | verdict |
|---|---|---|---|---|
| BL | -2.5 and 60.5 | -11.5 and 83.5 | 7.5 to 50 at ss_cold, 9.7 to 50 at ff_hot | outside |
| BLB | -20.5 and 51.5 | -3.5 and 63.5 | the same | outside |

The pass rule is not met. With the corner means 15 mV apart, each comparator needs a sigma of
about 5 mV, and it has 14 to 21 mV. groups.py turns the mismatch of one device group on at a
time (14 samples at tt, BL comparator):

| group with mismatch | sigma (mV) |
|---|---|
| inputs MIS, MIR | 10.7 |
| NMOS latch | 7.6 |
| PMOS latch | 3.4 |
| outputs | 1.7 |
| precharge | 1.3 |
| reference, cancellers, tail, shared logic | below the bench's 1 mV step |

The inputs are 0.5 um2 each because the kick row allows no more. With 1.0 um2 inputs
(2.0 / 0.5 um, cancellers doubled) the amplifier and detector together kicked 19.7 mV at
ff_cold on schematic (resize.py), against the 15 mV limit, and no canceller sizing of kgrid.py
brought 0.5 um2 inputs below 10.7 mV at ff_cold. The conflict of the design review (finding R3) therefore
stands: a passing comparator needs an offset that its input area cannot give within the kick
budget, and a next attempt needs offset cancellation or inputs whose channel does not switch.

## No DC path while SE is high
hold.py runs the amplifier and detector with the detector on its own supply and SE high for
5 ns, and averages the detector's supply current over 0.8 ns once every node has settled. It
reads at most 390 nA (ff_hot, leakage) and under 30 nA at every other corner, so once a
comparator has resolved no path is left from VDD to VSS. A sample at one time point instead of
an average read up to 26 uA at ff_cold, which is the solver's ringing on the large capacitors
(MHR, the bitlines), not supply current: its size and sign changed when any one of many devices
was removed from the netlist.

## Kick
Kick is the peak change of each bitline at the pin from its level just before SE rises, over
the sense and the following precharge, with the amplifier and the detector on the same bitlines
(the detector_read bench). The detector's share is the kick with both circuits less the
amplifier's alone.

| corner | pi, amplifier alone (mV) | pi, with detector (mV) | ladder, amplifier alone (mV) | ladder, with detector (mV) | pi after extraction, with detector (mV) | ladder after extraction (mV) |
|---|---|---|---|---|---|---|
| tt | 7.29 | 8.94 | 16.04 | 14.72 | 11.35 | 17.62 |
| ss_hot | 5.93 | 6.97 | 12.07 | 11.32 | 9.46 | 14.41 |
| ss_cold | 5.95 | 7.45 | 10.81 | 10.03 | 10.08 | 16.12 |
| ff_hot | 8.99 | 9.73 | 21.03 | 19.28 | 12.58 | 17.62 |
| ff_cold | 8.21 | 10.79 | 19.10 | 17.40 | 12.54 | 21.30 |
| sf | 6.81 | 8.96 | 15.41 | 14.26 | 11.46 | 17.56 |
| fs | 7.91 | 8.91 | 16.71 | 15.44 | 11.32 | 17.67 |

Each figure is the larger of the two bitlines over both read directions. The schematic columns
come from ampalone.py. The extracted columns come from
`signoff sim signoff/readpath.toml detector_read -j 2` on the drawn cell of this step, with
signoff's own extraction of both cells. On schematic the detector's share at ff_cold is 2.6 mV,
inside its 5 mV budget; on the ladder the detector lowers the peak, because its cancellers act
against the amplifier's kick. After extraction the pi rows fd_kick_bl and fd_kick_blb are met at
every corner (12.58 mV at most), so they are binding from this step on. The 4-section ladder
reads up to 21.30 mV (own stretch rows, no limit).

## After extraction
The drawn cell is 8.0 by 113.58 um (docs/layout.md, Layout of pk_fault_detector). After
signoff's extraction the detector bench and the read bench give:

| corner | th_bl_mv | th_blb_mv | valid, dir +1 and -1 | ISVALID peak, dir 0 and 2 (% of VDD) |
|---|---|---|---|---|
| tt | not decided | 63.75 | 0, 0 | 1.45 |
| ss_hot | not decided | not decided | 0, 0 | 0.92 |
| ss_cold | not decided | not decided | 0, 0 | 0.99 |
| ff_hot | 98.75 | 80.75 | 0, 0 | 1.51 |
| ff_cold | 85.75 | 69.75 | 0, 0 | 1.82 |
| sf | not decided | 64.75 | 0, 0 | 1.53 |
| fs | not decided | 63.75 | 0, 0 | 1.37 |

"Not decided" means the detector bench found neither F nor H above half VDD at the read time
10 mV from its own bisection result, so it printed no threshold. The thresholds come from
`signoff sim signoff/readpath.toml detector`, the other columns from the detector_read run of
the kick table.

Two causes were found with the schematic and each net's extracted wiring as one capacitor to
VSS (wired.py, symwired.py and target.py, with the wiring of the first drawn layout in
results/wiring_first_layout.json):
- The threshold moves about 30 mV for each fF of difference between p and q, or between a and
  b. At tt, 8 fF on both p and q gives 33.5 mV, 8 and 7 fF give 2.5 mV, and 7 and 8 fF give
  63.5 mV. The drawn p and q carry 7.3 and 8.3 fF of wiring. With every pair made equal, the
  comparators that decide read 29.5 to 39.5 mV again.
- The comparator is slow at the ss corners. With equal pairs and the wiring of a compact layout
  (a and b 6 fF, p and q 4 fF, t 6 fF, u 5 fF, vr 10 fF, f and h 8 fF) it decides by the read
  time at every corner only with larger output and SE drivers (MOPF and MOPH 1.2 um, MSBP 6 um,
  MSBN 3 um, MSDP 4 um, MSDN 2 um); with the drawn sizes, or at twice that wiring, it does not
  at ss_hot and ss_cold. The drawn
  layout carries about 14 fF on a and b.
As a check of that model at one point, the lumped wiring gives 59.5 mV at tt for the BL
comparator where the full extraction of the same layout gave 51.75 mV.

A mirrored layout was tried as well and not kept. Each pair was drawn in one row (dummy, A, B,
dummy) with A on the west and B mirrored on the east, and four columns were run on past their
last track to trim the lighter node. After extraction p and q then matched within 0.05 fF and a
and b within 0.05 fF in both comparators (5.7 and 10.2 fF), but h_bl still carried 6.3 fF more
than f_bl, where seb's Metal4 runs beside it. The BLB threshold fell to 1.75 to 5.25 mV, because
b_blb couples more than a_blb to the nets that switch (SE, f_blb), neither comparator decided at
ss_hot and ss_cold, and on a neither-fall read at ff_cold ISVALID reached 101 % of VDD. Equal
totals are therefore not enough: the coupling of each latch node to switching nets must match as
well. These figures come from `signoff run signoff/readpath.toml --only drc,lvs,pex,lef` and
`signoff sim signoff/readpath.toml detector_read detector -j 3` on a scratch copy of this tree
with that generator, which was not committed.

One change of the circuit was tried on the drawn layout and not kept: firing the tails from SE
itself, with larger SE, output and ISVALID drivers and a larger step capacitor. On the lumped
model it decided at every corner at twice the compact wiring (setail.py), but after extraction its kick reached
16.84 mV at ff_hot (`signoff sim signoff/readpath.toml detector_read detector -j 4`) and its thresholds rose to 48 to 92 mV, so the drawn cell keeps the sizes above.

The next attempt for this cell needs a layout in which each latch node sees the same neighbours
as its twin, not only the same total, with every internal net near the compact wiring above, and
faster output and SE drivers for the ss corners. The pass rule needs a new mechanism as well.

## Benches
| bench | deck | what it prints | rows |
|---|---|---|---|
| detector | benches/detector.sp | th_bl_mv, th_blb_mv: the bitline level below VPRE at which each comparator changes from H to F | detector_th_bl, detector_th_blb (locked, stretch) |
| detector_read | benches/detector_read.sp | kick_bl_mv, kick_blb_mv, valid, isvalid_rd_pct, isvalid_peak_pct, dout_bit, doutb_bit | fd_kick_bl, fd_kick_blb, fd_valid_both_fall, fd_isvalid_glitch (binding, met after extraction in this step); fd_kick_bl_ladder, fd_kick_blb_ladder, fd_valid_on_read (stretch) |

The detector bench bisects both comparators at once in 8 steps over 0 to 128 mV (0.5 mV), then
checks that each comparator has fully decided at the read time 10 mV either side of its result.
A comparator that never changes its decision over the range, or that has not decided, prints no
figure. With `sweep = 1` the same deck steps both bitlines in 1 mV steps instead. At tt on
schematic the bisection reads 32.25 mV for both comparators and the sweep first reads F at
33 mV, within 1 mV (tests/test_detector_bench.py). Moving the VPRE pin by -10 and +10 mV moves
both thresholds by +10.0 and -9.5 mV, which catches a swapped sign. The study's own bench th.sp
reads 32.5 mV at the same point, a second simulation of the study's threshold figure.

The read bench takes the amplifier and the detector on the pi loads of the locked read bench,
with dir +1 (BLB falls 50 mV), -1 (BL falls), 0 (both fall) and 2 (neither falls). valid is
ISVALID at half VDD: at dir +1 and -1 its level at the read time, at dir 0 and 2 the highest level
from SE's rise to the read time. In CI both benches run the seven corners nominally after
extraction; the slice's valid rows take the same reads over 40 samples in the next step.
