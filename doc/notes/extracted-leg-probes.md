# Benches probed devices inside the drawn leg

Once the whole pulser was simulated on the extracted high-side leg, tx stopped with "no such vector ipu". The bench read the pull-up cascode's drain current by its hierarchical name, which the flat extracted netlist does not keep, and the power-up and wake benches read the pull-up switch the same way. A 0 V source between the leg's output and OUT now senses the pull-up current in the pulser netlist, and the wake bench, which places the leg itself, has its own. Unlike the switch current it includes the charge of the pair's inner node and output junctions while OUT moves.

The clamp and window benches place basil_clamp alone, and with basil_highside listed in its place signoff reports "unknown subckt ... basil_clamp". Listing basil_clamp again as a leaf of its own, with no layout, lets the clamp bench run on the schematic (hold_ok = 1 at tt). This stays open.
