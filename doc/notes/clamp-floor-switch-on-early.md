# FLOOR switch on with VMID absent

The FLOOR switch gate was held at FLOOR, which turned the switch on relative to an absent VMID. FLOOR fell to 0.8 V and VHI - FLOOR reached 8.7 V. The switch now has its own gate node, cleared to the switches' shared middle node.
