# 2 uA leak after release

The lower FLOOR stack's NMOS switch, gated by hold_hi, became a diode once released. It is now a PMOS gated by rel.
