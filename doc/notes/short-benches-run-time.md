# Run time of the runt, rx, soa, model, window and leg benches

The runt, rx, soa, model, window, clamp and leg benches summed about 39 core-minutes of one CI run as measured here (window 19 over its 204 runs, soa 8, runt 5, rx 4, model 2.5), and about 29 after the cuts below. Each was cut to the window that its figures read and to the steps that those figures need, and was run before and after at two corners. Run times are wall times on the shared developers' machine, where the same run varied by up to 30 % with the load, so the timepoints and Newton iterations that ngspice reports (`rusage`, run on a copy of the run folder's deck) are the measure of cost.

## Changes

| bench | change |
|---|---|
| runt | one run a steady level, with seven runts on down, then on mid, then on up (21 windows), in place of one run a pair of levels; the steady level and the runts are set with `alter` on the sources, so the netlist is parsed once; steady level from 2 us (was 2.5 us) and record from there; 5 ns maximum step (was 2 ns) |
| soa | tx burst from 2.5 us (was 4 us); rail orders set with `alter` on the sequencer sources in place of a reparse; tx and bipolar bursts at a 2 ns maximum step (was 1 ns), rail orders at 20 ns (was 5 ns) |
| rx | 10 ns maximum step (was 2 ns); record from 5.9 us |
| model | stage and pulser runs at a 2 ns maximum step (was 0.5 ns) |
| window | the last rail rises in 2 us to a part of its level and then at the slope of its 1 ms ramp; orders set with `alter` in place of a reparse |
| leg | reset and set pulses at 2 and 2.5 us (were 3 and 3.5 us) |

The parts at which the window's last rail starts its slope (0.8 of VMID, 0.8 of VHI, 0.4 of VDD) lie below the levels at which an edge outside its row's limits would fire (a window edge of 0.1 or more, VDD of at most 0.79 V), so a sample that fires early still fails its row. The clamp bench (1.2 s a run) was left as it was.

## Figures before and after

Schematic blocks with the extracted high-side leg; leg alone extracted.

| bench, corner | figure | before | after |
|---|---|---|---|
| runt, fast | overlap_pc, state_ok, usual pulse | 0.093143, 1, 2.999 ns | 0.093143, 1, 3.000 ns |
| runt, slow | overlap_pc, state_ok, usual pulse | 0.067982, 1, 4.242 ns | 0.067981, 1, 4.236 ns |
| rx, tt | iq_ua | 0.018915 | 0.018912 |
| rx, fast | iq_ua | 0.206121 | 0.206111 |
| soa, fast | vgs_v, vgd_v, vds_v | 5.6764, 5.6500, 8.3858 | 5.6728, 5.6459, 8.3860 |
| soa, slow_hot | vgs_v, vgd_v, vds_v | 5.1015, 5.0925, 7.6960 | 5.1012, 5.0917, 7.6959 |
| model, slow_hot | rise_error_pct; transistor rise | 0.558; 15.526 ns | 0.462; 15.589 ns |
| model, fast | rise_error_pct; transistor rise | 0.227; 13.028 ns | 0.548; 13.109 ns |
| window, tt, 50 samples | window_low, window_high, vdd_trip_v (worst) | 0.030277, 0.034992, 1.33381 | 0.029958, 0.034989, 1.33381 |
| window, fast, 50 samples | window_low, window_high, vdd_trip_v (worst) | 0.037188, 0.035795, 1.27324 | 0.037188, 0.035798, 1.27324 |
| leg, slow_hot | rise_ns | 15.72603 | 15.72631 |
| leg, fast | rise_ns | 13.12814 | 13.12869 |

Over the 51 runs of each window corner, no sample's figure moved by more than 1.05 % (window_low at tt), and the stack, detector and released currents by at most 1.6 %. The model bench's model_energy_pj moved by 3.9 % at slow_hot (84.24 to 87.55 pJ) while the transistor energy moved by 0.4 %. The window of that figure starts on a command edge, where the model adds a whole pulse energy (9.47 pJ) within one 50 ps sample, so it takes a different share of that step when the pattern's start moves by a few picoseconds. It read 87.57 pJ with a 1 ns step too.

## Cost

| bench, corner | timepoints | iterations | run |
|---|---|---|---|
| runt, fast | 43,046 to 27,436 | 160,753 to 118,996 | 160 to 121 s (147 s in a busier run) |
| rx, fast | 16,943 to 14,575 | 106,285 to 71,620 | 109 to 77 s |
| soa, slow_hot | 39,624 to 24,462 | 116,233 to 85,733 | 114 to 91 s |
| model stage and pulser, slow_hot | 11,909 to 5,203 | 34,227 to 20,692 | 36 to 31 s (the whole bench) |
| window, tt, nominal | 5,449 to 3,863 | 16,879 to 12,744 | 4.9 to 3.6 core-minutes for 51 runs |
| leg, slow_hot | 7,462 to 5,462 | 17,153 to 13,151 | 6.3 to 4.8 s |

## Attempt not kept

The rx bench with its transmit period at 2.5 us and the averaging window at 4.5 to 5.5 us, the same 1.85 us after the period as before, read 0.0239 uA at tt against 0.0189 uA (VMID less load 7.6 nA against 3.0 nA) and 0.2077 uA against 0.2061 uA at fast. The receive current is still falling 4.5 us after power-up at tt, so the period stays at 4 us and the window at 6 to 7 us.
