# Benches probed devices inside the drawn leg

Once the whole pulser was simulated on the extracted high-side leg, tx stopped with "no such vector ipu". The bench read the pull-up cascode's drain current by its hierarchical name, which the flat extracted netlist does not keep, and the power-up and wake benches read the pull-up switch the same way.

A first fix read the pull-up at a kit metal-4 resistor between the leg's output and OUT. At the output, though, the current also carries the charge of the leg's own output node whenever the other legs move OUT, and the 1 ms power-up runs read 30 uA there while the mid switch lifted OUT after release, with the pull-up off. The pull-up pair now has its own VHI rail in the drawn leg (port vhi_pullup), joined to VHI at the top level through the kit metal-4 resistor that estimates its run from the pad, and the benches read the pull-up's current there. The same power-up run then read 2.7 uA at most.

The clamp and window benches place basil_clamp alone, so basil_clamp stays listed as a leaf of its own with no layout, and those benches run on its schematic.
