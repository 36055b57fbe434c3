seq_check: one sequencer pulse through d_cosim, amplitude 31, duration 3
* ---------------------------------------------------------------------------
* seq_check.sp                   sequencer co-simulation, one short pulse
* ---------------------------------------------------------------------------

.param vccd=1.8

.include sequencer.inc

* Supply
vvccd vccd 0 {vccd}

* Clock, 312.5 kHz, first rising edge at 1.6 us
vclock clock_source 0 pulse(0 {vccd} 1.6u 1n 1n 1.599u 3.2u)
rclock clock_source clk 2k

* Reset released at 1 us
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vccd})
rreset reset_source rst_n 2k

* Start seen at the 4.8 us edge only
vstart start_source 0 pwl(0 0 3.2u 0 3.201u {vccd} 6.4u {vccd} 6.401u 0)
rstart start_source start 2k

* Amplitude 31, duration 3
vhigh high 0 pwl(0 0 0.5u 0 0.501u {vccd})
ramplitude0 high amplitude0 2k
ramplitude1 high amplitude1 2k
ramplitude2 high amplitude2 2k
ramplitude3 high amplitude3 2k
ramplitude4 high amplitude4 2k
rduration0  high duration0  2k
rduration1  high duration1  2k
rduration2  0    duration2  2k
rduration3  0    duration3  2k
rduration4  0    duration4  2k
rgap0       0    gap0       1.5k
rgap1       0    gap1       1.5k
rgap2       0    gap2       1.5k
rgap3       0    gap3       1.5k
rgap4       0    gap4       1.5k
ranodic     0    anodic_first 1.5k
rshort_en   0    short_en   1.5k

xsequencer clk rst_n start
+ amplitude0 amplitude1 amplitude2 amplitude3 amplitude4
+ duration0 duration1 duration2 duration3 duration4
+ gap0 gap1 gap2 gap3 gap4 anodic_first short_en
+ en cath anod code0 code1 code2 code3 code4 busy short vccd 0 opastim_sequencer

* Loads, about one level-shifter input each
cen    en    0 20f
ccath  cath  0 20f
canod  anod  0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
cbusy  busy  0 20f

.tran 10n 32u 0 20n
.save v(en) v(cath) v(anod) v(code0) v(busy)

* Figures
.meas tran en_rise   when v(en)={vccd/2} rise=1
.meas tran en_fall   when v(en)={vccd/2} fall=1
.meas tran cath_rise when v(cath)={vccd/2} rise=1
.meas tran cath_fall when v(cath)={vccd/2} fall=1
.meas tran anod_rise when v(anod)={vccd/2} rise=1
.meas tran anod_fall when v(anod)={vccd/2} fall=1
.meas tran en_rise_us    param='en_rise*1e6'
.meas tran wake_us       param='(cath_rise-en_rise)*1e6'
.meas tran cathodic_us   param='(cath_fall-cath_rise)*1e6'
.meas tran anodic_us     param='(anod_fall-anod_rise)*1e6'
.meas tran phase_gap_ns   param='(cath_fall-anod_rise)*1e9'
.meas tran en_tail_ns    param='(en_fall-anod_fall)*1e9'
.meas tran code0_v       avg v(code0) from=12u to=14u
.meas tran code0_sleep_v max v(code0) from=29u to=32u
.meas tran busy_v        avg v(busy)  from=12u to=14u

.end
