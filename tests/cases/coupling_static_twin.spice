* Coupling case written for tests/test_coupling.py: the cell diode's gate (gcell) switches and its twin, the
* reference line (vpref), is static. gcell loads X 0.20 fF and Y 0.18 fF (inside 0.05 fF); vpref loads only X,
* so a comparison of gcell onto X with vpref onto Y would read 0.20 fF against 0.
.subckt case x y gcell vpref
C1 gcell x 0.20f
C2 gcell y 0.18f
C3 vpref x 0.06f
.ends
