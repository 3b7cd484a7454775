* RC extraction: Q in Magic's pieces (Q.n1, Q.n2), Q_N in signoff's (Q_N__1), rails between ports
.subckt pairs Q Q_N VBN VDD VSS
X0 VDD Q VSS rppd l=5.63u w=0.5u
X1 VDD Q_N VSS rppd l=5.63u w=0.5u
X2 Q.n2 VBN VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 Q_N__1 VBN VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 Q Q.n1 12.5
R1 Q.n1 Q.n2 8.1
R2 Q_N Q_N__1 20.6
R3 VDD Q 2k
R4 VDD Q_N rppd l=5.63u w=0.5u
R5 VBN bridge 40
R6 bridge Q_N 40
Rfloat0 island 0 1e15
C0 Q VSS 0.50f
C1 Q.n1 VSS 0.80f
C2 Q.n2 VSS 0.70f
C3 Q_N VSS 1.00f
C4 Q_N__1 VSS 1.00f
C5 Q.n1 VDD 0.40f
C6 Q_N__1 VDD 0.40f
C7 Q.n2 VBN 0.30f
C8 Q_N VBN 0.30f
C9 bridge VSS 5.00f
C10 island Q_N 5.00f
C11 Q Q.n1 9.00f
.ends
