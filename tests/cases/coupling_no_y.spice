* coupling case: nothing couples onto Y
.subckt csa_slice X Y A VSS
C1 A X 1.0f
.ends
