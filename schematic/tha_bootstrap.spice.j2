* ---------------------------------------------------------------------------
* tha_bootstrap.spice.j2 : one half's input switch and boost circuit
* ---------------------------------------------------------------------------
{% from "logic.spice.j2" import delay, buffer with context %}
.subckt tha_bootstrap vin b g bt bb d kg rst ph1 ph1b vddi vss

* input switch and the bottom of Cb to the input, p-wells on the bottom of Cb
{{ mos("MSW", "nfet", "vin", "g", "b", "bb", s.sw_finger, s.sw_fingers) }}
{{ mos("MBC", "nfet", "vin", "g", "bb", "bb", s.bc_finger, s.bc_fingers) }}

* boost capacitor
XCB bt bb vss tha_boost

* top-of-Cb PMOS and its keeper, n-wells on the top of Cb
{{ mos("MTP", "pfet", "g", "kg", "bt", "bt", s.tp_finger, s.tp_fingers) }}
{{ mos("MKP", "pfet", "kg", "g", "bt", "bt", s.kp_finger, s.kp_fingers) }}
{{ mos("MKD", "nfet", "kg", "ph1", "bb", "bb", s.kd_finger, s.kd_fingers) }}

* the keeper's clocked pull-up to vddi in hold, its n-well on vddi
{# MKU holds kg at vddi through the hold whatever charge the gate-drain
   capacitance of MTP puts on kg as the gate falls, so MTP turns off once
   bt is within a threshold of vddi; MKP alone turns it off only once
   bt - g passes its own threshold #}
{{ mos("MKU", "pfet", "kg", "ph1", "vddi", "vddi", s.ku_finger, s.ku_fingers) }}

* recharge of the top of Cb
{{ mos("MRC", "pfet", "vddi", "g", "bt", "bt", s.rc_finger, s.rc_fingers) }}

* gate discharge through the protection NMOS, its p-well on its source
{{ mos("MPR", "nfet", "g", "vddi", "d", "d", s.pr_finger, s.pr_fingers) }}
{{ mos("MDS", "nfet", "d", "ph1b", "vss", "vss", s.ds_finger, s.ds_fingers) }}

* Cb reset, a delayed copy of ph1b
{# each half makes its own reset, so that no long rst line runs beside ph1
   and picks up its edges #}
{{ delay("D4", "ph1b", "rstd", s.rst_stages) }}
{{ buffer("S", "rstd", "rst", s.rst_wn, s.rst_wp, 1) }}

* reset of the bottom of Cb
{{ mos("MRS", "nfet", "bb", "rst", "vss", "vss", s.rs_finger, s.rs_fingers) }}
.ends tha_bootstrap
