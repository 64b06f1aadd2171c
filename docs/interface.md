# pk_sense_amp: the interface

These facts do not drift between releases. Positions come from docs/layout.md, built by `make gds`.

## Cell
- Name: pk_sense_amp.
- Width: 8.0 um, two 4.0 um columns. Height follows the sizes (docs/layout.md).
- Ports: BL BLB SE VDD VSS DOUT DOUTB X_BL X_BLB X_DOUT X_DOUTB.

## Pins and edges (x in um from the west edge, all on Metal3)
- BL at 1.16 and BLB at 2.84 on the south edge.
- DOUT at 1.58 and DOUTB at 2.42 on the north edge.
- x 2.00 is kept free for ISVALID, which the fault detector adds in the slice.
- X_BL at 5.16, X_DOUT at 5.58, X_DOUTB at 6.42 and X_BLB at 6.84: straight wires from the
  south to the north edge, connected to no device.
- x 6.00 is kept free for X_ISVALID.
- SE, VDD and VSS: Metal2 rails over the full width, pins on the west and east edges.
- A Metal2 slot for VPRE is kept empty (docs/layout.md, Rails).

## Function
- DOUT is 1 when BL is above BLB; DOUTB is its complement.
- While SE is low, both outputs rest low and the latch precharges.
- SE high senses; the outputs hold until SE falls.

## Timing (stated; held by signoff rows)
- The read time is 1.0 ns after SE crosses 50 % (locked read bench).
- The delay and read-time figures hold with 10 fF on each of DOUT, DOUTB and ISVALID, the loads
  of the read benches, and leave out the pass-through wiring of an offset row, where a lower
  slice's DOUT, DOUTB and ISVALID climb through the upper slice's X_DOUT, X_DOUTB and X_ISVALID
  tracks. With 10 fF on ISVALID the rows fd_valid_on_read, fd_valid_both_fall and
  fd_isvalid_glitch hold at the seven corners; the least margin is ISVALID at 84.6 % of VDD at
  the read time at ss_hot with BL falling ("pk_fault_detector: threshold study, layout and
  benches", section After extraction). The pending row of pk_sense_tile says which rows an
  offset row of the drawn cells misses.
- Least SE-low time between two reads: 400 ps.
  The row read_after_opposite holds it: benches/backtoback.sp reads the opposite value first,
  keeps SE low for 400 ps, then reads 50 mV at every corner, after extraction.
- The amplifier alone needed 186 ps of SE low at ss_hot on schematic
  (docs/postlayout.md, `python3 se_low.py g4 ss_cold ss_hot tt ff_cold`) and 272 ps after
  extraction, for g4 at VDD - 50 mV precharge; 400 ps leaves room for the bitline precharge of
  the array. Point h1 was not bisected again; read_after_opposite holds it at 400 ps.

## Bitlines
- The precharge level VPRE is VDD at every corner ("pk_sense_amp: schematic sizing study", section
  Precharge level). The VPRE rail can be tied to VDD.
- The amplifier's inputs are NMOS gates: no DC current from the bitlines.

# pk_bitcell_6t: the interface

The project's own 6T cell. Cells mirror about their north and south edges into a column, and
sit side by side on the 4.0 um pitch in a row. The layout and its checks are described in
"pk_bitcell_6t: sizing, layout and extraction".

| pin | layer | where | direction |
|---|---|---|---|
| BL | Metal3 | x 1.16 um, south to north edge | inout |
| BLB | Metal3 | x 2.84 um, south to north edge | inout |
| WL | Metal2 | west to east edge, near the south edge | input |
| VSS | Metal1 | rail on the south edge, full width | ground |
| VDD | Metal1 | rail on the north edge, full width | power |

- Width 4.0 um. The height is set by the drawing (2.34 um at the sizes of this step).
- Ports in the order BL BLB WL VDD VSS.
- BL and BLB meet pk_sense_amp's BL and BLB pins at the same x, on the same layer.
- Each rail is half of a rail shared with the mirrored neighbour; the two halves make a 0.32 um
  rail. The NWell runs along the north edge and merges with the neighbour's.
- WL high connects Q to BL and QB to BLB. A cell storing 1 holds Q high.
