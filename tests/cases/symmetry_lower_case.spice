* pair and rails written in lower case on the .subckt line and in mixed case below
.SUBCKT Pairs q q_n vbn vdd vss
C0 q vss 2.00f
C1 Q_N VSS 2.00f
C2 Q vdd 0.50f
C3 q_n Vdd 0.50f
C4 q VBN 0.30f
C5 q_n vbn 0.30f
.ENDS
