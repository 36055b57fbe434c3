opastim vccd loss bench
* ---------------------------------------------------------------------------
* vccd_loss.sp                   logic supply lost in each phase
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* One stage for each phase at the loss, cathodic and anodic. Each has its
* own logic supply, which falls from vccd to 0 in 1 us at 8 us. The
* sequencer's outputs are cells on that supply, so a high output follows
* it down.
vdd  vdd  0 {vdd}
vret vret 0 {vdd/2}

* request times, scaled by each stage's logic supply below
vat2 at2 0 pwl 0 0 2u 0 2.001u 1
vat5 at5 0 pwl 0 0 5u 0 5.001u 1

* cathodic phase
vccd_cath vccd_cath 0 pwl 0 {vccd} 8u {vccd} 9u 0
ben_cath en_s_cath 0 v = v(vccd_cath) * v(at2)
ren_cath en_s_cath en_cath 1.5k
bcath_cath cath_s_cath 0 v = v(vccd_cath) * v(at5)
rcath_cath cath_s_cath cath_cath 1.5k
ranod_cath 0 anod_cath 1.5k
bcode_cath code_s_cath 0 v = v(vccd_cath) * v(at2)
rcode0_cath code_s_cath code0_cath 1.5k
rcode1_cath code_s_cath code1_cath 1.5k
rcode2_cath code_s_cath code2_cath 1.5k
rcode3_cath code_s_cath code3_cath 1.5k
rcode4_cath code_s_cath code4_cath 1.5k
xbias_cath iref_cath vdd 0 opastim_bias
xcath out_cath vret iref_cath en_cath cath_cath anod_cath 0
+ code0_cath code1_cath code2_cath code3_cath code4_cath
+ 0 0 0 vdd vdd vccd_cath 0 opastim_stage
vprobe_cath out_cath probe_cath 0
relec_cath probe_cath electrode_cath 4k
celec_cath electrode_cath vret 25n


* anodic phase
vccd_anod vccd_anod 0 pwl 0 {vccd} 8u {vccd} 9u 0
ben_anod en_s_anod 0 v = v(vccd_anod) * v(at2)
ren_anod en_s_anod en_anod 1.5k
banod_anod anod_s_anod 0 v = v(vccd_anod) * v(at5)
ranod_anod anod_s_anod anod_anod 1.5k
rcath_anod 0 cath_anod 1.5k
bcode_anod code_s_anod 0 v = v(vccd_anod) * v(at2)
rcode0_anod code_s_anod code0_anod 1.5k
rcode1_anod code_s_anod code1_anod 1.5k
rcode2_anod code_s_anod code2_anod 1.5k
rcode3_anod code_s_anod code3_anod 1.5k
rcode4_anod code_s_anod code4_anod 1.5k
xbias_anod iref_anod vdd 0 opastim_bias
xanod out_anod vret iref_anod en_anod cath_anod anod_anod 0
+ code0_anod code1_anod code2_anod code3_anod code4_anod
+ 0 0 0 vdd vdd vccd_anod 0 opastim_stage
vprobe_anod out_anod probe_anod 0
relec_anod probe_anod electrode_anod 4k
celec_anod electrode_anod vret 25n


.tran 2n 16u 0 20n
.save i(vprobe_cath) i(vprobe_anod) v(vccd_cath) v(vccd_anod)
+ v(xcath.shortg) v(xanod.shortg)
+ v(xcath.cweak) v(xcath.cmain) v(xcath.cmainb)
+ v(xanod.aweak) v(xanod.amain) v(xanod.amainb)
+ v(electrode_cath) v(electrode_anod) v(vret)

.control
run
let half = v(vret)[0]

* A switch half is open once its gate is a threshold past the nearest of
* its terminals, which stay within vret +-0.9 V. With 0.5 V taken as the
* lowest threshold, true gates under vret - 0.4 V and complements over
* vret + 0.4 V are open.
let low = v(vret)[0] - 0.4
let high = v(vret)[0] + 0.4

* loss: vccd under 1 V
meas tran loss_cath when v(vccd_cath)=1 fall=1
meas tran loss_anod when v(vccd_anod)=1 fall=1

* cathodic path open: both true gates low and the main complement high
meas tran cweak_off when v(xcath.cweak)=$&low fall=1 td=7u
meas tran cmain_off when v(xcath.cmain)=$&low fall=1 td=7u
meas tran cmainb_off when v(xcath.cmainb)=$&high rise=1 td=7u
let stop_cath_us = (max(max(cweak_off, cmain_off), cmainb_off) - loss_cath) * 1e6

* anodic path open
meas tran aweak_off when v(xanod.aweak)=$&low fall=1 td=7u
meas tran amain_off when v(xanod.amain)=$&low fall=1 td=7u
meas tran amainb_off when v(xanod.amainb)=$&high rise=1 td=7u
let stop_anod_us = (max(max(aweak_off, amain_off), amainb_off) - loss_anod) * 1e6

let stop_us = max(stop_cath_us, stop_anod_us)

* shorting path closed after the loss
meas tran short_cath when v(xcath.shortg)=$&half rise=1 td=7u
meas tran short_anod when v(xanod.shortg)=$&half rise=1 td=7u
let short_cath_us = (short_cath - loss_cath) * 1e6
let short_anod_us = (short_anod - loss_anod) * 1e6

* The shorting path must close only once the phase's path is seen open.
let margin_cath_ns = (short_cath - max(max(cweak_off, cmain_off), cmainb_off)) * 1e9
let margin_anod_ns = (short_anod - max(max(aweak_off, amain_off), amainb_off)) * 1e9
let short_margin_ns = min(margin_cath_ns, margin_anod_ns)

* phase charge delivered after the loss, until the path is open
let from_cath = loss_cath
let to_cath = max(max(cweak_off, cmain_off), cmainb_off)
let from_anod = loss_anod
let to_anod = max(max(aweak_off, amain_off), amainb_off)
meas tran q_cath integ i(vprobe_cath) from=$&from_cath to=$&to_cath
meas tran q_anod integ i(vprobe_anod) from=$&from_anod to=$&to_anod
let after_cath_pc = abs(q_cath) * 1e12
let after_anod_pc = abs(q_anod) * 1e12
let after_pc = max(after_cath_pc, after_anod_pc)

* electrode charge left at the end, shorted since the loss
meas tran e_cath find v(electrode_cath) at=16u
meas tran e_anod find v(electrode_anod) at=16u
let left_cath_pc = abs(e_cath - v(vret)[0]) * 25e-9 * 1e12
let left_anod_pc = abs(e_anod - v(vret)[0]) * 25e-9 * 1e12

print stop_us stop_cath_us stop_anod_us short_cath_us short_anod_us
print short_margin_ns after_pc after_cath_pc after_anod_pc left_cath_pc left_anod_pc
.endc
.end
