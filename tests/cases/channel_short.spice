* hand-written channel netlist, 10 um of trunk

C0 centre_true centre_complement 1.0f
C1 lower_complement centre_true 0.5f
C2 centre_complement upper_true 0.5f
C3 lower_true lower_complement 1.0f
C4 upper_true upper_complement 1.0f
C5 centre_true sub 0.2f
C6 centre_complement sub 0.2f
C7 lower_true sub 0.9f
C8 lower_complement sub 0.2f
C9 upper_true sub 0.2f
C10 upper_complement sub 0.9f
