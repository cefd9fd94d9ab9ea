* coupling case: two offending nets, the worse one first
.subckt csa_slice X Y A B VSS
C1 A X 1.0f
C2 A Y 0.5f
C3 B X 1.0f
C4 B Y 0.8f
.ends
