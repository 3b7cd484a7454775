* hold pair with one load missing
.SUBCKT cml_latch D D_N CK CK_N Q Q_N VBN VDD VSS
ML Q_N Q SB VSS sg13_lv_nmos w=10.68u l=0.13u ng=6 m=1
MLN Q Q_N SB VSS sg13_lv_nmos w=10.68u l=0.13u ng=6 m=1
RRL VDD Q_N VSS rppd w=0.5u l=5.63u
.ENDS
