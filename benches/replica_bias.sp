* replica bias for VBN at I0 = 150 uA: one data, clock and tail device held at the on-side
* voltages of a cml_latch, regulated so the replica tail carries exactly I0. The clock device's
* gate sits at the LC high level that the cell's own clock buffer makes, taken from a copy of that
* buffer: its two common-mode rppd, one load, its on device with the gate at the L1 high level and
* its tail. The RC filter keeps the ideal regulator from ringing in transient runs.
.subckt replica_bias VDD VBN VSS
Iref VDD rd 150u
Xrd rd VDD rs VSS sg13_lv_nmos w=4.5u l=0.13u ng=3
Xrc rs ckh rt VSS sg13_lv_nmos w=6u l=0.13u ng=3
Xrt rt VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24
Xrcl VDD ckh VSS rppd w=0.5u l=3.52u
Xrcr VDD ckh VSS rppd w=0.5u l=3.52u
Xrbl ckh bd VSS rppd w=0.75u l=5.49u
Xbon bd VDD bt VSS sg13_lv_nmos w=4.5u l=0.13u ng=3
Xbt bt VBN VSS VSS sg13_lv_nmos w=43.45u l=0.5u ng=22
Vref ref VSS {vdd - 0.3}
Breg regulated VSS V = 0.6 + 0.5 * tanh(20 * (v(rd) - v(ref)))
Rfilter regulated VBN 100k
Cfilter VBN VSS 10p
.ends replica_bias
