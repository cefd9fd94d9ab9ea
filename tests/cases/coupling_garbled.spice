* coupling case: a capacitor without its value
.subckt csa_slice X Y A VSS
C1 A X 1.0f
C2 A Y
.ends
