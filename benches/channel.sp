opastim whole-channel bench
* ---------------------------------------------------------------------------
* channel.sp                     bias, stage and sequencer, two pulses
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.include sequencer.inc
.param vdd=3.3 vccd=1.8

* supplies
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}

* clock 312.5 kHz and controls, through a cell's drive
vclk   clk_s   0 pulse 0 {vccd} 1.6u 1n 1n 1.599u 3.2u
vrst   rst_s   0 pwl 0 0 4u 0 4.001u {vccd}
vstart start_s 0 pwl 0 0 8.1u 0 8.101u {vccd} 11.3u {vccd} 11.301u 0
+ 220.5u 0 220.501u {vccd} 223.7u {vccd} 223.701u 0
vword  word_s  0 {vccd}
rclk   clk_s   clk   1.5k
rrst   rst_s   rst_n 1.5k
rstart start_s start 1.5k
ra0 word_s amplitude0 1.5k
ra1 word_s amplitude1 1.5k
ra2 word_s amplitude2 1.5k
ra3 word_s amplitude3 1.5k
ra4 word_s amplitude4 1.5k
rd0 word_s duration0 1.5k
rd1 word_s duration1 1.5k
rd2 word_s duration2 1.5k
rd3 word_s duration3 1.5k
rd4 word_s duration4 1.5k
rg0 0    gap0 1.5k
rg1 0    gap1 1.5k
rg2 0    gap2 1.5k
rg3 0    gap3 1.5k
rg4 0    gap4 1.5k
rf  0    anodic_first 1.5k
rs  0    short_en 1.5k

* sequencer, amplitude 31 and duration 31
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

.tran 20n 440u 0 100n
.save i(vprobe) v(out) v(vret) v(cath) v(anod)

.control
run
let icath = (i(vprobe) - abs(i(vprobe))) / 2
meas tran qcath integ icath from=0 to=215u
meas tran qnet  integ i(vprobe) from=0 to=440u
let phase_charge_nc = abs(qcath) * 1e9
let residual_pct = 100 * abs(qnet) / abs(qcath)

* largest output current
let peak_signal = i(vprobe)
let peak_from = 0
let peak_to = 440e-6
.include measure/peak.inc
let peak_ua = peak_magnitude * 1e6
print phase_charge_nc residual_pct peak_ua

* Overshoot: the largest current within 1 us of each phase edge of the
* first pulse against its phase's flat current, the mean from 18 us after
* the phase starts to 12 us before it ends.
let crossing_level = half
let crossing_after = 1e-6
let edge_peak_times = -1 * unitvec(4)
set crossing_signal = "v(cath)"
set crossing_edge = rise
.include measure/crossing.inc
let edge_peak_times[0] = crossing_time
set crossing_edge = fall
.include measure/crossing.inc
let edge_peak_times[1] = crossing_time
set crossing_signal = "v(anod)"
set crossing_edge = rise
.include measure/crossing.inc
let edge_peak_times[2] = crossing_time
set crossing_edge = fall
.include measure/crossing.inc
let edge_peak_times[3] = crossing_time
let edge_peak_signal = i(vprobe)
let edge_peak_width = 1e-6
.include measure/edge_peak.inc
let window_signal = abs(i(vprobe))
set window_bounds = ( "30u" "100u" "130u" "200u" )
.include measure/window.inc
let change_values = edge_peaks
let change_references = vector(4)
let change_references[0] = window_mean[0]
let change_references[1] = window_mean[0]
let change_references[2] = window_mean[1]
let change_references[3] = window_mean[1]
.include measure/change.inc
let overshoot_pct = change_worst_pct
print overshoot_pct

* waveforms for the datasheet
let vout_ret = v(out) - v(vret)
set wr_singlescale
set wr_vecnames
wrdata channel_pulses.txt i(vprobe) vout_ret
.endc
.end
