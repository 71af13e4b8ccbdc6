# BASIL datasheet

BASIL drives one CMUT element of a wearable ultrasound probe between ground, a mid rail VMID and a high rail VHI of 9 to 10 V, at 5 MHz with edges under 20 ns, on SKY130. Three one-hot commands from a 1.8 V transmit sequencer choose the level. Each command is translated to the VMID domain and turned by a current-starved one-shot into set and reset pulses. The pull-up and the mid switch are held by latches that pulse-triggered level shifters write, and the pull-down by a static latch in the VMID domain, so the gate states stay latched with leakage alone while the element listens. A power-on state clamp holds every latch in the state that turns its output device off until its detectors find all three rails up.

```
 up   ─┐                      ┌─ one-shot ─ shifter ─ high-side latch ─ pull-up pair ─┐
 mid  ─┼─ translators (1.8 V ─┼─ one-shot ─ shifter ─ floating latch ─── mid switch ───┼── OUT ── 15 pF ∥ 20 kΩ
 down ─┘    to VMID)          └─ one-shot ──────────── latch, driver ─── pull-down pair ┘
          clamp: VDD and VMID detectors, release window on the FLOOR stacks, holds,
                 FLOOR switch and well selector
```

The IP is delivered as transistor-level SPICE subcircuits (`cells/`), a Magic script that draws the high-side leg (`layout/`), a real-number SystemVerilog model (`model/`) and the transmit sequencer in synthesisable SystemVerilog (`rtl/`).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| up, mid, down | in | 0 to VDD | one-hot level command; two or more asserted count as none |
| out | out | 0 to VHI | transducer terminal |
| vdd | supply | 1.62 to 1.98 V | translator inputs |
| vmid | supply | VHI/2 within 5 %, 4.5 to 5.0 V | low-side domain, CMUT bias, FLOOR of the high side after release |
| vhi | supply | 9.0 to 10.0 V | high-side domain, clamp and shifters |
| vhi_pullup | supply | VHI | source of the pull-up pair, bonded to VHI on its own run from the pad |
| vss | supply | 0 V | pull-down source and substrate |

The operating range is 0 to 70 C, and the load is a transducer model of 15 pF in parallel with 20 kΩ from out to ground (vss). With the load returned to VMID instead, the first return to mid after power-up fails, because the bootstrap is not charged until OUT has been at ground.

## Operation

### Transmit

A rising command first resets the latches of the other legs and sets its own leg after a current-starved delay, so break before make is analog and needs no clock. A pulse, once started, runs to full width, and every latch is rewritten at each command edge, so a lost or runt pulse never outlives the next command. The reference waveform is return to mid at 5 MHz (up, mid, down, mid, 50 ns each), in which every edge lies between adjacent levels and the mid switch turns on and off twice a period.

In the sequencer's bipolar mode up and down alternate, 100 ns each at 5 MHz, and mid is commanded only before and after the burst. Every edge inside the burst then swings fully between ground and VHI through the same legs, and at the start of a rise, with OUT still near ground, the pull-up cascode carries most of VHI from drain to source. The specification's 20 ns applies to edges between adjacent levels, so the full-swing rise and fall times are printed beside the bipolar rows and judged by none.

The legs are sized for 5 mA with 4.5 V of drive at ss, 70 C, which is their slowest case, so each edge is set mostly by the 15 pF load. The mid switch is two NMOS in series on a common source S, in a deep n-well on S, with a 4 pF MIM bootstrap that is refreshed from VMID whenever OUT is at ground and topped up from VHI after release. The pull-up pair has its own supply pin, so its switching current stays off the VHI run that feeds the shifter and the clamp.

### Receive

With mid held, every latch keeps its state with no static current. The quiescent row covers the pulser's transistor blocks on all three rails. The sequencer counts the receive time with its clock running, so its current is logic current and is given beside that row from the flow's power report: 88.2 uA at the fast corner, almost all of it the 16-bit hold counter and its clock.

### Power-up and release

