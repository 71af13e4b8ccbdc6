* the sequencer's 5 MHz return-to-mid burst from burst_start, through its output buffers
vseqmid mid_in 0 pwl(0 0 100n 0 1.1u {vdd}
+ {burst_start} {vdd} {burst_start+1n} 0 {burst_start+50n} 0 {burst_start+51n} {vdd}
+ {burst_start+100n} {vdd} {burst_start+101n} 0 {burst_start+150n} 0 {burst_start+151n} {vdd}
+ {burst_start+200n} {vdd} {burst_start+201n} 0 {burst_start+250n} 0 {burst_start+251n} {vdd}
+ {burst_start+300n} {vdd} {burst_start+301n} 0 {burst_start+350n} 0 {burst_start+351n} {vdd}
+ {burst_start+400n} {vdd} {burst_start+401n} 0 {burst_start+450n} 0 {burst_start+451n} {vdd}
+ {burst_start+500n} {vdd} {burst_start+501n} 0 {burst_start+550n} 0 {burst_start+551n} {vdd}
+ {burst_start+600n} {vdd} {burst_start+601n} 0 {burst_start+650n} 0 {burst_start+651n} {vdd}
+ {burst_start+700n} {vdd} {burst_start+701n} 0 {burst_start+750n} 0 {burst_start+751n} {vdd})
vsequp up_in 0 pulse(0 {vdd} {burst_start} 1n 1n 49n 200n 4)
vseqdown down_in 0 pulse(0 {vdd} {burst_start+100n} 1n 1n 49n 200n 4)
xbufup up_in up vdd 0 seq_buffer
xbufmid mid_in mid vdd 0 seq_buffer
xbufdown down_in down vdd 0 seq_buffer
