* capacitors alone
.subckt cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
C0 Q VSS 2.4f
C1 Q_N VSS 2.4f
.ends
