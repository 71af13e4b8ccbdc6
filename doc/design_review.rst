Design review
=============

The plan was read before any design work by reviewers who had no part in it, each hunting one kind of failure: ordinary operation, limits and mode changes, and the budgets. They worked by reading and hand calculation, and nothing was simulated at that stage. A second reading of the plan against the specification added DR-12 to DR-15, the measured first cut and a reading of the changed clamp plan added DR-16 to DR-22, and runs of the whole specification on a slower machine and at corners outside its table, with a reading of the plan for the command path, the VMID collapse, the bipolar mode and the verification cost, added DR-23 to DR-32. Each finding below is fixed in the design or listed as open, and names the bench, figure or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The bootstrap, sized at ten times the switch gate charge and refreshed only while OUT is down, also feeds two set flips, one reset flip, a second gate charge and its own bottom-plate capacitance, so BST - S falls to 1 to 2 V at the up-to-mid turn-on and that edge stalls.
     - serious
     - MIM bootstrap sized for the whole refill interval, a smaller shifter for the mid latch, refresh through a MOS switch.
     - tx, min_bootstrap_v (3.3 V or more at the slow corners)
   * - DR-2
     - With the deep n-well on VMID, the up-to-mid current through MB lifts S above VMID and forward-biases the p-well into the deep n-well; on mid to down the n+, p-well, deep n-well NPN passes current from VMID into the pull-down.
     - serious
     - Deep n-well on S, so each junction is a diode beside a channel conducting the same way, and the OUT-gated follower near 1.5 times MA.
     - tx, peak_s_vmid_v and peak_s_out_v
   * - DR-3
     - A 10 to 90 % edge of a leg that starts in saturation takes 3.3 to 4 RC, so the RC-sized legs give about 36 ns; the ss corner at 70 C, not at 0 C, is the slowest for the 5 V devices.
     - serious
     - Legs sized for 5 mA at 4.5 V of drive at ss, 70 C, VHI 9.0 V, and the slow_hot corner added.
     - tx, edge_ns and swing_v at slow_hot
   * - DR-4
     - VMID before VHI conducts milliamperes from VMID into VHI through the high-side p-well and n-well junctions.
     - serious
     - Every high-side n-well and deep n-well on WELL, the higher of VHI and VMID; FLOOR joined to VMID through a switch with opposed body diodes, open until release.
     - powerup, shoot_ua in the orders with VMID before VHI, from sources that sink
   * - DR-5
     - With VHI alone, nothing holds the latches, the pull-up can turn on into the load and the mid switch can short VHI to the VMID pin, while 5 V oxides see up to 9 V.
     - serious
     - A diode-connected stack holds FLOOR within 5.5 V of VHI before release, and the pull-up hold runs from VHI and FLOOR. The mid switch cannot turn on without VMID because its bootstrap is charged only from VMID or, after release, from VHI.
     - powerup, leg_ua; startup, state_ok over all six orders
   * - DR-6
     - A detector powered from VMID keeps reporting VHI valid after VHI drops and returns, so the pull-up latch wakes unheld.
     - serious
     - The VMID and VHI detectors are powered from the rails they watch, with a retention voltage above that of the latches.
     - brownout, shoot_ua, leg_ua and settle_us with each rail dropped and sagged in receive and transmit
   * - DR-7
     - A runt command sets the pull-up latch without a full reset pulse, and the next mid command shorts VHI to VMID until the next up edge.
     - moderate
     - Pulses always run to full width, a reset during a set follows it, and every rising command resets the other legs before it sets its own.
     - runt, overlap_pc and state_ok at slow and fast
   * - DR-8
     - Subtracting the load's share by command reads the energy about 9 pJ low, because the old leg still feeds the load during the path delay.
     - moderate
     - The load current is attributed to the leg that carries the largest current, none while all carry under 10 uA.
     - tx, energy_pj; tests of the energy split with known leg delays in both orders
   * - DR-9
     - Counting the receive time at 100 MHz draws 15 to 20 uA from VDD, far above the quiescent row.
     - moderate
     - The quiescent row covers the pulser's transistor blocks; the sequencer stops its clock tree outside the receive counter and its receive current is printed beside the row.
     - flow, receive_current_ua: 88.2 uA at the fast corner in CI's run on commit b74098c (flow), above the 15 to 20 uA estimated here; printed beside the quiescent row and judged by no row
   * - DR-10
     - Eighteen runs of several milliseconds at a 10 ns step take CI past 30 minutes.
     - moderate
     - A maximum step of 0.2 us through the 1 ms ramps of the whole pulser, and 2 us for the clamp and latches alone, each with trtol = 1 and reltol = 1e-4; at 1 us the states and leg currents agreed with runs at 0.1 us, and at 2 us the states agreed with 1 us in all 50 samples at fast, with leg currents within 2.1 %. Only the nodes that the figures need are saved, and each rail order is set without a new parse of the netlist (design note on CI running past thirty minutes).
     - the duration that each CI run prints
   * - DR-11
     - The pull-down's on path has no shifter, so at the fast corner it trails the mid switch's turn-off by only 0.2 to 0.6 ns.
     - moderate
     - The pull-down's on delay is lengthened by about the shifter's delay.
     - tx, crowbar_pc
   * - DR-12
     - VHI at 10 V with VMID held at 0 V: a WELL selector PMOS gated by VMID sees 10 V gate to source, and the pull-up PMOS, held off at VHI with its cascode gate at 0 V, sees about 9 V gate to drain.
     - serious
     - The VHI-side selector PMOS and the pull-up cascode are gated from FLOOR, which equals VMID after release and stays within 5.5 V of VHI before it.
     - soa, vgs_v and vgd_v over the six rail orders
   * - DR-13
     - VDD and VHI up, VMID ramping last over 1 ms: the VMID detector releases at 3.5 V while VHI - VMID is 6.5 V, so FLOOR joins VMID and the high-side latch sees more than 5.5 V for 0.2 ms; a VMID collapse is worse.
     - serious
     - The release window (DR-16) allows the release only while VMID is within 7/15 to 8/15 of VHI, so with VHI at 10 V the lower edge keeps VHI - FLOOR at or below 5.4 V.
     - window, window_low and window_high; soa over the VMID-last orders
   * - DR-14
     - Summing all rail currents less the load cancels leakage from VHI into VMID, so the high-side latch, shifter and pull-up could leak any amount unseen.
     - moderate
     - iq_ua subtracts the load current from VMID's current and then adds only the currents that rails deliver.
     - rx, iq_ua; test of the quiescent sum
   * - DR-15
     - The detector's wake-up state is set by charge only while its capacitor current exceeds the device currents; at 1 ms ramps that is 5 nA, so mismatch can decide the state, yet the mismatch samples run only at 1 us.
     - moderate
     - The clamp and latches alone run the six orders at 1 ms ramps over the same 50 samples at slow and fast, and every latch must wake held with no leg on.
     - wake, state_ok (project row startup_slow_ramps)
   * - DR-16
     - The diode chain that blocks the release above VHI - VMID of about 5.3 V leaks 21.6 uA at fast 70 C and trips below 5.0 V there, so no VMID-last order releases at fast.
     - serious
     - The chain is removed. Five low-threshold units across the middle of the FLOOR stack give taps at 7/15 and 8/15 of VHI, and the stack's own current, steered through pairs on VMID and the taps, decides the high-side hold latch; the release cuts the stacks off.
     - window, window_low and window_high (0.025 to 0.04 of VHI, 50 samples); rx, iq_ua at fast
   * - DR-17
     - With VHI at 10 V and VMID at 0 V, a gate tied to VMID that faces the high side sees up to VHI: the shifter's input cascodes read 9.0 V gate to drain in the soa bench.
     - serious
     - FLOOR stays between VHI - 5.5 V and 5.5 V before release, and the shifter's input cascodes take their gate from a port of their own, tied to FLOOR in the high-side leg.
     - soa, vgd_v over the six rail orders
   * - DR-18
     - After release, VMID sagging to 2.5 V at fast pulls FLOOR down through the closed switch, and the high side sees 7.5 V until the VMID detector clears near 1 V.
     - serious
     - Open. A capacitor into the hold latch does not re-hold it (two attempts), and the detectors' re-hold path made to win acts only once VMID returns and upsets the release (third attempt); all three are recorded in the notes and none is kept.
     - brownout, floor_peak_v and floor_over_us (listed as pending)
   * - DR-19
     - The generator's PMOS guard ring is the n-well tap, so a ring on VHI joins WELL to VHI, and with VMID first the selector's VMID branch feeds WELL into a VHI source that sinks.
     - serious
     - Every high-side guard ring of the drawn leg is on WELL.
     - LVS of the drawn leg, and the planted layout fault pullup_ring_on_vhi that LVS must catch; powerup on the extracted leg
   * - DR-20
     - The first cut counted rails valid at its detector thresholds and counted the mid switch as a leg until then, so settling was judged below the specification's ranges and legs off flagged the mid switch charging the load after release.
     - moderate
     - Rails valid, the release floor, legs off, settling and shoot-through follow the architecture's definitions in one measurement module that powerup and startup share. Each schematic leg is probed at its switch next to its rail, since the cascodes are always on and carry their inner node's charge when OUT moves; the pull-up pair has a supply pin of its own (vhi_pullup), and the benches read its current at the source that feeds that pin.
     - powerup and startup; tests of the definitions with known answers
   * - DR-21
     - A 1 pF capacitive tap leaking 10 pA at fast 70 C moves 0.5 V in 50 ms of VHI alone.
     - moderate
     - The window has no capacitive divider; the stack units set the ratio.
     - window, window_low and window_high
   * - DR-22
     - A comparator biased while the clamp holds would draw current for rail detection, which the specification forbids in any state.
     - moderate
     - The window carries only the FLOOR stack's current and a tail tied to the stack, both cut by the release; the detectors draw current only while a rail crosses its threshold.
     - window, stack_ua and detect_na, apart
   * - DR-23
     - The brownout bench ran twelve cases in one ngspice run with an 8-minute time-out; on a machine 2.4 times slower per core it never finished, two met rows gave no value, and CI failed after 3878 s, with the runs summing 203 core-minutes on the developers' machine.
     - serious
     - Each brownout case is its own run, chosen by the parameter event. The power-up runs its 1 ms orders at a 2 us step, the wake bench at 5 us, the tx, soa, runt, rx, model and leg benches start their windows sooner or use longer steps, and the window bench reaches the 1 ms slope quickly; each figure was compared before and after. Every bench has a time-out of at least three times its run, the configurations run one after another, and CI prints the summed and the longest run.
     - `.ci/run`, the run-time line; the note on CI time
   * - DR-24
     - At ff 0 C with VHI 10 V the mid translator's cross-coupled PMOS saw 5.67 V gate to source, and at fast the one-shots' nodes reached 5.68 V, above the 5.5 V rating, because long-channel devices emptied their channel charge into light nodes.
     - serious
     - Partly fixed. The translator drives each input NMOS make-before-break from its own 1.8 V driver, so its latch node is no longer kicked below ground (5.34 V at ff 0 C). The one-shot taps are at l = 1 and each timer's long restore PMOS sits behind a short switch (5.57 V at fast, on the reset-timer inverter). The fast corner with VMID 2.5 % of VHI below and above VHI/2 is a corner of the crossings run.
     - soa, vgs_v and vgd_v at fast and at fast with temp 0 (listed as pending); crossings of the soa bench
   * - DR-25
     - The translators, one-shots and sequencer buffers take 38.7 pJ of a 92.6 pJ period against their 15 pJ share.
     - moderate
     - Open. Shorter taps gave 37.8 pJ; the one-shots take about 33 pJ of it, and the share needs their timing on VDD with 01v8 devices, started by the release.
     - model, chain_energy_pj (item oneshot-energy); stretch row energy_stretch
   * - DR-26
     - The sequencer's receive current is 88.2 uA at fast, against the 15 to 20 uA estimate and the pulser's own 0.2 uA, so the logic sets the listening current.
     - moderate
     - Open. A prescaled or ripple hold counter, so that only its first stage runs at 100 MHz.
     - flow, the receive-current figure
   * - DR-27
     - A 22 pF in parallel with 50 kOhm element takes 23.2 ns at slow_hot.
     - moderate
     - None needed: the specification's load is met at 15.5 ns, and a larger element is outside its table.
     - tx at slow_hot, edge_ns (margin tracked)
   * - DR-28
     - A one-shot formed on VDD fires while the clamp still holds the translators, so the held mid command never reaches the mid latch as an edge after power-up.
     - serious
     - The one-shots stay in the VMID domain after the translators, so the release itself presents the held mid command as a rising edge.
     - powerup and startup, settle_us and state_ok
   * - DR-29
     - A held copy of FLOOR drifts 0.5 V in 50 ms, and a trip set from the copy misses a collapse that starts with VMID at the low edge of its range.
     - serious
     - The brownout bench adds the VMID drop and sag with VMID 5 % below VHI/2, and a 20 us hold at the bottom. A held copy with a native trip was tried as the fourth re-hold attempt: sampled from the window's lower tap it avoided the false re-hold, but lagged after power-up and overstressed its own switch, so it is not kept.
     - brownout, events 13 to 18; the note on the held copy of FLOOR
   * - DR-30
     - 100 core-minutes at the developers' speed is 120 minutes on 2 cores 2.4 times slower, with no margin for the build, the flow, DRC, LVS, the bipolar bench and the drawn blocks.
     - serious
     - The summed figure that CI prints counts every run folder, the faults and the drawn leg's configuration included.
     - `.ci/run`, the run-time line; signoff/pending while over
   * - DR-31
     - The soa survey read only transmit and the power-up orders, so the low side's stress through a brownout (7.5 V on the pull-down cascode with VMID sagged under OUT at VHI) was never measured.
     - moderate
     - The brownout bench saves every node of each case, and its figure script runs the stress survey over it.
     - brownout, vgs_v, vgd_v and vds_v (rows brownout_gate_source_stress, brownout_gate_drain_stress, brownout_drain_source_stress)
   * - DR-32
     - The translator's overstress case (ff 0 C, VHI 10 V) lay on no CI corner and the delay fix does not touch the cross-coupled PMOS.
     - moderate
     - The translator is mended on its own (DR-24), and the case is kept as two project rows of the soa bench at fast with temp 0.
     - soa, rows gate_source_stress_cold and gate_drain_stress_cold
