# Brownout cases run one at a time

The brownout bench ran its twelve cases in one ngspice run, which took 198 s at tt on the extracted leg here and did not finish within its 8-minute time-out on a machine 2.4 times slower per core (DR-23). Each case is now a run of its own. The rows carry one parameter, `event`, from 1 to 18, and the deck derives the rail, the depth, the mode, the VMID level and the hold from it. The post reads the one record of its run and takes its case from SIGNOFF_EVENT, which signoff sets for the run (as 6.0 under `--at event=6`, as 6 under the rows).

| event | rail | depth | mode | VMID | hold at the bottom |
|---|---|---|---|---|---|
| 1 to 4 | VDD | drop, sag | receive, transmit | VHI/2 | 2 us |
| 5 to 8 | VMID | drop, sag | receive, transmit | VHI/2 | 2 us |
| 9 to 12 | VHI | drop, sag | receive, transmit | VHI/2 | 2 us |
| 13 to 16 | VMID | drop, sag | receive, transmit | 0.95 VHI/2 | 2 us |
| 17 | VMID | drop | receive | 0.95 VHI/2 | 20 us |
| 18 | VMID | sag | transmit | 0.95 VHI/2 | 20 us |

The low edge of VMID is raised by 2 mV at the source so that the pin stays inside the valid range under the 1 ohm board resistance. The case of a long VMID drop in transmit is left out because it cannot be simulated (see the note on the stall after a long VMID drop in transmit). Each record runs 3 us past the rail's return, as before.

Events 1 to 12 give the same figures as the single run at tt to every printed digit (for example 289.44 uA and 3.68 us in the VMID drop in receive, 3.04 us in the VMID drop in transmit, 231 uA in the VHI sag). With two runs at once on a shared machine, the longest run took 31 to 46 s at tt (event 18, the long sag), 29 s at fast, 33 s at slow and 45 s at slow_hot, and the eighteen runs took 344 to 380 core-seconds at tt and 318 at fast. The bench's time-out is 3 minutes. The records hold every node voltage in binary for the stress survey, 5 to 15 MB a run.
