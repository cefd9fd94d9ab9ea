* coupling case: a capacitor whose value is not a number
.subckt csa_slice X Y A VSS
C1 A X 1.0f
C2 A Y 1.0.0f
.ends