At power-up the clamp holds the pull-up gate at VHI, the mid-switch gate at S, the pull-down gate at VSS and every translator output low. Until release, FLOOR sits at VHI/2 between two stacks of three matched PMOS units, so the high side never sees more than half of VHI whatever VMID does. The release window compares VMID with taps at 7/15 and 8/15 of VHI on the middle of the stacks and steers the stacks' own current, so it allows the release only while VMID lies within about 0.033 of VHI from VHI/2. A VDD detector (about 1.3 V) and a VMID detector (about 3.5 V) must both have fired, and they draw no current except while a rail crosses its threshold. The high side releases first and closes the FLOOR switch to VMID, then the low side releases, so the mid command that the sequencer holds after reset arrives as a fresh edge and the output settles to VMID. The detectors fire below the rails' operating ranges, so with slow ramps the release can come before the rails are valid, and the commands must hold mid (the sequencer in reset) until they are. The release cuts the stacks off, and the clamp then draws only leakage.

### Supply loss

A VHI loss or sag after release holds the high side again and re-arms the window. Through a VDD loss in transmit the output keeps the level of the last command until VDD returns, and the sequencer's mid command then takes it back to VMID. A VMID collapse after release is not held through, and VMID must stay above VHI - 5.5 V after release (see Exceptions).

## Transmit sequencer

`rtl/basil_sequencer.sv` runs from a 100 MHz clock on sky130_fd_sc_hd. A start strobe taken while idle captures the settings and launches a burst. After the last period the sequencer holds mid through the wait and the receive time, and busy falls at the end of receive. A start while busy is ignored. Reset is asynchronous and sets the command to mid.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 100 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | start strobe, one clock wide |
| mode | in | 1 | 0 return to mid, 1 bipolar |
| quarter_ticks | in | 8 | quarter period in clock ticks (5 for 5 MHz) |
| pulse_count | in | 8 | periods in the burst |
| wait_ticks | in | 16 | ticks at mid after the burst, before receive |
| receive_ticks | in | 16 | ticks at mid for receive |
| up, mid, down | out | 1 each | one-hot level command to the pulser, from flip-flops |
| busy | out | 1 | high from the start until receive ends |

| mode | one period |
|---|---|
| 0, return to mid | up, mid, down, mid, each quarter_ticks |
| 1, bipolar | up for 2 × quarter_ticks, down for 2 × quarter_ticks |

A zero quarter_ticks or pulse_count skips the burst, and a zero wait_ticks or receive_ticks skips that phase. Two latch-based clock gates leave only the 16-bit hold counter clocked through wait and receive. doc/sequencer.md gives the full timing and its testbenches.

## Real-number model

`model/basil_model.sv` has the ports of the pulser, with out and the rails as reals. Each leg pulls OUT towards its rail through its on-resistance against the load, with one time constant and one delay for each of the four edges, and every command edge adds its energy. Two or more commands asserted, or none, leave every leg off. Every number comes from a parameter file that the model bench writes from block runs at the same corner, and `model/basil_tt.params` holds the typical corner for the sequencer's testbench. doc/model.md gives the equations and the extraction.

## Results

Figures are tagged by the netlist that produced them: "extracted leg" is the whole pulser with the high-side leg extracted from its drawing and every other block from its schematic, "extracted" is the drawn leg alone, "schematic" is a block alone from its schematic, "model" is the real-number model with parameters from that corner's block runs, and "logic" and "flow" are the sequencer's RTL and its routed netlist. Every circuit figure comes from `signoff run` as CI (`.ci/run`) ran it on commit 37d164e in 1399 s on 8 cores. The leg's own configuration ends SIGNOFF PASS, and the whole pulser ends SIGNOFF OPEN with every miss listed in `signoff/pending`.

