* Hand-made extracted netlist for the wiring sums
.subckt small a_bl b_bl p_bl q_bl h_bl f_bl VSS
C0 a_bl__n1 VSS 2f
C1 a_bl__n2 b_bl__n1 0.5f
C2 b_bl VSS 2.25f
C3 p_bl q_bl__x 300a
C4 p_bl VSS 1e-15
C5 q_bl VSS 1.2f
C6 h_bl VSS 3f
C7 f_bl__m VSS 3.5f
.ends
.subckt small_blb a_blb b_blb p_blb q_blb h_blb f_blb VSS
C10 a_blb VSS 1f
C11 b_blb VSS 1f
C12 p_blb VSS 1f
C13 q_blb VSS 1f
C14 h_blb VSS 1f
C15 f_blb VSS 1f
.ends
