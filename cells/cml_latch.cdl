* cml_latch: CML latch with its own clock buffer, transparent while CK is high
* pin classes: every signal pin is L1; the buffer drives the clock pairs at the LC levels on CKI, CKI_N
* the buffer's loads hang from CMB, which two common-mode rppd in parallel hold the LC shift below VDD
.SUBCKT cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
MTB TB VBN VSS VSS sg13_lv_nmos w=43.45u l=0.5u ng=22 m=1
MB CKI_N CK TB VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MBN CKI CK_N TB VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
RBL CMB CKI_N VSS rppd w=0.75u l=5.49u
RBR CMB CKI VSS rppd w=0.75u l=5.49u
RCL VDD CMB VSS rppd w=0.5u l=3.52u
RCR VDD CMB VSS rppd w=0.5u l=3.52u
MT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
MCK SA CKI TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MCKN SB CKI_N TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MD Q_N D SA VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MDN Q D_N SA VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
ML Q_N Q SB VSS sg13_lv_nmos w=15.6u l=0.13u ng=8 m=1
MLN Q Q_N SB VSS sg13_lv_nmos w=15.6u l=0.13u ng=8 m=1
RRL VDD Q_N VSS rppd w=0.75u l=5.59u
RRR VDD Q VSS rppd w=0.75u l=5.59u
.ENDS
