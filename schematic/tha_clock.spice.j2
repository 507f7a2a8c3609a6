* ---------------------------------------------------------------------------
* tha_clock.spice.j2 : clk divider and non-overlapping phases
* ---------------------------------------------------------------------------
{% from "logic.spice.j2" import inv, nor2, delay, buffer with context %}
.subckt tha_clock clk clkd ph1 ph1b ph1e ph1eb ph2 ph2b vddi vss

* clk divider
{% for k in range(s.clk_top | int) %}
{{ res("RCT" ~ k, "clk" if k == 0 else "ct_" ~ k, "clkd" if k == (s.clk_top | int) - 1 else "ct_" ~ (k + 1), "vddi", s.clk_unit_l) }}
{% endfor %}
{% for k in range(s.clk_bottom | int) %}
{{ res("RCB" ~ k, "clkd" if k == 0 else "cb_" ~ k, "vss" if k == (s.clk_bottom | int) - 1 else "cb_" ~ (k + 1), "vddi", s.clk_unit_l) }}
{% endfor %}

* clock in
{{ inv("CK0", "clkd", "ckb", s.buf_wn, s.buf_wp) }}
{{ inv("CK1", "ckb", "ck", s.buf_wn, s.buf_wp) }}

* track phase, held off until ph2 has fallen
{{ nor2("N1", "ckb", "x2", "n1", s.nor_wn, s.nor_wp) }}
{{ delay("D1", "n1", "d1", s.d1_stages) }}
{{ delay("D3", "d1", "d3", s.d3_stages) }}

* hold phase, held off until ph1 has fallen and the gates are discharged
{{ nor2("N2", "ck", "d3", "n2", s.nor_wn, s.nor_wp) }}
{{ delay("D2", "n2", "x2", s.d2_stages) }}

* phase buffers
{{ buffer("E", "n1", "ph1e", s.drv_wn, s.drv_wp, s.ph1e_nf) }}
{{ inv("EC", "ph1e", "ph1eb", s.drv_wn, s.drv_wp, s.ph1e_nf) }}
{{ buffer("P", "d1", "ph1", s.buf_wn, s.buf_wp, 1) }}
{{ inv("PC", "ph1", "ph1b", s.buf_wn, s.buf_wp) }}
{{ buffer("R", "n2", "ph2", s.drv_wn, s.drv_wp, s.ph2_nf) }}
{{ inv("RC", "ph2", "ph2b", s.drv_wn, s.drv_wp, s.ph2_nf) }}
.ends tha_clock
