* two-pin block with its ports over two lines
.subckt strips A
+ B VDD VSS
R1 A B 1k
.ends strips
