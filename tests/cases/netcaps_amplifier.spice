* Hand-made extracted amplifier netlist for the wiring sums
.subckt amp sn snb DOUT DOUTB VSS VDD
C0 sn__a_1 VSS 3f
C1 sn snb__a_2 0.4f
C2 snb VDD 2.5f
C3 DOUT sn__a_3 150a
C4 DOUTB VDD 1f
C5 DOUT DOUTB 0.2f
.ends
