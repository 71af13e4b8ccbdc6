# 9.5 V across the clamp's down-translator PMOS

The node under the translator PMOS was pulled to ground through its cascodes. A FLOOR-gated PMOS cascode now holds it a threshold above FLOOR.
