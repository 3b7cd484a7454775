* cml_dff: CML master-slave flip-flop with its own clock buffer, Q takes D on the rising edge of CK
* pin classes: every signal pin is L1; the buffer drives the clock pairs at the LC levels on CKI, CKI_N
* the buffer's loads hang from CMB, which two common-mode rppd in parallel hold the LC shift below VDD
* master (M, M_N) is transparent while CK is low, slave (Q, Q_N) while CK is high
.SUBCKT cml_dff D D_N CK CK_N Q Q_N VBN VDD VSS
MTB TB VBN VSS VSS sg13_lv_nmos w=43.45u l=0.5u ng=22 m=1
MB CKI_N CK TB VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MBN CKI CK_N TB VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
RBL CMB CKI_N VSS rppd w=0.75u l=5.49u
RBR CMB CKI VSS rppd w=0.75u l=5.49u
RCL VDD CMB VSS rppd w=0.5u l=3.52u
RCR VDD CMB VSS rppd w=0.5u l=3.52u
MTM TM VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
MCKM SAM CKI_N TM VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MCKNM SBM CKI TM VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MDM M_N D SAM VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MDNM M D_N SAM VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MLM M_N M SBM VSS sg13_lv_nmos w=15.6u l=0.13u ng=8 m=1
MLNM M M_N SBM VSS sg13_lv_nmos w=15.6u l=0.13u ng=8 m=1
RML VDD M_N VSS rppd w=0.75u l=5.59u
RMR VDD M VSS rppd w=0.75u l=5.59u
MTS TS VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
MCKS SAS CKI TS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MCKNS SBS CKI_N TS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MDS Q_N M SAS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MDNS Q M_N SAS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MLS Q_N Q SBS VSS sg13_lv_nmos w=15.6u l=0.13u ng=8 m=1
MLNS Q Q_N SBS VSS sg13_lv_nmos w=15.6u l=0.13u ng=8 m=1
RSL VDD Q_N VSS rppd w=0.75u l=5.59u
RSR VDD Q VSS rppd w=0.75u l=5.59u
.ENDS
