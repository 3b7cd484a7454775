* made-up: Q driven by a two-input NAND, so no single inverter drives it
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X0 Q inner VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Q RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Q inner mid VSS sg13_lv_nmos w=0.74u l=0.13u
X3 mid RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 Q_N inner VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 Q_N inner VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_dfrbp_1
