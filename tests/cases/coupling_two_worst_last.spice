* coupling case: two offending nets, the worse one last
.subckt csa_slice X Y A B VSS
C3 B X 1.0f
C4 B Y 0.8f
C1 A X 1.0f
C2 A Y 0.5f
.ends
