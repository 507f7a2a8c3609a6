* ---------------------------------------------------------------------------
* pipsah_tha.spice.j2 : bootstrapped track-and-hold schematic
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
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss

* ---------------------------------------------------------------------------
* Internal rail vddi and clk divider
* ---------------------------------------------------------------------------
* vddi divider, every unit over an n-well on vddi
{% for k in range(s.vddi_top | int) %}
{{ res("RT" ~ k, "vdd" if k == 0 else "vt_" ~ k, "vddi" if k == (s.vddi_top | int) - 1 else "vt_" ~ (k + 1), "vddi", s.vddi_unit_l) }}
{% endfor %}
{% for k in range(s.vddi_bottom | int) %}
{{ res("RB" ~ k, "vddi" if k == 0 else "vb_" ~ k, "vss" if k == (s.vddi_bottom | int) - 1 else "vb_" ~ (k + 1), "vddi", s.vddi_unit_l) }}
{% endfor %}

* vddi decoupling
{{ mos("MDEC", "nfet", "vss", "vddi", "vss", "vss", s.dec_finger, s.dec_fingers, s.dec_l) }}

* clk divider
{% for k in range(s.clk_top | int) %}
{{ res("RCT" ~ k, "clk" if k == 0 else "ct_" ~ k, "clkd" if k == (s.clk_top | int) - 1 else "ct_" ~ (k + 1), "vddi", s.clk_unit_l) }}
{% endfor %}
{% for k in range(s.clk_bottom | int) %}
{{ res("RCB" ~ k, "clkd" if k == 0 else "cb_" ~ k, "vss" if k == (s.clk_bottom | int) - 1 else "cb_" ~ (k + 1), "vddi", s.clk_unit_l) }}
{% endfor %}

* ---------------------------------------------------------------------------
* Non-overlapping clock generator
* ---------------------------------------------------------------------------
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

* Cb reset, a delayed copy of ph1b
{{ delay("D4", "ph1b", "rstd", s.rst_stages) }}
{{ buffer("S", "rstd", "rst", s.rst_wn, s.rst_wp, 1) }}
{% for half, vin, g, bt, bb, d, b, kg in (("P", "vinp", "gp", "btp", "bbp", "dp", "bp", "kgp"), ("N", "vinn", "gn", "btn", "bbn", "dn", "bn", "kgn")) %}

* ---------------------------------------------------------------------------
* Half {{ half }}: input switch and boost circuit
* ---------------------------------------------------------------------------
* input switch and the bottom of Cb to the input, p-wells on the bottom of Cb
{{ mos("MSW" ~ half, "nfet", vin, g, b, bb, s.sw_finger, s.sw_fingers) }}
{{ mos("MBC" ~ half, "nfet", vin, g, bb, bb, s.bc_finger, s.bc_fingers) }}

* boost capacitor
XCB{{ half }} {{ bt }} {{ bb }} vss tha_boost

* top-of-Cb PMOS and its keeper, n-wells on the top of Cb
{{ mos("MTP" ~ half, "pfet", g, kg, bt, bt, s.tp_finger, s.tp_fingers) }}
{{ mos("MKP" ~ half, "pfet", kg, g, bt, bt, s.kp_finger, s.kp_fingers) }}
{{ mos("MKD" ~ half, "nfet", kg, "ph1", bb, bb, s.kd_finger, s.kd_fingers) }}

* recharge of the top of Cb
{{ mos("MRC" ~ half, "pfet", "vddi", g, bt, bt, s.rc_finger, s.rc_fingers) }}

* gate discharge through the protection NMOS, its p-well on its source
{{ mos("MPR" ~ half, "nfet", g, "vddi", d, d, s.pr_finger, s.pr_fingers) }}
{{ mos("MDS" ~ half, "nfet", d, "ph1b", "vss", "vss", s.ds_finger, s.ds_fingers) }}

* reset of the bottom of Cb
{{ mos("MRS" ~ half, "nfet", bb, "rst", "vss", "vss", s.rs_finger, s.rs_fingers) }}
{% endfor %}

* ---------------------------------------------------------------------------
* Hold and output capacitors, top-plate and readout switches
* ---------------------------------------------------------------------------
* Cs of the p half samples vinp and its top plate is voutn
XHOLD voutn bp voutp bn vss tha_hold
XOUT voutn vss voutp vss vss tha_out

* top-plate switches to vcm
{{ mos("MTGNP", "nfet", "voutn", "ph1e", "vcm", "vss", s.tg_finger_n, s.tg_fingers) }}
{{ mos("MTGPP", "pfet", "voutn", "ph1eb", "vcm", "vddi", s.tg_finger_p, s.tg_fingers) }}
{{ mos("MTGNN", "nfet", "voutp", "ph1e", "vcm", "vss", s.tg_finger_n, s.tg_fingers) }}
{{ mos("MTGPN", "pfet", "voutp", "ph1eb", "vcm", "vddi", s.tg_finger_p, s.tg_fingers) }}

* readout switch between the bottom plates
{{ mos("MRON", "nfet", "bp", "ph2", "bn", "vss", s.ro_finger_n, s.ro_fingers) }}
{{ mos("MROP", "pfet", "bp", "ph2b", "bn", "vddi", s.ro_finger_p, s.ro_fingers) }}
.ends pipsah_tha
