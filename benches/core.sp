opastim core bench
* ---------------------------------------------------------------------------
* core.sp                        code-31 sink and mirror ratio of the core
* ---------------------------------------------------------------------------
.param vdd=3.3

* supply, bias and cascode bias as in the stage
vdd vdd 0 pwl 0 0 1u {vdd}
xbias  iref vdd 0 opastim_bias
xcbias iref en enb vbn vcn vpc ready vdd 0 opastim_cbias

* control inputs at vdd level through 1 kOhm: awake from 2 us, code 31,
* cathodic path closed until 16 us, then steering, weak and main anodic
* switches and the cascode release in that order
ven     en_s     0 pwl 0 0 2u 0 2.01u {vdd}
venb    enb_s    0 pwl 0 0 1u {vdd} 2u {vdd} 2.01u 0
vhigh   high_s   0 pwl 0 0 1u {vdd}
vcath   cath_s   0 pwl 0 0 1u {vdd} 16u {vdd} 16.01u 0
vcathb  cathb_s  0 pwl 0 0 16u 0 16.01u {vdd}
vsteer  steer_s  0 pwl 0 0 16.5u 0 16.51u {vdd}
vsteerb steerb_s 0 pwl 0 0 1u {vdd} 16.5u {vdd} 16.51u 0
vaweak  aweak_s  0 pwl 0 0 17u 0 17.01u {vdd}
vaweakb aweakb_s 0 pwl 0 0 1u {vdd} 17u {vdd} 17.01u 0
vamain  amain_s  0 pwl 0 0 18u 0 18.01u {vdd}
vamainb amainb_s 0 pwl 0 0 1u {vdd} 18u {vdd} 18.01u 0
varel   arel_s   0 pwl 0 0 19u 0 19.01u {vdd}
varelb  arelb_s  0 pwl 0 0 1u {vdd} 19u {vdd} 19.01u 0

ren     en_s     en      1k
renb    enb_s    enb     1k
rb0     high_s   b0      1k
rb1     high_s   b1      1k
rb2     high_s   b2      1k
rb3     high_s   b3      1k
rb4     high_s   b4      1k
rbb0    0        bb0     1k
rbb1    0        bb1     1k
rbb2    0        bb2     1k
rbb3    0        bb3     1k
rbb4    0        bb4     1k
rcweak  cath_s   cweak   1k
rcweakb cathb_s  cweakb  1k
rcmain  cath_s   cmain   1k
rcmainb cathb_s  cmainb  1k
rsteer  steer_s  steer   1k
rsteerb steerb_s steerb  1k
raweak  aweak_s  aweak   1k
raweakb aweakb_s aweakb  1k
ramain  amain_s  amain   1k
ramainb amainb_s amainb  1k
rarel   arel_s   arel    1k
rarelb  arelb_s  arelb   1k

* trim code 8
rt0 0      trim0 10k
rt1 0      trim1 10k
rt2 0      trim2 10k
rt3 high_s trim3 10k

xcore out vbn vcn vpc en b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4
+ trim0 trim1 trim2 trim3 steer steerb cweak cweakb cmain cmainb
+ aweak aweakb amain amainb arel arelb vret 0 vdd vdd 0 opastim_core

* tester holds the output at vret
vret vret 0 {vdd/2}
vout out vret 0

.tran 10n 31u
.save i(vout)

.control
run
meas tran sink avg i(vout) from=12u to=15u
meas tran source avg i(vout) from=28u to=31u
let sink_ua = -sink * 1e6
let source_ua = source * 1e6
let ratio8 = source_ua / sink_ua
print sink_ua source_ua ratio8
.endc
.end
