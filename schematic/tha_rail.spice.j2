* ---------------------------------------------------------------------------
* tha_rail.spice.j2 : internal rail vddi and its decoupling
* ---------------------------------------------------------------------------
.subckt tha_rail vdd vddi vss

* vddi divider, every unit over an n-well on vddi
{% for k in range(s.vddi_top | int) %}
{{ res("RT" ~ k, "vdd" if k == 0 else "vt_" ~ k, "vddi" if k == (s.vddi_top | int) - 1 else "vt_" ~ (k + 1), "vddi", s.vddi_unit_l) }}
{% endfor %}
{% for k in range(s.vddi_bottom | int) %}
{{ res("RB" ~ k, "vddi" if k == 0 else "vb_" ~ k, "vss" if k == (s.vddi_bottom | int) - 1 else "vb_" ~ (k + 1), "vddi", s.vddi_unit_l) }}
{% endfor %}

* vddi decoupling
{{ mos("MDEC", "nfet", "vss", "vddi", "vss", "vss", s.dec_finger, s.dec_fingers, s.dec_l) }}
.ends tha_rail
