* a capacitor value that is not a number

C0 centre_true centre_complement 1.6q
C1 centre_true lower_complement 0.8f
C2 centre_complement upper_true 0.8f
C3 centre_true sub 0.3f
C4 centre_complement sub 0.3f
