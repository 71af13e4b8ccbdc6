# BASIL datasheet

BASIL drives one CMUT element between ground, VMID and VHI. Three one-hot commands from the 1.8 V transmit sequencer choose the level. Each command is translated to the VMID domain and turned by a current-starved one-shot into set and reset pulses. A rising command first resets the other legs and sets its own leg after a break-before-make delay. The pull-up and the mid switch are held by latches that pulse-triggered level shifters write, and the pull-down by a static latch in the VMID domain, so a receive hold costs leakage alone. A power-on state clamp holds every latch off until the rails are valid.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| up, mid, down | in | 0 to VDD | one-hot level command; two or more asserted count as none |
| out | out | 0 to VHI | transducer terminal |
| vdd | supply | 1.62 to 1.98 V | translator inputs |
| vmid | supply | VHI/2 within 5 %, 4.5 to 5.0 V | low-side domain, FLOOR of the high side after release |
| vhi | supply | 9.0 to 10.0 V | high-side domain, clamp and shifters |
| vhi_pullup | supply | VHI | source of the pull-up pair, bonded to VHI on its own run from the pad |
| vss | supply | 0 V | pull-down source and substrate |

## Operation

The legs are sized for 5 mA with 4.5 V of drive at ss, 70 C, which is their slowest case, so every edge between adjacent levels is set by the 15 pF load and stays well inside 20 ns. The mid switch is two NMOS in series on a common source S, in a deep n-well on S, with a 4 pF MIM bootstrap that is refreshed from VMID whenever OUT is at ground and topped up from VHI after release. The pull-up pair has its own supply pin, so its switching current stays off the VHI run that feeds the shifter and the clamp.

At power-up the clamp holds the pull-up gate at VHI, the mid-switch gate at S, the pull-down gate at VSS and every translator output low. Until release, FLOOR sits at VHI/2 between two stacks of three matched PMOS units, so the high side never sees more than half of VHI whatever VMID does. The release window compares VMID with taps at 7/15 and 8/15 of VHI on the middle of the stacks and steers the stacks' own current, so it allows the release only while VMID lies within about 0.033 of VHI from VHI/2. A VDD detector (about 1.3 V) and a VMID detector (about 3.5 V) must both have fired, and they draw no current except while a rail crosses its threshold. The high side releases first and closes the FLOOR switch to VMID, then the low side releases, so the mid command that the sequencer holds arrives as a fresh edge and the output settles to VMID. The release cuts the stacks off, and the clamp then draws only leakage (2.6 nA at fast). A VHI loss or sag after release holds the high side again and re-arms the window.

Through a VDD loss in transmit the output keeps the level of the last command until VDD returns, and the sequencer's mid command then takes it back to VMID.

## Results

Every figure comes from `signoff run signoff/basil.toml` as CI runs it, 1486 s on 8 cores, with the high-side leg extracted from its drawing and the other blocks from their schematics ("extracted leg"), or with the clamp alone from its schematic ("schematic"). The leg's own configuration ends SIGNOFF PASS, and the whole pulser ends SIGNOFF OPEN with every miss listed in `signoff/pending`.

