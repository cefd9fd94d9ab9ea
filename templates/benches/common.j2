{%- macro stand_in(column, device, share, suffix="") -%}
VREFSET{{ suffix }} refset{{ suffix }} 0 dc {{ column.vbl }}
XRREF{{ suffix }} refset{{ suffix }} 0 0 rppd w={{ column.rppd_w }}u l={{ column.ref_l }}u b=0
FREF{{ suffix }} 0 vpref{{ suffix }} VREFSET{{ suffix }} {{ share }}
VREPSET{{ suffix }} repset{{ suffix }} 0 dc {{ column.vbl }}
XRREP{{ suffix }} repset{{ suffix }} 0 0 rppd w={{ column.rppd_w }}u l={{ column.replica_l }}u b=0
FREP{{ suffix }} vclamp{{ suffix }} vdd VREPSET{{ suffix }} 1
VREPSRC{{ suffix }} repsrc{{ suffix }} 0 dc {{ column.vbl }}
XMN_REPLICA{{ suffix }} vclamp{{ suffix }} vclamp{{ suffix }} repsrc{{ suffix }} 0 sg13_lv_nmos w={{ device.MN_CLAMP.w }}u l={{ device.MN_CLAMP.l }}u ng={{ device.MN_CLAMP.ng }}
{%- endmacro %}

{%- macro wordline(name, start, at) -%}
V{{ name|upper }} {{ name }} 0 pwl(0 0 {{ start }}n 0 {{ start + at.edge }}n {vdd} {{ start - at.en + at.end }}n {vdd} {{ start - at.en + at.end + at.edge }}n 0)
{%- endmacro %}

{%- macro controls(at) -%}
VEN en 0 pulse(0 {vdd} {{ at.en }}n {{ at.edge }}n {{ at.edge }}n {{ at.end - at.en }}n {{ at.period }}n)
VPRE pre 0 pulse({vdd} 0 {{ at.pre }}n {{ at.edge }}n {{ at.edge }}n {{ at.off - at.pre }}n {{ at.period }}n)
VSAE sae 0 pulse(0 {vdd} {{ at.sae }}n {{ at.edge }}n {{ at.edge }}n {{ at.off - at.sae }}n {{ at.period }}n)
{%- endmacro %}

{%- macro columns(column, load_ff) -%}
* Cell 0 of every column holds LRS and cell 1 HRS; the six others alternate and stay unselected.
{%- for slice in range(column.columns) %}
{%- for row in range(8) %}
{%- set state = "lrs" if row % 2 == 0 else "hrs" %}
XMN_ACCESS{{ slice }}_{{ row }} bl{{ slice }} wl{{ row }} cell{{ slice }}_{{ row }} 0 sg13_lv_nmos w={{ column.access_w }}u l={{ column.access_l }}u ng=1
XR_CELL{{ slice }}_{{ row }} cell{{ slice }}_{{ row }} 0 0 rppd w={{ column.rppd_w }}u l={{ column[state ~ "_l"] }}u b=0
{%- endfor %}
CWIRE{{ slice }} bl{{ slice }} 0 {{ column.wire_ff }}f
XDUT{{ slice }} bl{{ slice }} vbl vpref vclamp en pre sae out{{ slice }} outb{{ slice }} vdd vss csa_slice
COUT{{ slice }} out{{ slice }} 0 {{ load_ff }}f
COUTB{{ slice }} outb{{ slice }} 0 {{ load_ff }}f
{%- endfor %}
{%- endmacro %}
