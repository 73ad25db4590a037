* A capacitor with one net missing
C0 a 2e-15
