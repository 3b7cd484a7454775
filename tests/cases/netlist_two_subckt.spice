* two subcircuits where one is expected
.subckt cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
X0 VDD Q_N VSS rppd l=5.63u w=0.5u
.ends
.subckt cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
X0 VDD Q VSS rppd l=5.63u w=0.5u
.ends
