* basil soa: device stress over the transmit and bipolar bursts and the six rail orders
.include driver.sp
.include ../cells/basil.sp

* case 0 ramps every rail together for the burst of the tx bench, case 7 for that of the bipolar bench,
* cases 1 to 6 are the rail orders
.include rails.sp
.param bipolar_start=2u

* the one-shots need a tight truncation-error bound, or the long steps of the ramps clip their pulses
.option trtol=1
* gear integration, as in the other ramp benches: with trapezoidal steps a node floating between two
* off devices drifted volts above its rail
.option method=gear

* sequencer: the tx burst, as the tx bench issues it; the rail orders hold it in reset (below)
.param burst_start=2.5u
.include sequencer_burst.sp

* the bipolar burst, as the bipolar bench issues it; its power-up is that of case 0, so only the burst is kept
.csparam bipolar_start={bipolar_start}
.csparam bipolar_window={bipolar_start-20n}
.csparam bipolar_stop={bipolar_start+1.1u}
.csparam burst_stop={burst_start+1.1u}

* pulser and transducer
xdut up mid down out vdd vmid vhi vhi_pullup 0 basil
* the pull-up pair's own vhi pin, tied to vhi on the board; its current is the pull-up's
vpullup vhi vhi_pullup 0
vload out load 0
rload load 0 20k
cload load 0 15p

.control
set num_threads=1
set filetype=binary

* device terminals as ngspice expands them; the full listing carries every model card, so only mos lines stay
listing expand > soa_listing.txt
shell sh -c "grep -E '^ *[0-9]+ : m[.]' soa_listing.txt > soa_devices.txt; rm -f soa_listing.txt"

* bipolar sequencer sources: mid until the burst, four periods of up and down at 100 ns each, then mid
compose bipolar_mid_times values 0 0 100n 0 1.1u 0 0 0 1n 0 800n 0 801n 0
compose bipolar_mid_shift values 0 0 0 0 0 0 1 0 1 0 1 0 1 0
compose bipolar_mid_high values 0 0 0 0 0 1 0 1 0 0 0 0 0 1
compose bipolar_pulse_times values 0 0 0 1n 1n 99n 200n 4
compose bipolar_pulse_high values 0 1 0 0 0 0 0 0
compose bipolar_pulse_delay values 0 0 1 0 0 0 0 0

* rail orders: the sequencer held in reset, so mid follows vdd through its buffer, and no burst
compose order_mid_times values 0 0 1u 0
compose order_mid_high values 0 1 0 1
let order_mid = order_mid_times + level_vdd * order_mid_high
compose order_pulse values 0 0 0 1n 1n 49n 200n 4

* every node voltage of each case, no device internals
foreach run_case 0 7 1 2 3 4 5 6
  if $run_case eq 1
    alter @vseqmid[pwl] = order_mid
    alter @vsequp[pulse] = order_pulse
    alter @vseqdown[pulse] = order_pulse
  end
  * the bipolar case keeps the rails of case 0 and rewrites the sequencer sources
  if $run_case eq 7
    alter @vseqmid[pwl] = bipolar_mid_times + bipolar_start * bipolar_mid_shift + level_vdd * bipolar_mid_high
    alter @vsequp[pulse] = bipolar_pulse_times + level_vdd * bipolar_pulse_high + bipolar_start * bipolar_pulse_delay
    alter @vseqdown[pulse] = bipolar_pulse_times + level_vdd * bipolar_pulse_high + (bipolar_start + 100n) * bipolar_pulse_delay
  else
    alter @vvdd[pwl] = (lead_time + vdd_slots[$run_case] * slot_time) * on_shape + ramp_length * ramp_shape + level_vdd * level_shape
    alter @vvmid[pwl] = (lead_time + vmid_slots[$run_case] * slot_time) * on_shape + ramp_length * ramp_shape + level_vmid * level_shape
    alter @vvhi[pwl] = (lead_time + vhi_slots[$run_case] * slot_time) * on_shape + ramp_length * ramp_shape + level_vhi * level_shape
  end
  save nointernals
  if $run_case eq 0
    tran 0.1n $&burst_stop 0 2n
    write soa_tx.raw
  else
    if $run_case eq 7
      tran 0.1n $&bipolar_stop $&bipolar_window 2n
      write soa_bipolar.raw
    else
      * 20 ns steps, as in the power-up benches: with gear the one-shot pulses at release stay whole
      tran 1n 13.1u 0 20n
      write soa_order{$run_case}.raw
    end
  end
  destroy $curplot
end
.endc
.end
