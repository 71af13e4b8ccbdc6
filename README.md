# BASIL

BASIL is a three-level transmit pulser for one CMUT element of a wearable ultrasound probe, built at transistor level on SKY130. It drives the element to ground, to a mid rail VMID or to VHI (9 to 10 V) at 5 MHz with 20 ns edges. Each output leg is held by a latch that a pulse-triggered level shifter writes, so the gates keep their states with no static current while the element listens. A power-on state clamp holds every latch in its off state until all rails are valid, so no rail order can turn on two legs at once.

```
 up   ─┐                      ┌─ one-shot ─ shifter ─ high-side latch ─ pull-up pair ─┐
 mid  ─┼─ translators (1.8 V ─┼─ one-shot ─ shifter ─ floating latch ─── mid switch ───┼── OUT ── 15 pF ∥ 20 kΩ
 down ─┘    to VMID)          └─ one-shot ──────────── latch, driver ─── pull-down pair ┘
          clamp: VDD and VMID detectors, release window on the FLOOR stacks, holds,
                 FLOOR switch and well selector
```

The high-side leg (its shifter, the clamp and the pull-up pair) is drawn in Magic from the kit's device generators, and the whole pulser is simulated with that leg extracted. The other blocks are simulated from their schematics with estimated wire loads. The datasheet (doc/datasheet.md) describes pins and operation.

## Results

Every figure below comes from `signoff run signoff/basil.toml` as CI (`.ci/run`) runs it, with the high-side leg extracted and every other block from its schematic ("extracted leg"), or with a block alone from its schematic ("schematic"); "model" is the real-number model, "logic" the sequencer's RTL and "flow" its routed netlist. CI's whole run on commit b74098c took 1658 s on 8 cores. The leg's own configuration, `signoff/basil_highside.toml`, ends SIGNOFF PASS. The whole pulser ends SIGNOFF OPEN, and every row that is not met stands in `signoff/pending` with its best figure and its reason.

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
| brownout legs off | 10 uA at most | 3540 uA (289 uA at tt) | brownout, slow_hot | extracted leg | pending |
| brownout settle | 2 us at most | 3.05 us | brownout, fast | extracted leg | pending |
| brownout VHI - FLOOR peak | 5.5 V at most | 10.0 V | brownout, fast | extracted leg | pending |
| brownout time with VHI - FLOOR above 5.5 V | 0 us | 3.80 us | brownout, fast | extracted leg | pending |
| model rise time against transistors | 15 % at most | 0.56 % (0.32 % at tt) | model, slow_hot | model against extracted leg | met |
| sequencer bench failures, both modes, shortest and longest settings | 0 | 0 | sequencer | logic | met |
| outputs unknown after reset | 0 | 0 | reset | logic | met |
| routing and DRC violations after the flow | 0 | 0 | flow | flow | met |
| setup slack, 5 % derate | 0 ns at least | 0.00 ns at slow (a latch borrowing), 1.93 ns at fast | flow | flow | met |
| hold slack, 5 % derate | 0 ns at least | 0.15 ns at fast, 0.47 ns at slow | flow | flow | met |

The sequencer's receive current, which no row judges, is 88.2 uA at the fast corner from the flow's power report (doc/flow.md), beside the quiescent row that covers the transistor blocks. Signoff's fault check catches all three planted faults: the clamp's high-side hold latch with its wake-up capacitors swapped by clamp_holds, the mid switch at ten times its length by edge (35.4 ns at slow_hot) and the sequencer's missed return to mid by sequencer_bench (27 failures). The model bench is described in doc/model.md, the sequencer in doc/sequencer.md and the flow in doc/flow.md. The stress rows miss on a node of the one-shots, and the brownout rows miss after a VMID collapse and in a VHI sag, which the clamp does not yet hold through (DR-18 of the design review). Figures the tx bench prints beside the rows, worst over the four corners (tt in brackets): lowest BST - S at a mid turn-on 4.00 V (4.28 V), peak S - VMID 0.292 V (0.286 V), peak S - OUT 0.776 V (0.763 V), crowbar charge per edge 0.096 pC (0.091 pC). The crossings of the ranges, run outside CI, are in doc/crossings.md, and every figure there is met.

## Use

The project needs `signoff` (the project's sign-off command, installed on the design machine), ngspice, Icarus Verilog, Verilator, Magic, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

```
make setup && make tx        # Python packages, then the 5 MHz burst at typical
make test                    # tests of the figure scripts
make layout                  # draws the high-side leg into build/layout
```

`make bipolar`, `make rx`, `make powerup`, `make startup`, `make wake`, `make clamp`, `make window`, `make soa`, `make brownout`, `make runt`, `make model`, `make sequencer`, `make reset` and `make flow` run the other benches at typical (`CORNER=slow_hot` picks another corner). The benches simulate the drawn leg once `make layout` has run. `make signoff` runs every check of the whole pulser, `make crossings` runs each block's shortest bench at the crossings, `make plots` redraws the datasheet's curves, and `make model-params` writes the model's typical parameters (model/basil_tt.params) from the model bench. `signoff run signoff/basil_highside.toml` checks the drawn leg alone (DRC, LVS, extraction and its edge row). CI runs `.ci/run`. No layout file is committed.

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
