opastim anodic-first balance bench
* ---------------------------------------------------------------------------
* anodic_first.sp                net charge of anodic-first one-cycle pulses
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.include sequencer.inc
.param vdd=3.3 vccd=1.8

* supplies
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}

* clock 312.5 kHz and controls through a cell's drive, two pulses at
* amplitude 31 for one cycle in anodic-first order, the first with no gap
* and the second with a gap of 31 cycles
vclk   clk_s   0 pulse 0 {vccd} 1.6u 1n 1n 1.599u 3.2u
vrst   rst_s   0 pwl 0 0 4u 0 4.001u {vccd}
vstart start_s 0 pwl 0 0 8.1u 0 8.101u {vccd} 11.3u {vccd} 11.301u 0
+ 30.5u 0 30.501u {vccd} 33.7u {vccd} 33.701u 0
vgap   gap_s   0 pwl 0 0 24u 0 24.001u {vccd}
rclk   clk_s   clk   1.5k
rrst   rst_s   rst_n 1.5k
rstart start_s start 1.5k
ra0 vccd  amplitude0 1.5k
ra1 vccd  amplitude1 1.5k
ra2 vccd  amplitude2 1.5k
ra3 vccd  amplitude3 1.5k
ra4 vccd  amplitude4 1.5k
rd0 vccd  duration0 1.5k
rd1 0     duration1 1.5k
rd2 0     duration2 1.5k
rd3 0     duration3 1.5k
rd4 0     duration4 1.5k
rg0 gap_s gap0 1.5k
rg1 gap_s gap1 1.5k
rg2 gap_s gap2 1.5k
rg3 gap_s gap3 1.5k
rg4 gap_s gap4 1.5k
rf  vccd  anodic_first 1.5k
rs  0     short_en 1.5k

xsequencer clk rst_n start amplitude0 amplitude1 amplitude2 amplitude3 amplitude4
+ duration0 duration1 duration2 duration3 duration4
+ gap0 gap1 gap2 gap3 gap4 anodic_first short_en
+ en cath anod code0 code1 code2 code3 code4 busy short vccd 0 opastim_sequencer

* bias and stage, trim code 8
xbias iref vdd 0 opastim_bias
rt0 0   trim0 10k
rt1 0   trim1 10k
rt2 0   trim2 10k
rt3 vdd trim3 10k
xstage out vret iref en cath anod short code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* electrode to the return node
vret  vret 0 pwl 0 0 1u {vdd/2}
vprobe out probe 0
relec probe electrode 4k
celec electrode vret 25n

* The first pulse ends at 20.8 us and the second at 142.4 us. Each window
* closes 7.2 us after its pulse, as in the cathodic-first balance bench,
* and the gap lines move while the channel sleeps between them.
.options reltol=1e-4 bypass=1
.tran 20n 149.6u 0 100n
.save i(vprobe)

.control
run

* net charge of each pulse, share of its cathodic charge
let charge_signal = i(vprobe)
let charge_from = 0
let charge_to = 28e-6
.include measure/charge.inc
let gap0_pct = charge_share_pct
let charge_gap0_pc = charge_cathodic * 1e12
let charge_from = 28e-6
let charge_to = 149.6e-6
.include measure/charge.inc
let gap31_pct = charge_share_pct
let charge_gap31_pc = charge_cathodic * 1e12

* largest output current
let peak_signal = i(vprobe)
let peak_from = 0
let peak_to = 149.6e-6
.include measure/peak.inc
let peak_ua = peak_magnitude * 1e6
print charge_gap0_pc charge_gap31_pc gap0_pct gap31_pct peak_ua
.endc
.end
