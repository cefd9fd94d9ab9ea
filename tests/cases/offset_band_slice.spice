* Stand-in slice for the offset bench's bisection: it reads LRS above 24.6 uA, HRS below 23.4 uA and
* neither in between, so the unresolved band is 1.2 uA wide and centred on 24 uA.
.subckt csa_slice bl vbl vpref vclamp en pre sae out outb vdd vss
RBL bl 0 1meg
RVBL vbl 0 1meg
RVPREF vpref 0 1meg
RVCLAMP vclamp 0 1meg
REN en 0 1meg
RPRE pre 0 1meg
RSAE sae 0 1meg
BOUT out 0 v = {itest > 24.6e-6 ? vdd : 0}
BOUTB outb 0 v = {itest < 23.4e-6 ? vdd : 0}
.ends
