# Abutted 5 V NMOS broke the tip-implant spacing

With the guard rings of neighbouring nfet_g5v0d10v5 devices abutted and shared, Magic's full rules flagged HVNTM spacing (hvntm.2) between every pair. The shared p-tap blocks the tip implant over 0.66 um, which is less than the 0.7 um spacing. NMOS rings now stand 0.6 um apart, on the low side and in the isolated p-well alike. PMOS rings still abut, since they carry no tip implant.
