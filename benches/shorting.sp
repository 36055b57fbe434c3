opastim shorting bench
* ---------------------------------------------------------------------------
* shorting.sp                    shorting onset from a charged electrode
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

vdd  vdd  0 {vdd}
vccd vccd 0 {vccd}
vret vret 0 {vdd/2}

* Two stages asleep, one electrode charged to vret + 0.9 V and one to
* vret - 0.9 V, each shorted at 2 us through a cell's drive.
vshort short_s 0 pwl 0 0 2u 0 2.001u {vccd}
rshort short_s short 1.5k

* logic inputs low, trim code 8
rlow0 0 en    2k
rlow1 0 cath  2k
rlow2 0 anod  2k
rlow3 0 code0 2k
rlow4 0 code1 2k
rlow5 0 code2 2k
rlow6 0 code3 2k
rlow7 0 code4 2k
rt0 0   trim0 10k
rt1 0   trim1 10k
rt2 0   trim2 10k
rt3 vdd trim3 10k

* stage with its electrode above vret
xbias_high iref_high vdd 0 opastim_bias
xhigh out_high vret iref_high en cath anod short code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage
vprobe_high out_high probe_high 0
relec_high probe_high electrode_high 4k
celec_high electrode_high vret 25n

* stage with its electrode below vret
xbias_low iref_low vdd 0 opastim_bias
xlow out_low vret iref_low en cath anod short code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage
vprobe_low out_low probe_low 0
relec_low probe_low electrode_low 4k
celec_low electrode_low vret 25n

.ic v(electrode_high)={vdd/2 + 0.9} v(electrode_low)={vdd/2 - 0.9}

.tran 2n 12u 0 20n
.save i(vprobe_high) i(vprobe_low) v(out_high) v(out_low) v(vret)
+ v(electrode_high) v(electrode_low)

.control
run

* onset: largest current once the path has closed
let peak_from = 2e-6
let peak_to = 12e-6
let peak_signal = i(vprobe_high)
.include measure/peak.inc
let high_ua = peak_magnitude * 1e6
let peak_signal = i(vprobe_low)
.include measure/peak.inc
let low_ua = peak_magnitude * 1e6
let onset_ua = max(high_ua, low_ua)

* path resistance from out to vret at the end, with the current flowing
meas tran vhigh find v(out_high) at=10u
meas tran ihigh_end find i(vprobe_high) at=10u
meas tran vlow find v(out_low) at=10u
meas tran ilow_end find i(vprobe_low) at=10u
meas tran vreturn find v(vret) at=10u
let r_high_kohm = abs((vhigh - vreturn) / ihigh_end) / 1e3
let r_low_kohm  = abs((vlow - vreturn) / ilow_end) / 1e3
print onset_ua r_high_kohm r_low_kohm
.endc
.end
