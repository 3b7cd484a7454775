* cml_latch: CML latch, transparent while CK is high
* pin classes: D D_N Q Q_N are L1, CK CK_N are LC
.SUBCKT cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
MT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
MCK SA CK TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MCKN SB CK_N TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
MD Q_N D SA VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
MDN Q D_N SA VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
ML Q_N Q SB VSS sg13_lv_nmos w=15.6u l=0.13u ng=8 m=1
MLN Q Q_N SB VSS sg13_lv_nmos w=15.6u l=0.13u ng=8 m=1
RRL VDD Q_N VSS rppd w=0.75u l=5.59u
RRR VDD Q VSS rppd w=0.75u l=5.59u
.ENDS
