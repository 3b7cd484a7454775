* a line that is no element
.subckt cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
X0 VDD Q_N VSS rppd l=5.63u w=0.5u
%%%% 0.3382p pd=2.16u
C0 Q VSS 2.4f
.ends
