* Stand-in slice for the margin bench's bisection: it holds the bitline at 0.2 V, reads LRS for a cell
* shorter than 14 um, HRS for one longer than 18 um and neither in between.
.subckt csa_slice bl vbl vpref vclamp en pre sae out outb vdd vss
VHOLD bl 0 dc 0.2
RVBL vbl 0 1meg
RVPREF vpref 0 1meg
RVCLAMP vclamp 0 1meg
REN en 0 1meg
RPRE pre 0 1meg
RSAE sae 0 1meg
BOUT out 0 v = {lcell < 14e-6 ? vdd : 0}
BOUTB outb 0 v = {lcell > 18e-6 ? vdd : 0}
.ends