| row | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|
| edge, 10-90 % between adjacent levels | 20 ns at most | 15.52 ns (12.94 ns at tt) | tx, slow_hot | extracted leg | met |
| edge of the leg alone, VMID to VHI | 20 ns at most | 15.73 ns (12.99 ns at tt) | leg, slow_hot | extracted | met |
| swing at VHI 9.0 V | 8.6 V at least | 8.83 V | tx, slow_hot | extracted leg | met |
| energy per 5 MHz period, load excluded | 150 pJ at most | 92.6 pJ | tx, tt | extracted leg | met |
| function at typical and at every corner | 1 | 1 | tx | extracted leg | met |
| quiescent, receive, all rails | 0.5 uA at most | 0.206 uA | rx, fast | extracted leg | met |
| quiescent at typical (stretch) | 0.05 uA at most | 0.019 uA | rx, tt | extracted leg | met |
| shoot-through, six orders, 1 us and 1 ms ramps | 100 uA at most | 8.6 uA | powerup, fast | extracted leg | met |
| legs off before the rails are valid | 10 uA at most | 2.8 uA | powerup, fast | extracted leg | met |
| output settled to VMID after the rails are valid | 2 us at most | 0.46 us | powerup, slow | extracted leg | met |
| start-up state, 50 mismatch samples, six orders | 1 in every sample | 1 | startup, slow and fast | extracted leg | met |
| clamp and latches alone, 50 samples, 1 ms ramps | 1 in every sample | 1 | wake, slow and fast | extracted leg | met |
| clamp holds with VHI first, releases after VDD | 1 | 1 | clamp | schematic | met |
| release window, lower and upper edge | 0.025 to 0.04 of VHI | 0.032 to 0.035 at the four corners, 0.030 to 0.035 over 50 samples at tt | window | schematic | met |
| VDD detector threshold | 1.0 to 1.45 V | 1.23 to 1.34 V at the four corners, 1.26 to 1.33 V over 50 samples at tt | window | schematic | met |
| holding current of the stacks and window | 40 uA at most | 8.4 uA | window, fast | schematic | met |
| holding current of the detectors | 10 nA at most | 0.88 nA | window, fast | schematic | met |
| clamp current after release | 100 nA at most | 2.6 nA | window, fast | schematic | met |
| runt overlap charge between two legs | 0.5 pC at most | 0.093 pC | runt, fast | extracted leg | met |
| level after every runt | 1 | 1 | runt, slow and fast | extracted leg | met |
| gate-source stress, g5v0d10v5 | 5.5 V at most | 5.68 V (5.40 V at tt) | soa, fast | extracted leg | pending |
| gate-drain stress, g5v0d10v5 | 5.5 V at most | 5.65 V (5.38 V at tt) | soa, fast | extracted leg | pending |
| drain-source stress, g5v0d10v5 | 10.5 V at most | 6.91 V | soa, fast | extracted leg | met |
| brownout shoot-through | 100 uA at most | 20.1 uA | brownout, slow | extracted leg | met |
| brownout, last level held through a VDD loss | 1 | 1 | brownout | extracted leg | met |
| brownout legs off | 10 uA at most | 3543 uA (289 uA at tt) | brownout, slow_hot | extracted leg | pending |
| brownout settle | 2 us at most | 3.05 us | brownout, fast | extracted leg | pending |
| brownout VHI - FLOOR peak | 5.5 V at most | 10.0 V | brownout, fast | extracted leg | pending |
| brownout time with VHI - FLOOR above 5.5 V | 0 us | 3.80 us | brownout, fast | extracted leg | pending |
| model rise time against transistors | 15 % at most | 0.56 % (0.32 % at tt) | model, slow_hot | extracted leg | met |
| sequencer bench, reset test, flow violations and slacks | as the limits file | not built | | | pending |

The model row comes from `signoff sim signoff/basil.toml model` run once at each corner, not from the CI run, and doc/model.md describes the model and its bench. Figures the tx bench prints beside the rows, worst over the four corners (tt in brackets): lowest BST - S at a mid turn-on 4.01 V (4.28 V), peak S - VMID 0.292 V (0.286 V), peak S - OUT 0.776 V (0.763 V), crowbar charge per edge 0.096 pC (0.091 pC). The drawn leg covers 9642 um². At the crossings of the ranges (doc/crossings.md), run outside CI, every figure of tx, the leg, the clamp and the window is met, with the slowest edge 15.55 ns with slow transistors and low passives at 70 C.

![one period of the burst at tt](plots/tx_tt.png)

The plot shows one steady 5 MHz period at tt from `make plots`, which runs the tx bench with the high-side leg extracted: OUT with the bootstrap node BST and the mid switch's source S above, and the three leg currents below.

## Known limits

A VMID collapse after release is not held through. FLOOR follows VMID down through the closed switch, so the high side sees up to VHI across its oxides for about 3.6 us until VMID returns, and the mid switch conducts up to 3.5 mA at slow_hot while VMID comes back. In a VHI sag to half, the mid switch stays on with S at VMID, where its hold from VMID has no gate drive (231 uA at tt). Three attempts at a re-hold on a falling VMID are recorded in the design notes, and none is kept.

The one-shots' long-channel tap inverters are kicked above VMID by their own gate-drain capacitance as their input rises, which gives 5.68 V gate to source and 5.65 V gate to drain at fast against 5.5 V. The one-shots also take more than their share of the energy budget (about 33 pJ a period at tt, with their VMID metered apart in a burst that the project does not keep), although the energy row is met. The sequencer and its flow are not built.
