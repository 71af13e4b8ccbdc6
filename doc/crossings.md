# Crossings

The crossings are the corners where the specification's ranges meet in the least usual way. They are run outside CI by `make crossings`, which draws the leg and then runs the shortest bench of each block once at each crossing, without mismatch. The configurations are crossings/basil_crossings.toml and crossings/basil_highside_crossings.toml, and each adds its corners to the configuration it includes.

| crossing | transistors | temperature | VDD | VHI, VMID | poly resistors and MIM capacitors |
|---|---|---|---|---|---|
| slow_cold_high_supply | ss | 0 C | 1.98 V | 10.0 V, 5.0 V | high |
| fast_hot_low_supply | ff | 70 C | 1.62 V | 9.0 V, 4.5 V | low |
| slow_passives_low | ss | 70 C | 1.62 V | 9.0 V, 4.5 V | low |
| fast_passives_high | ff | 70 C | 1.98 V | 10.0 V, 5.0 V | high |

## Results

The figures below come from one `make crossings` run on commit d991fbc, with the high-side leg extracted from the drawing and every other block simulated from its schematic. The clamp and window benches place the clamp alone, from its schematic. Every row that the benches judge is met at every crossing, and no case failed. The circuits and the layout are unchanged since that run. The tx bench has since moved to the KLU solver (design note on CI running past thirty minutes), and the crossings were not run again after that.

| bench | figure | limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|
| tx | edge_ns | 20 at most | 12.25 | 14.04 | 15.54 | 13.03 |
| tx | swing_v at VHI 9.0 V | 8.6 at least | 8.87 | 8.86 | 8.83 | 8.85 |
| tx | energy_pj | 150 at most | 108.8 | 79.7 | 79.3 | 109.0 |
| tx | levels_ok | 1 | 1 | 1 | 1 | 1 |
| tx | min_bootstrap_v | | 4.54 | 4.00 | 3.98 | 4.52 |
| tx | crowbar_pc | | 0.096 | 0.084 | 0.084 | 0.095 |
| leg | rise_ns | 20 at most | 12.27 | 14.17 | 15.73 | 13.13 |
| clamp | hold_ok | 1 | 1 | 1 | 1 | 1 |
| window | window_low, of VHI | 0.025 to 0.04 | 0.032 | 0.033 | 0.032 | 0.035 |
| window | window_high, of VHI | 0.025 to 0.04 | 0.033 | 0.033 | 0.033 | 0.034 |
| window | vdd_trip_v | 1.0 to 1.45 | 1.40 | 1.17 | 1.28 | 1.23 |
| window | stack_ua | 40 at most | 6.05 | 5.70 | 3.92 | 8.45 |
| window | detect_na | 10 at most | 0.03 | 0.74 | 0.12 | 0.88 |
| window | released_na | 100 at most | 1.44 | 2.26 | 0.84 | 2.64 |

The energy row is set at typical, so the two figures near 109 pJ, at VHI 10.0 V, are printed for reference. The slowest edge, 15.54 ns in tx and 15.73 ns for the leg alone, is at slow_passives_low, as it is at slow_hot among the signed-off corners.

## Stress crossings

Three further corners hold the command path's stress cases: fast with VMID 2.5 % of VHI below and above VHI/2 (fast_vmid_low at VMID 4.75 V, fast_vmid_high at 5.25 V, both VHI 10 V), and ff at 0 C with VHI 10 V (fast_cold). `make crossings` runs the soa bench alone there, each corner also at 0 C because the cold stress rows carry that setting. The figures below come from the same `make crossings` run on commit d991fbc, with the high-side leg extracted. No row judges these corners, and every one of them is over the 5.5 V rating.

| crossing | worst gate-source, gate-drain | at 0 C | device |
|---|---|---|---|
| fast_vmid_low | 5.53 V, 5.53 V | 5.54 V, 5.54 V | PMOS of the high-side leg (x7, x37) in the bipolar burst, with VHI - VMID at 5.25 V |
| fast_vmid_high | 5.84 V, 5.84 V | 5.87 V, 5.86 V | reset-timer inverter of a one-shot (xrtimer2n) |
| fast_cold | 5.59 V, 5.58 V | the same | reset-timer inverter of the down one-shot |

At fast_vmid_high every node of the VMID domain already sits 5.25 V from ground, so any bump above VMID fails the rating there. At fast_vmid_low the high side carries VHI - VMID, 5.25 V, as its floor, and the pull-up leg's devices go past the rating by 0.03 to 0.04 V in the full-swing edges of the bipolar burst. The drain-source figure is at most 8.51 V.

## Not run at the crossings

The power-up, start-up, wake, brownout and runt benches were not run at the crossings, nor the soa bench at the first four. They take minutes to tens of minutes a corner, and `make crossings` runs only each block's shortest bench.
