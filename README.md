# BASIL

BASIL is a three-level transmit pulser for one CMUT element of a wearable ultrasound probe, built at transistor level on SKY130. It drives the element to ground, to a mid rail VMID or to VHI (9 to 10 V) at 5 MHz with 20 ns edges. Each output leg is held by a latch that a pulse-triggered level shifter writes, so the gates keep their states with no static current while the element listens. A power-on state clamp holds every latch in its off state until its detectors find every rail up, so no rail order can turn on two legs at once. The detectors fire below the rails' operating ranges, so the commands must hold mid until the rails are valid.

```
 up   ─┐                      ┌─ one-shot ─ shifter ─ high-side latch ─ pull-up pair ─┐
 mid  ─┼─ translators (1.8 V ─┼─ one-shot ─ shifter ─ floating latch ─── mid switch ───┼── OUT ── 15 pF ∥ 20 kΩ
 down ─┘    to VMID)          └─ one-shot ──────────── latch, driver ─── pull-down pair ┘
          clamp: VDD and VMID detectors, release window on the FLOOR stacks, holds,
                 FLOOR switch and well selector
```

The high-side leg (its shifter, the clamp and the pull-up pair) is drawn in Magic from the kit's device generators, and the whole pulser is simulated with that leg extracted. The other blocks are simulated from their schematics with estimated wire loads. The datasheet (doc/datasheet.md) describes pins and operation.

## Results

Every figure below comes from `signoff run signoff/basil.toml` as CI (`.ci/run`) runs it, with the high-side leg extracted and every other block from its schematic ("extracted leg"), or with a block alone from its schematic ("schematic"); "model" is the real-number model, "logic" the sequencer's RTL and "flow" its routed netlist. CI's whole run on commit 37d164e took 1399 s on 8 cores, and its runs summed 172.6 core-minutes, over the 100 that the project allows itself (doc/notes/ci-over-thirty-minutes.md). The leg's own configuration, `signoff/basil_highside.toml`, ends SIGNOFF PASS. The whole pulser ends SIGNOFF OPEN, and every row that is not met stands in `signoff/pending` with its best figure and its reason.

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

The sequencer's receive current, which no row judges, is 88.2 uA at the fast corner from the flow's power report (doc/flow.md), beside the quiescent row that covers the transistor blocks. Signoff's fault check catches all three planted faults: the clamp's high-side hold latch with its wake-up capacitors swapped by clamp_holds, the mid switch at ten times its length by edge (35.4 ns at slow_hot) and the sequencer's missed return to mid by sequencer_bench (27 failures). The model bench is described in doc/model.md, the sequencer in doc/sequencer.md and the flow in doc/flow.md. The stress rows miss on the one-shots' reset-timer node by 0.07 to 0.09 V, and the brownout rows miss after a VMID collapse and in a VHI sag, which the clamp does not hold through (DR-18 of the design review); the two floor-stress rows are out of reach after four recorded attempts, and the datasheet gives the VMID operating condition that follows. Figures the tx bench prints beside the rows, worst over the four corners (tt in brackets): lowest BST - S at a mid turn-on 4.01 V (4.28 V), peak S - VMID 0.292 V (0.285 V), peak S - OUT 0.773 V (0.763 V), crowbar charge per edge 0.096 pC (0.088 pC). The bipolar burst's full-swing edges, which no row judges, are 24.0 ns rising and 20.8 ns falling at slow_hot (19.7 and 17.5 ns at tt). The command chain takes 37.8 pJ of the 91.2 pJ period at tt in the model bench's chain run, against its 15 pJ share (listed as oneshot-energy). The crossings of the ranges, run outside CI, are in doc/crossings.md.

## Use

The project needs `signoff` (the project's sign-off command, installed on the design machine), ngspice, Icarus Verilog, Verilator, Magic, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

```
make setup && make tx        # Python packages, then the 5 MHz burst at typical
make test                    # tests of the figure scripts
make layout                  # draws the high-side leg into build/layout
```

`make bipolar`, `make rx`, `make powerup`, `make startup`, `make wake`, `make clamp`, `make window`, `make soa`, `make brownout`, `make runt`, `make model`, `make sequencer`, `make reset` and `make flow` run the other benches at typical (`CORNER=slow_hot` picks another corner). The benches simulate the drawn leg once `make layout` has run. `make signoff` runs every check of the whole pulser, `make crossings` runs each block's shortest bench at the crossings, `make plots` redraws the datasheet's curves, and `make model-params` writes the model's typical parameters (model/basil_tt.params) from the model bench. `signoff run signoff/basil_highside.toml` checks the drawn leg alone (DRC, LVS, extraction and its edge row). CI runs `.ci/run`, which also prints the summed core-minutes of the runs and the longest run. No layout file is committed.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, `basil.sp` the top level |
| layout | the Magic script that draws the high-side leg |
| benches | ngspice decks, one per row group |
| figures | the scripts that turn a bench's waveform into figures |
| tests | tests of those scripts, their inputs in `tests/cases`, and planted faults in `tests/faults` |
| signoff | the configurations, the locked limits and the pending list |
| crossings | the configurations that add the crossing corners, run outside CI |
| model | the real-number SystemVerilog model, its Icarus bench, the script of the model bench and the typical parameters |
| rtl | the transmit sequencer, its Verilator bench and its Icarus reset test |
| flow | the sequencer's OpenROAD flow settings, constraints, receive-window bench and the script of the flow bench |
| doc | datasheet, design review, crossings, the model, the sequencer, the flow, design notes and plots |
