* Stand-in slice for the offset bench's search: it reads LRS above 47.0 uA and HRS below 46.6 uA, about twice I_REF, as a halved reference copy puts it.
.subckt csa_slice bl vbl vpref vclamp en pre sae out outb vdd vss
RBL bl 0 1meg
RVBL vbl 0 1meg
RVPREF vpref 0 1meg
RVCLAMP vclamp 0 1meg
REN en 0 1meg
RPRE pre 0 1meg
RSAE sae 0 1meg
BOUT out 0 v = {itest > 47.0e-6 ? vdd : 0}
BOUTB outb 0 v = {itest < 46.6e-6 ? vdd : 0}
.ends
