# The floor capacitors are larger than the MIM generator draws

The schematic gives each floor capacitor as one 30 x 33 um cap_mim_m3_1, but the kit's generator clips either side to 30 um, so it cannot draw that device. Each is drawn as two 30 x 16.5 um units in parallel with the same plate area, and LVS merges parallel MIM capacitors by area, so the drawn pair matches the single device of the schematic. The two units have more perimeter, which adds about 0.6 % to the extracted capacitance.
