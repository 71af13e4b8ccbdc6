# Down path dragged FLOOR to 1.5 V

Taking the low side's release from hold_hi_b through a FLOOR-gated NMOS made that NMOS diode-connected while holding, since hold_hi_b then sits at FLOOR. Once VMID rose, it pulled FLOOR down through the latch to 1.5 V. A FLOOR-gated PMOS now heads the path, and it is off while hold_hi_b is at FLOOR.
