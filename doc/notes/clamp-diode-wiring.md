# Clamp diode chains never conducted

PMOS diodes in the clamp's chains were first written with the gate on the source, so the chains never conducted. Each gate now ties to the drain at the lower node.
