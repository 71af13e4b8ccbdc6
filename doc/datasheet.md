# BASIL datasheet

BASIL drives one CMUT element between ground, VMID and VHI. Three one-hot commands from the 1.8 V transmit sequencer choose the level. Each command is translated to the VMID domain and turned by a current-starved one-shot into set and reset pulses. A rising command first resets the other legs and sets its own leg after a break-before-make delay. The pull-up and the mid switch are held by latches that pulse-triggered level shifters write, and the pull-down by a static latch in the VMID domain, so a receive hold costs leakage alone.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| up, mid, down | in | 0 to VDD | one-hot level command; two or more asserted count as none |
| out | out | 0 to VHI | transducer terminal |
| vdd | supply | 1.62 to 1.98 V | translator inputs |
| vmid | supply | VHI/2, 4.5 to 5.0 V | low-side domain, cascode gates, floor of the high side after release |
| vhi | supply | 9.0 to 10.0 V | high-side domain and pull-up source |
| vss | supply | 0 V | pull-down source and substrate |

## Operation

A command edge reaches the output in about 6 ns at tt (command to gate, shifter helper's block bench). The legs are sized for 5 mA with 4.5 V of drive at ss, 70 C, which is their slowest case, so every edge between adjacent levels is set by the 15 pF load and stays well inside 20 ns. The mid switch is two NMOS in series on a common source S, in a deep n-well on S, with a 4 pF MIM bootstrap that is refreshed from VMID whenever OUT is at ground and topped up from VHI after release.

At power-up the clamp holds the pull-up gate at VHI, the mid-switch gate at S, the pull-down gate at VSS and every translator output low. It releases the high side once VDD, VMID and VHI - VMID have passed their detector levels (about 1.4 V, 3.5 V and 3.5 V at tt) and VHI - VMID is below about 5.3 V, then the low side, so the mid command that the sequencer holds arrives as a fresh edge and the output settles to VMID.

## Figures

Figures are from the schematic. Each names its run: `signoff run` is the whole sign-off of the commit that carries this file, and `make BENCH CORNER=...` is one bench at one corner.

RESULTS_TABLE

![one period of the burst at tt](plots/tx_tt.png)

The plot shows one steady 5 MHz period at tt from `make plots` (schematic): OUT with the bootstrap node BST and the mid switch's source S above, and the three leg currents below.

## Known limits of this cut

The over-voltage detector of the clamp leaks from VHI to VMID (0.47 uA at tt, about 21 uA at fast) and at the fast corner it never lets the clamp release, so the quiescent rows and every fast-corner function row are open. The BST-to-S clamp passes only nanoamperes at 5.5 V, and gate stress in the clamp reaches 5.75 to 6.1 V during 1 us ramps. The one-shots spend more than their energy budget. The high-side leg is not drawn, and the model, the sequencer and its flow are not built.
