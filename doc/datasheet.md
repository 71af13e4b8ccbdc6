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

The legs are sized for 5 mA with 4.5 V of drive at ss, 70 C, which is their slowest case, so every edge between adjacent levels is set by the 15 pF load and stays well inside 20 ns. The mid switch is two NMOS in series on a common source S, in a deep n-well on S, with a 4 pF MIM bootstrap that is refreshed from VMID whenever OUT is at ground and topped up from VHI after release.

At power-up the clamp holds the pull-up gate at VHI, the mid-switch gate at S, the pull-down gate at VSS and every translator output low. It releases the high side once the VDD detector (about 1.3 V) and the VMID detector (about 3.5 V) have fired and VMID lies between 7/15 and 8/15 of VHI, then the low side, so the mid command that the sequencer holds arrives as a fresh edge and the output settles to VMID. Until release the FLOOR stacks hold the high side's floor at VHI/2 whatever VMID does, and they and the window draw a few microamperes from VHI; the release cuts them off, and the clamp then draws only leakage.

## Figures

Figures are from the schematic, in the `signoff run signoff/basil.toml` that CI makes on this commit, and each row names its bench and corner.

| row | limit | figure (schematic) | where | status |
|---|---|---|---|---|
| edge, 10-90 % between adjacent levels | 20 ns at most | 15.54 ns (12.93 ns at tt) | tx, slow_hot | met on the schematic; the extracted high-side leg is pending |
| swing at VHI 9.0 V | 8.6 V at least | 8.84 V | tx, slow_hot | met |
| energy per 5 MHz period, load excluded | 150 pJ at most | 93.7 pJ | tx, tt | met |
| function at typical (every commanded level reached) | 1 | 1 | tx, tt | met |
| function at every corner | 1 | 1 at all four corners | tx | met |
| quiescent, receive, all rails | 0.5 uA at most | 21.6 uA | rx, fast | pending |
| quiescent at typical (stretch) | 0.05 uA at most | 0.479 uA | rx, tt | printed, gates nothing |
| shoot-through, six orders, 1 us and 1 ms ramps | 100 uA at most | 119.6 uA at fast (19.4 uA at tt) | powerup, fast, VMID last | pending |
| legs off before all rails are valid | 10 uA at most | 6902 uA at tt, 1 ms ramps with VHI last (0.9 uA at 1 us ramps) | powerup, tt | pending |
| output settled to VMID after all rails are valid | 2 us at most | 226 us at slow, 1 ms ramps with VMID last (0.2 us at tt, 1 us ramps) | powerup, slow | pending |
| start-up state, 50 mismatch samples, six orders | 1 in every sample | 0: 16 of 50 samples fail at slow, 47 of 50 at fast | startup | pending |
| clamp holds with VHI first, releases after VDD (project row) | 1 | 1 at all four corners | clamp | met |
| model rise time against transistors | 15 % at most | not built | | pending |
| sequencer bench, reset test, flow violations and slacks | as the limits file | not built | | pending |

Figures the tx bench prints beside the rows, worst over the four corners (tt in brackets): lowest BST - S at a mid turn-on 4.06 V (4.33 V), peak S - VMID 0.292 V (0.286 V), peak S - OUT 0.788 V (0.765 V), crowbar charge per edge 0.229 pC (0.207 pC). The receive current at tt is 0.477 uA from VHI, almost all of it the clamp's over-voltage detector.

![one period of the burst at tt](plots/tx_tt.png)

The plot shows one steady 5 MHz period at tt from `make plots` (schematic): OUT with the bootstrap node BST and the mid switch's source S above, and the three leg currents below.

## Known limits of this cut

A VMID collapse after release is not caught: FLOOR follows VMID down through the closed switch, the high side sees up to VHI across its oxides until VMID returns, and the high side stays released when it does. The BST-to-S clamp passes only nanoamperes at 5.5 V. The one-shots take more than their share of the energy budget (about 33 pJ a period at tt, with their VMID metered apart in a burst that the project does not keep), although the energy row is met. The high-side leg is not drawn, and the model, the sequencer and its flow are not built.
