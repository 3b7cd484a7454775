* made-up stand-in for the kit flip-flop: output inverters behind a storage node
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X0 Q inner VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Q inner VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VDD store inner VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS store inner VSS sg13_lv_nmos w=0.74u l=0.13u
X4 Q_N store VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 Q_N store VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X6 store CLK D VSS sg13_lv_nmos w=0.42u l=0.13u
X7 store RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
Cw0 Q VSS 2.4e-16
.ends sg13g2_dfrbp_1
