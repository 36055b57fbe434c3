opastim anodic-first edge-glitch bench
* ---------------------------------------------------------------------------
* glitch_anodic.sp               edge current at code 1, anodic first, gap 31
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.include sequencer.inc
.param vdd=3.3 vccd=1.8

* supplies
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}

* clock 312.5 kHz and controls, through a cell's drive; amplitude 1, 31
* cycles, anodic first with a gap of 31 cycles
vclk   clk_s   0 pulse 0 {vccd} 1.6u 1n 1n 1.599u 3.2u
vrst   rst_s   0 pwl 0 0 4u 0 4.001u {vccd}
vstart start_s 0 pwl 0 0 8.1u 0 8.101u {vccd} 11.3u {vccd} 11.301u 0
rclk   clk_s   clk   1.5k
rrst   rst_s   rst_n 1.5k
rstart start_s start 1.5k
ra0 vccd amplitude0 1.5k
ra1 0    amplitude1 1.5k
ra2 0    amplitude2 1.5k
ra3 0    amplitude3 1.5k
ra4 0    amplitude4 1.5k
rd0 vccd duration0 1.5k
rd1 vccd duration1 1.5k
rd2 vccd duration2 1.5k
rd3 vccd duration3 1.5k
rd4 vccd duration4 1.5k
rg0 vccd gap0 1.5k
rg1 vccd gap1 1.5k
rg2 vccd gap2 1.5k
rg3 vccd gap3 1.5k
rg4 vccd gap4 1.5k
rf  vccd anodic_first 1.5k
rs  0    short_en 1.5k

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

.csparam half = {vccd / 2}

* Steps as in the cathodic-first bench. Bypassing unchanged devices moved
* the edge current by 0.01 uA at typical and cut the CPU by a fifth.
.options bypass=1
.tran 5n 315.2u 0 250n
.save i(vprobe) v(en) v(cath) v(anod)

.control
run

* phase and en edges at the sequencer's outputs, after the supply ramp
let crossing_level = half
let crossing_after = 1e-6
let edge_peak_times = -1 * unitvec(6)
set crossing_signal = "v(en)"
set crossing_edge = rise
.include measure/crossing.inc
let edge_peak_times[0] = crossing_time
set crossing_edge = fall
.include measure/crossing.inc
let edge_peak_times[5] = crossing_time
set crossing_signal = "v(anod)"
set crossing_edge = rise
.include measure/crossing.inc
let edge_peak_times[1] = crossing_time
set crossing_edge = fall
.include measure/crossing.inc
let edge_peak_times[2] = crossing_time
set crossing_signal = "v(cath)"
set crossing_edge = rise
.include measure/crossing.inc
let edge_peak_times[3] = crossing_time
set crossing_edge = fall
.include measure/crossing.inc
let edge_peak_times[4] = crossing_time

* largest magnitude within 1 us of each edge
let edge_peak_signal = i(vprobe)
let edge_peak_width = 1e-6
.include measure/edge_peak.inc
let glitch_ua = edge_peak_worst * 1e6

* net charge of the pulse, share of its cathodic charge
let charge_signal = i(vprobe)
let charge_from = 0
let charge_to = 315.2e-6
.include measure/charge.inc
let amplitude1_pct = charge_share_pct
print glitch_ua amplitude1_pct
.endc
.end
