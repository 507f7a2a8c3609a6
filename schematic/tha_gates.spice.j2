* ---------------------------------------------------------------------------
* tha_gates.spice.j2 : top-plate and readout transmission gates
* ---------------------------------------------------------------------------
.subckt tha_gates voutp voutn bp bn vcm ph1e ph1eb ph2 ph2b vddi vss

* top-plate switches to vcm
{{ mos("MTGNP", "nfet", "voutn", "ph1e", "vcm", "vss", s.tg_finger_n, s.tg_fingers) }}
{{ mos("MTGPP", "pfet", "voutn", "ph1eb", "vcm", "vddi", s.tg_finger_p, s.tg_fingers) }}
{{ mos("MTGNN", "nfet", "voutp", "ph1e", "vcm", "vss", s.tg_finger_n, s.tg_fingers) }}
{{ mos("MTGPN", "pfet", "voutp", "ph1eb", "vcm", "vddi", s.tg_finger_p, s.tg_fingers) }}

* readout switch between the bottom plates
{{ mos("MRON", "nfet", "bp", "ph2", "bn", "vss", s.ro_finger_n, s.ro_fingers) }}
{{ mos("MROP", "pfet", "bp", "ph2b", "bn", "vddi", s.ro_finger_p, s.ro_fingers) }}
.ends tha_gates
