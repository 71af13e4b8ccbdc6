# BASIL

BASIL is a three-level transmit pulser for one CMUT element of a wearable ultrasound probe, built at transistor level on SKY130. It drives the element to ground, to a mid rail VMID or to VHI (9 to 10 V) at 5 MHz with 20 ns edges. Each output leg is held by a latch that a pulse-triggered level shifter writes, so the gates keep their states with no static current while the element listens. A power-on state clamp holds every latch in its off state until all rails are valid, so no rail order can turn on two legs at once.

```
 up   ─┐                      ┌─ one-shot ─ shifter ─ high-side latch ─ pull-up pair ─┐
 mid  ─┼─ translators (1.8 V ─┼─ one-shot ─ shifter ─ floating latch ─── mid switch ───┼── OUT ── 15 pF ∥ 20 kΩ
 down ─┘    to VMID)          └─ one-shot ──────────── latch, driver ─── pull-down pair ┘
          clamp: rail detectors, holds, well selector, FLOOR switch and stack
```

## Results

Every figure below comes from `signoff run signoff/basil.toml` as CI (`.ci/run`) runs it on this commit, on the schematic (transistors with estimated wire loads; no block is drawn yet). The whole run took 1011 s on 8 cores. A row that is not met stands in `signoff/pending` with its reason.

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

## Use

The project needs `signoff` (the project's sign-off command, installed on the design machine) together with ngspice and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

```
make setup && make tx        # Python packages, then the 5 MHz burst at typical
make test                    # tests of the figure scripts
```

`make rx`, `make powerup`, `make startup`, `make clamp`, `make soa`, `make brownout` and `make runt` run the other benches at typical (`CORNER=slow_hot` picks another corner, and the runt rows stand at slow and fast), `make signoff` runs every check, and `make plots` redraws the datasheet's curves. CI runs `.ci/run`.

`make layout` draws the high-side leg with Magic into `build/layout` (the shifter, the clamp and the pull-up pair), and `signoff run signoff/basil_highside.toml --only drawn` checks its DRC and LVS. No layout file is committed.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, `basil.sp` the top level |
| benches | ngspice decks, one per row group |
| figures | the scripts that turn a bench's waveform into figures |
| tests | tests of those scripts, their inputs in `tests/cases`, and planted faults in `tests/faults` |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design review, design notes |
