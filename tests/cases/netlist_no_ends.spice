* cut off before .ends
.subckt cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
X0 VDD Q_N VSS rppd l=5.63u w=0.5u
X1 sb Q Q_N VSS sg13_lv_nmos ad=0.3382p pd=2.16u as=0.3382p ps=2.16u w=1.78u l=0.13u
