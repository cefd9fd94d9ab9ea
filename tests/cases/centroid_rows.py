# Common-centroid fixtures for tests/test_centroid.py. Every unit is one finger cell placed at the x
# given (um). Its Activ reaches further right than left, so the cell box is off centre and only the gate
# (GatPoly over Activ) sits on the placement point.

TOP = "csa_slice"
PITCH = 1.0  # um
ACTIV = (-0.3, -0.5, 0.5, 0.5)
GATPOLY = (-0.065, -0.7, 0.065, 0.7)

SYMMETRIC = [("DUMMY", 0), ("MP_CELL", 1), ("MP_REF", 2), ("MP_REF", 3), ("MP_CELL", 4), ("DUMMY", 5)]

# The second MP_REF unit moved one pitch right, onto the slot of the second MP_CELL unit. The members
# still span 1 to 4 um (centre 2.5 um), and MP_REF now averages 3 um, so it is 500 nm off.
MOVED = [("DUMMY", 0), ("MP_CELL", 1), ("MP_REF", 2), ("MP_CELL", 4), ("MP_REF", 4), ("DUMMY", 5)]

NO_RIGHT_DUMMY = SYMMETRIC[:-1]

# The second MP_REF unit moved by 20 nm (MP_REF 10 nm off, at the limit) and by 30 nm (15 nm off)
AT_LIMIT = [("DUMMY", 0), ("MP_CELL", 1), ("MP_REF", 2), ("MP_REF", 3.02), ("MP_CELL", 4), ("DUMMY", 5)]
PAST_LIMIT = [("DUMMY", 0), ("MP_CELL", 1), ("MP_REF", 2), ("MP_REF", 3.03), ("MP_CELL", 4), ("DUMMY", 5)]

# Hand measurement: members span 1 to 4 um, so the centre is 2.5 um. MP_CELL averages 1.5 um
# (-1000 nm) and MP_REF 3.5 um (+1000 nm).
HAND = [("DUMMY", 0), ("MP_CELL", 1), ("MP_CELL", 2), ("MP_REF", 3), ("MP_REF", 4), ("DUMMY", 5)]

# Two devices off centre by unequal amounts, in both orders. Members span 1 to 6 um (centre 3.5 um).
# MP_CELL with two units is 2000 nm off and MP_REF with four is 1000 nm off, on the other side.
CELL_LEFT = [("DUMMY", 0), ("MP_CELL", 1), ("MP_CELL", 2), ("MP_REF", 3), ("MP_REF", 4), ("MP_REF", 5),
             ("MP_REF", 6), ("DUMMY", 7)]
CELL_RIGHT = [("DUMMY", 0), ("MP_REF", 1), ("MP_REF", 2), ("MP_REF", 3), ("MP_REF", 4), ("MP_CELL", 5),
              ("MP_CELL", 6), ("DUMMY", 7)]
