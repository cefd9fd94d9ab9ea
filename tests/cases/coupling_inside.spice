* coupling case: each switching net just inside its limit
.subckt csa_slice X Y A B VSS
C1 A X 0.6f
C2 A__n1 X 0.4f
C3 A__n1 Y 0.91f
C4 B X 0.100f
C5 B Y 0.051f
C6 VSS X 3f
C7 X Y 2f
R1 A A__n1 10
X1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
