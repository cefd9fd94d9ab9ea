* coupling case: a twin pair, each net beside its own centre net
.subckt csa_slice X Y xbuf ybuf VSS
C1 xbuf X 2.0f
C2 ybuf Y 1.95f
C3 xbuf Y 0.02f
C4 ybuf X 0.03f
.ends
