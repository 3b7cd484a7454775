* cml_latch whose only rail capacitance goes to node 0; every rail but VSS under D/D_N is missing
.subckt cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
C0 Q 0 2.4f
C1 Q_N 0 2.4f
C2 D VSS 0.7f
C3 D_N VSS 0.7f
.ends cml_latch
