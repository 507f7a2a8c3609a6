* ---------------------------------------------------------------------------
* logic.spice.j2 : inverter, NOR, delay and buffer macros
* ---------------------------------------------------------------------------
{# inverter and two-input NOR on vddi, every n-well on vddi #}
{% macro inv(name, a, y, wn, wp, nf=1) -%}
{{ mos("MN" ~ name, "nfet", y, a, "vss", "vss", wn, nf) }}
{{ mos("MP" ~ name, "pfet", y, a, "vddi", "vddi", wp, nf) }}
{%- endmacro %}
{% macro nor2(name, a, b, y, wn, wp) -%}
{{ mos("MNA" ~ name, "nfet", y, a, "vss", "vss", wn) }}
{{ mos("MNB" ~ name, "nfet", y, b, "vss", "vss", wn) }}
{{ mos("MPA" ~ name, "pfet", name | lower ~ "_m", a, "vddi", "vddi", wp) }}
{{ mos("MPB" ~ name, "pfet", y, b, name | lower ~ "_m", "vddi", wp) }}
{%- endmacro %}
{# minimum-length delay inverters, each node loaded by a MOS capacitor #}
{% macro delay(name, a, y, stages) -%}
{% for k in range(stages | int) %}
{% set x = a if k == 0 else name | lower ~ "_" ~ k %}
{% set z = y if k == (stages | int) - 1 else name | lower ~ "_" ~ (k + 1) %}
{{ inv(name ~ k, x, z, s.dly_wn, s.dly_wp) }}
{{ mos("MC" ~ name ~ k, "nfet", "vss", z, "vss", "vss", s.dly_load_w, 1, s.dly_load_l) }}
{% endfor %}
{%- endmacro %}
{# buffer pair, the second stage sized for its load #}
{% macro buffer(name, a, y, wn, wp, nf) -%}
{{ inv(name ~ "A", a, name | lower ~ "_m", s.buf_wn, s.buf_wp) }}
{{ inv(name ~ "B", name | lower ~ "_m", y, wn, wp, nf) }}
{%- endmacro %}
