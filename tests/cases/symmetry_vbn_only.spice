* two-pair cell whose Q/Q_N differ only in capacitance to VBN
.subckt pairs A A_N Q Q_N VBN VDD VSS
X0 Q A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Q_N A_N VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 A VSS 1.00f
C1 A_N VSS 1.00f
C2 A VDD 0.20f
C3 A_N VDD 0.20f
C4 A VBN 0.10f
C5 A_N VBN 0.10f
C6 Q VSS 2.00f
C7 Q_N VSS 2.00f
C8 Q VDD 0.50f
C9 Q_N VDD 0.50f
C10 Q VBN 0.30f
C11 Q_N VBN 0.90f
C12 Q Q_N 0.40f
.ends
