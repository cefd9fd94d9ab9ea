* Stand-in slice for the offset bench's search: it never reads LRS, so no trip lies inside the range.
.subckt csa_slice bl vbl vpref vclamp en pre sae out outb vdd vss
RBL bl 0 1meg
RVBL vbl 0 1meg
RVPREF vpref 0 1meg
RVCLAMP vclamp 0 1meg
REN en 0 1meg
RPRE pre 0 1meg
RSAE sae 0 1meg
BOUT out 0 v = 0
BOUTB outb 0 v = {vdd}
.ends
