* clock and data ports in the wrong order
.subckt cml_latch CK CK_N D D_N Q Q_N VBN VDD VSS
X0 VDD Q_N VSS rppd l=5.63u w=0.5u
.ends
