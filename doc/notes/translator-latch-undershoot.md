# Translator latch node kicked below ground

At ff, 0 C and VHI 10 V, the cross-coupled PMOS of the translators saw 5.68 V from gate to source (5.60 V at fast, 70 C, in the command-chain testbench). The latch node sat low under its 4 um input NMOS, and that NMOS was turned off one inverter delay before the opposite input NMOS turned on. The node then floated low while the channel charge and gate-drain capacitance of the wide device pulled it down, until the NMOS drain junction caught it about 0.65 V below ground.

Fix: each input NMOS is driven by its own 1.8 V inverter whose pull-down is 0.42/1, so its gate falls slowly and rises promptly. The NMOS that turns on always acts before the other turns off, and the node is held by the cross-coupled PMOS while its own input NMOS lets go. The output driver was also halved (1/0.5 PMOS, 0.5/0.5 NMOS), which slows the command edges into the one-shots to about 0.5 ns and lowers the kick that those edges give the first tap stage.

| run | worst translator device, before | after |
|---|---|---|
| command-chain testbench, tt (gear integration) | 5.38 V | 5.01 V |
| soa bench, fast, extracted leg | 5.60 V | 5.33 V |
| soa bench, ff, 0 C, VHI 10 V, extracted leg | 5.67 V | 5.34 V |

The worst case after the fix is gate to drain on a cross-coupled PMOS, with latch_b about 0.34 V above VMID as the released input NMOS lets go of it.

## Attempts not kept

- A 1.5 x 1.5 um MIM capacitor on each latch node held the undershoot to 0.45 V at ff, 0 C (5.45 V), which would not hold at VMID 5.25 V, and it added 1.3 pJ a period to the translators at tt.
- A slow-falling gate on the pull-down of latch_b alone fixed that node but left latch floating in the opposite direction (5.25 V at tt).
