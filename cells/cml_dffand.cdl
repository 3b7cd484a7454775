* cml_dffand: CML master-slave flip-flop whose master takes A AND B, with its own clock buffer; Q takes A·B on the rising edge of CK
* pin classes: every signal pin is L1; the buffer drives the clock pairs at the LC levels on CKI, CKI_N
* the buffer's loads hang from CMB, which two common-mode rppd in parallel hold the LC shift below VDD
* master (M, M_N) is transparent while CK is low, slave (Q, Q_N) while CK is high
* in the master the B pair steers the track current (SCM) to the A pair (SAM) or onto M; the dummies MBDM and MBEM,
* each gate on its own source, put devices of the B pair's size on M_N and SAM
.SUBCKT cml_dffand A A_N B B_N CK CK_N Q Q_N VBN VDD VSS
MTB TB VBN VSS VSS sg13_lv_nmos w=43.45u l=0.5u ng=22 m=1
MB CKI_N CK TB VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MBN CKI CK_N TB VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
RBL CMB CKI_N VSS rppd w=0.75u l=5.49u
RBR CMB CKI VSS rppd w=0.75u l=5.49u
RCL VDD CMB VSS rppd w=0.5u l=3.52u
RCR VDD CMB VSS rppd w=0.5u l=3.52u
MTM TM VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
MCKM SCM CKI_N TM VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MCKNM SBM CKI TM VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MBM SAM B SCM VSS sg13_lv_nmos w=9u l=0.13u ng=5 m=1
MBNM M B_N SCM VSS sg13_lv_nmos w=9u l=0.13u ng=5 m=1
MBDM M_N SCM SCM VSS sg13_lv_nmos w=9u l=0.13u ng=5 m=1
MBEM SAM SCM SCM VSS sg13_lv_nmos w=9u l=0.13u ng=5 m=1
MAM M_N A SAM VSS sg13_lv_nmos w=13.51u l=0.13u ng=7 m=1
MANM M A_N SAM VSS sg13_lv_nmos w=13.51u l=0.13u ng=7 m=1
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
