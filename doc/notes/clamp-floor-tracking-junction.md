# FLOOR clamped near ground

A FLOOR-to-VMID tracking NMOS had its body on FLOOR and its drain on VMID, so its junction conducted once VMID was absent. It was removed.
