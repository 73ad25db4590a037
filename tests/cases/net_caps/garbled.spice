* A capacitor whose value is no number
C0 a vss 2e-15
C1 a b lots
