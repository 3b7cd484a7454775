* made-up: the kit flip-flop without its reset pin
.subckt sg13g2_dfrbp_1 Q Q_N CLK D VDD VSS
X0 Q inner VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Q inner VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_dfrbp_1
