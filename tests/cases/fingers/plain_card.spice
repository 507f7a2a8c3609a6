* finger case: a card that is no instance
.subckt pipsah_tha a vss
c1 a vss 1p
.ends pipsah_tha
