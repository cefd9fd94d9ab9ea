{%- macro includes(standalone, header, netlists) -%}
{%- if standalone %}
{{ header }}
{%- for path in netlists %}
.include {{ path }}
{%- endfor %}
{%- endif %}
{%- endmacro %}

{%- macro fingers(node, count=8) -%}
* Each finger copies the slice's reference finger: a 1/0.13 switch held on, then a 2/0.5 diode onto VPREF.
{%- for index in range(count) %}
XMP_REF_SW{{ index }} finger{{ index }} vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMP_REF{{ index }} {{ node }} {{ node }} finger{{ index }} vdd sg13_lv_pmos w=2.0u l=0.5u ng=1
{%- endfor %}
{%- endmacro %}

{%- macro idle_slices(vpref, count=8, bitline_ff=20) -%}
* Every slice is idle (EN and SAE low, PRE high), so only its reference finger draws on VPREF.
{%- for index in range(count) %}
XSLICE{{ index }} bl{{ index }} vbl {{ vpref }} vclamp vss vdd vss out{{ index }} outb{{ index }} vdd vss csa_slice
CBL{{ index }} bl{{ index }} 0 {{ bitline_ff }}f
{%- endfor %}
{%- endmacro %}

{%- macro larger(name, first, second) -%}
let {{ name }} = ({{ first }} + {{ second }} + abs({{ first }} - {{ second }})) / 2
{%- endmacro %}

{%- macro collector_peak(name) -%}
* Q1 and Q2 have their collectors on their bases, Q_DET on det_c, and every emitter is on VSS.
let {{ name }}_q1 = vecmax(v(xdut.qa))
let {{ name }}_q2 = vecmax(v(xdut.q2))
let {{ name }}_det = vecmax(v(xdut.det_c))
{{ larger(name ~ "_pair", name ~ "_q1", name ~ "_q2") }}
{{ larger(name, name ~ "_pair", name ~ "_det") }}
{%- endmacro %}
