# VMID detector never released

A two-diode clamp holds the sense node near 1.9 V, which cannot pull it below a balanced inverter's trip point. A high-trip inverter (2/0.5 PMOS, 0.42/2 NMOS) now trips about 1.3 V below VMID, so it crosses the clamped sense node near 3.5 V.
