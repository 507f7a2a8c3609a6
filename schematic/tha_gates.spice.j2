* ---------------------------------------------------------------------------
* tha_gates.spice.j2 : top-plate and readout transmission gates
* ---------------------------------------------------------------------------
.subckt tha_gates voutp voutn bp bn vcm ph1e ph1eb ph2 ph2b vddi vss

* top-plate switches to vcm; the PMOS pass vcm with a source-gate voltage
* of vcm alone, so they take the low-threshold device
{{ mos("MTGNP", "nfet", "voutn", "ph1e", "vcm", "vss", s.tg_finger_n, s.tg_fingers) }}
{{ mos("MTGPP", "pfet_lvt", "voutn", "ph1eb", "vcm", "vddi", s.tg_finger_p, s.tg_fingers_p, s.tg_l_p) }}
{{ mos("MTGNN", "nfet", "voutp", "ph1e", "vcm", "vss", s.tg_finger_n, s.tg_fingers) }}
{{ mos("MTGPN", "pfet_lvt", "voutp", "ph1eb", "vcm", "vddi", s.tg_finger_p, s.tg_fingers_p, s.tg_l_p) }}

* readout switch between the bottom plates
{{ mos("MRON", "nfet", "bp", "ph2", "bn", "vss", s.ro_finger_n, s.ro_fingers) }}
{{ mos("MROP", "pfet_lvt", "bp", "ph2b", "bn", "vddi", s.ro_finger_p, s.ro_fingers_p, s.ro_l_p) }}
.ends tha_gates
