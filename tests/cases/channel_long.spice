* hand-written channel netlist, 20 um of trunk, values in mixed units

.subckt channel_spaced_20000nm
C0 CENTRE_TRUE centre_complement 1.6e-15
C1 centre_true lower_complement 800a
C2 upper_true centre_complement 0.0008p
C3 lower_true lower_complement 1.6f
C4 upper_true upper_complement 1.6f
C5 centre_true sub 0.3f
C6 sub centre_complement 300a
C7 lower_true VSUBS 1.5f
C8 lower_complement sub 0.3f
C9 upper_true sub 0.3f
C10 upper_complement sub 1.5f
.ends