| row | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|
| edge, 10-90 % between adjacent levels | 20 ns at most | 15.51 ns (12.94 ns at tt) | tx, slow_hot | extracted leg | met |
| edge of the leg alone, VMID to VHI | 20 ns at most | 15.73 ns (12.99 ns at tt) | leg, slow_hot | extracted | met |
| swing at VHI 9.0 V | 8.6 V at least | 8.83 V | tx, slow_hot | extracted leg | met |
| energy per 5 MHz period, load excluded | 150 pJ at most | 91.2 pJ | tx, tt | extracted leg | met |
| energy per period at half the budget (stretch) | 75 pJ at most | 91.2 pJ | tx, tt | extracted leg | missed, printed |
| function at typical and at every corner | 1 | 1 | tx | extracted leg | met |
| quiescent, receive, all rails | 0.5 uA at most | 0.268 uA | rx, fast | extracted leg | met |
| quiescent at typical (stretch) | 0.05 uA at most | 0.020 uA | rx, tt | extracted leg | met |
| beside the quiescent rows: sequencer receive current, not judged | none | 88.2 uA at 1.95 V | flow, fast | flow | printed |
| shoot-through, six orders, 1 us and 1 ms ramps | 100 uA at most | 8.7 uA | powerup, fast | extracted leg | met |
| legs off before the rails are valid | 10 uA at most | 2.8 uA | powerup, fast | extracted leg | met |
| output settled to VMID after the rails are valid | 2 us at most | 0.46 us | powerup, slow | extracted leg | met |
| start-up state, 50 mismatch samples, six orders | 1 in every sample | 1 | startup, slow and fast | extracted leg | met |
| clamp and latches alone, 50 samples, 1 ms ramps | 1 in every sample | 1 | wake, slow and fast | extracted leg | met |
| clamp holds with VHI first, releases after VDD | 1 | 1 | clamp | schematic | met |
| release window, lower and upper edge | 0.025 to 0.04 of VHI | 0.030 to 0.035 over 50 samples at tt | window | schematic | met |
| VDD detector threshold | 1.0 to 1.45 V | 1.26 to 1.33 V over 50 samples at tt | window | schematic | met |
| holding current of the stacks and window | 40 uA at most | 8.4 uA | window, fast | schematic | met |
| holding current of the detectors | 10 nA at most | 0.88 nA | window, fast | schematic | met |
| clamp current after release | 100 nA at most | 2.6 nA | window, fast | schematic | met |
| break before make | 2 ns at least at fast, 8 ns at most at slow | 2.43 ns at fast, 5.36 ns at slow_hot | model (chain run) | schematic | met |
| runt overlap charge between two legs | 0.5 pC at most | 0.093 pC | runt, fast | extracted leg | met |
| level after every runt | 1 | 1 | runt, slow and fast | extracted leg | met |
| bipolar burst, levels and mid after it | 1 | 1 | bipolar, every corner | extracted leg | met |
| bipolar overlap charge | 0.5 pC at most | 0.095 pC | bipolar, fast | extracted leg | met |
| gate-source stress, g5v0d10v5 | 5.5 V at most | 5.57 V (5.24 V at tt) | soa, fast | extracted leg | pending |
| gate-drain stress, g5v0d10v5 | 5.5 V at most | 5.57 V (5.23 V at tt) | soa, fast | extracted leg | pending |
| gate-source and gate-drain stress at ff, 0 C, VHI 10 V | 5.5 V at most | 5.59 V and 5.58 V | soa, fast at 0 C | extracted leg | pending |
| drain-source stress, g5v0d10v5 | 10.5 V at most | 8.39 V (bipolar burst) | soa, fast | extracted leg | met |
| brownout shoot-through | 100 uA at most | 32.3 uA | brownout, slow | extracted leg | met |
| brownout, last level held through a VDD loss | 1 | 1 | brownout | extracted leg | met |
| brownout legs off | 10 uA at most | 3543 uA (289 uA at tt) | brownout, slow_hot | extracted leg | pending |
| brownout settle | 2 us at most | 3.05 us | brownout, fast | extracted leg | pending |
| brownout VHI - FLOOR peak | 5.5 V at most | 10.0 V | brownout, fast | extracted leg | out of reach, pending |
| brownout time with VHI - FLOOR above 5.5 V | 0 us | 21.9 us (20 us hold) | brownout, fast | extracted leg | out of reach, pending |
| brownout gate-source and gate-drain stress | 5.5 V at most | 10.0 V | brownout, fast | extracted leg | pending |
| brownout drain-source stress | 10.5 V at most | 10.0 V | brownout, fast | extracted leg | met |
| model rise time against the transistors | 15 % at most | 0.76 % (0.55 % at tt) | model, slow_hot | model against extracted leg | met |
| sequencer testbench around the model | 0 failures | 0 | sequencer, once | logic and model | met |
| unknown outputs after reset | 0 | 0 | reset, once | logic | met |
| routing and DRC violations after the OpenROAD flow | 0 | 0 | flow, once | flow | met |
| setup slack, 5 % derate | 0 ns at least | 0.00 ns at slow (a latch borrowing), 1.93 ns at fast | flow, once | flow | met |
| hold slack, 5 % derate | 0 ns at least | 0.15 ns at fast, 0.47 ns at slow | flow, once | flow | met |

Figures printed beside the rows, worst over the four corners (tt in brackets), extracted leg: lowest BST - S at a mid turn-on 4.01 V (4.28 V), peak S - VMID 0.292 V (0.285 V), peak S - OUT 0.773 V (0.763 V), crowbar charge per edge 0.096 pC (0.088 pC), and the bipolar burst's full-swing rise and fall 24.0 ns and 20.8 ns at slow_hot (19.7 ns and 17.5 ns). The model's energy per period is within 2.5 % of the transistors' at every corner (91.6 pJ against 91.1 pJ at tt), and the command chain (translators, one-shots and the sequencer buffers) takes 37.8 pJ a period at tt in the model bench's chain run. The drawn leg covers 9642 um². The setup slack at slow is the hold gate's latch borrowing 1.84 ns of the 4.73 ns that it may borrow, and the gated-clock check that the borrowed time lands on has 2.61 ns of slack (doc/flow.md).

## Curves

![one period of the burst at tt](plots/tx_tt.png)

One steady 5 MHz period at tt, extracted leg: OUT with the bootstrap node BST and the mid switch's source S above, and the three leg currents below. From the tx run of CI on commit 8035837, drawn by `make plots`.

![power-up in each rail order at tt](plots/powerup_tt.png)

Power-up in each of the six rail orders with 1 us ramps at tt, extracted leg. OUT stays at ground until the last rail is valid and then settles to VMID. From the powerup run of CI on commit 8035837, drawn by `make plots`.

![the drawn high-side leg](plots/layout_basil_highside.png)

The drawn high-side leg (shifter, latch, clamp and pull-up pair), 9642 um², as `make layout` draws it, pictured by `make plots`.

## Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges (slow and cold at high supplies, fast and hot at low supplies, and poly resistors and MIM capacitors at the opposite extreme to the transistors), by `make crossings` on commit d991fbc. Every figure of tx, the leg, the clamp and the window is met there, and the slowest edge is 15.54 ns with slow transistors and low passives at 70 C. The soa bench was run at fast with VMID 2.5 % of VHI below and above VHI/2 and at ff, 0 C with VHI 10 V, where the gate stress reads 5.53 to 5.87 V, over the rating at each. doc/crossings.md has the tables. The power-up, start-up, wake, brownout and runt benches were not run at the crossings.

## Exceptions

These rows are not met and stand in `signoff/pending` with their best figures.

A VMID collapse after release is not held through. FLOOR follows VMID down through the closed switch, so the high side sees up to VHI across its oxides until VMID returns (3.6 us over the bench's 2 us hold, 21.9 us over its 20 us hold), and the mid switch conducts up to 3.5 mA at slow_hot while VMID comes back. In a VHI sag to half, the mid switch stays on with S at VMID, where its hold from VMID has no gate drive (231 uA at tt). Four attempts at a re-hold on a falling VMID are recorded in the design notes (a capacitor, the detectors' re-hold, and a held copy of FLOOR with a native trip), none is kept, and the two floor-stress rows carry them as out of reach.

The pulser therefore has an operating condition on VMID after release: VMID must not fall below VHI - 5.5 V (3.5 V at VHI 9.0 V, 4.5 V at VHI 10 V). In every drop and sag of the brownout bench, VHI - FLOOR reached VHI less the lowest VMID, so the high side stays within its rating above that depth whatever the rate of fall; falls faster than the bench's 1 us were not run. A deeper sag or a collapse is outside the operating conditions.

The one-shots' width timers are lifted above VMID by their 0.42/4 restore PMOS as the request latch sets, which gives 5.57 V gate to source and 5.57 V gate to drain at fast, and 5.59 V and 5.58 V at ff, 0 C with VHI 10 V, against 5.5 V (soa bench, extracted leg). The tap inverters, now at l=1, stay at 5.38 V and the translators at 5.34 V. The shorter restores that were tried let a set pulse fire again, as the design notes record.

The one-shots and translators take more than their 15 pJ share of the energy budget, although the energy row is met.
