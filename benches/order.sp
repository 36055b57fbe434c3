opastim order bench
* ---------------------------------------------------------------------------
* order.sp                       edge order, delays and interlock margins
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* supplies, bias
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}
xbias iref vdd 0 opastim_bias

* ---------------------------------------------------------------------------
* Logic inputs
* ---------------------------------------------------------------------------
* Wake at 3 us, cathodic at 4 us, phase change at 5.5 us, anodic end at
* 7 us, sleep at 7.5 us, then en together with anod at 8.5 us. Code 31,
* 1 ns edges through a cell's drive.
ven   en_s   0 pwl 0 0 3u 0 3.001u {vccd} 7.5u {vccd} 7.501u 0 8.5u 0 8.501u {vccd}
vcath cath_s 0 pwl 0 0 4u 0 4.001u {vccd} 5.5u {vccd} 5.501u 0
vanod anod_s 0 pwl 0 0 5.5u 0 5.501u {vccd} 7u {vccd} 7.001u 0 8.5u 0 8.501u {vccd}
vcode code_s 0 {vccd}
ren   en_s   en   2k
rcath cath_s cath 2k
ranod anod_s anod 2k
rc0 code_s code0 2k
rc1 code_s code1 2k
rc2 code_s code2 2k
rc3 code_s code3 2k
rc4 code_s code4 2k

* trim code 8
rt0 0   trim0 10k
rt1 0   trim1 10k
rt2 0   trim2 10k
rt3 vdd trim3 10k

xstage out vret iref en cath anod 0 code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* tester holds the output at vret
vret vret 0 pwl 0 0 1u {vdd/2}
vout out vret 0

.tran 0.2n 10u 0 1n
.save i(vout) v(xstage.cath_h) v(xstage.anod_h) v(xstage.steer)
+ v(xstage.cweak) v(xstage.cmain) v(xstage.cmainb) v(xstage.aweak)
+ v(xstage.amain) v(xstage.amainb) v(xstage.arel) v(xstage.s0) v(xstage.s1)
+ v(xstage.s2) v(xstage.s3) v(xstage.s4) v(xstage.b4)

.csparam half = {vdd / 2}
.csparam low  = {0.1 * vdd}
.csparam high = {0.9 * vdd}
.csparam safe = {0.2 * vdd}

.control
run

* equalisation
meas tran eq_cath_s trig v(xstage.cweak) val=$&half rise=1 targ v(xstage.cmain) val=$&half rise=1
meas tran eq_anod_s trig v(xstage.aweak) val=$&half rise=1 targ v(xstage.amain) val=$&half rise=1

* phase starts and ends, from the shifted phase inputs to the current path
meas tran start_cath_s trig v(xstage.cath_h) val=$&half rise=1 targ v(xstage.b4)   val=$&half td=4u rise=1
meas tran start_anod_s trig v(xstage.anod_h) val=$&half rise=1 targ v(xstage.arel) val=$&half rise=1
meas tran stop_cath_s  trig v(xstage.cath_h) val=$&half fall=1 targ v(xstage.b4)   val=$&half td=5.5u fall=1
meas tran stop_anod_s  trig v(xstage.anod_h) val=$&half fall=1 targ v(xstage.arel) val=$&half fall=1

* cathodic start: filtered lines down, then steering opens
meas tran down0 when v(xstage.s0)=$&safe td=4u fall=1
meas tran down1 when v(xstage.s1)=$&safe td=4u fall=1
meas tran down2 when v(xstage.s2)=$&safe td=4u fall=1
meas tran down3 when v(xstage.s3)=$&safe td=4u fall=1
meas tran down4 when v(xstage.s4)=$&safe td=4u fall=1
meas tran steer_open when v(xstage.steer)=$&half td=4u fall=1
meas tran gap_dacon_s trig v(xstage.cmain) val=$&half rise=1 targ v(xstage.b4) val=$&half td=4u rise=1

* cathodic end: filtered lines down, then the switches open
meas tran end0 when v(xstage.s0)=$&safe td=5.5u fall=1
meas tran end1 when v(xstage.s1)=$&safe td=5.5u fall=1
meas tran end2 when v(xstage.s2)=$&safe td=5.5u fall=1
meas tran end3 when v(xstage.s3)=$&safe td=5.5u fall=1
meas tran end4 when v(xstage.s4)=$&safe td=5.5u fall=1
meas tran cmain_open when v(xstage.cmain)=$&half td=5.5u fall=1
meas tran gap_return_s trig v(xstage.cmain) val=$&half td=5.5u fall=1 targ v(xstage.steer) val=$&half td=5.5u rise=1
meas tran gap_cross_s  trig v(xstage.cmain) val=$&half td=5.5u fall=1 targ v(xstage.aweak) val=$&half rise=1
meas tran gap_arel_s   trig v(xstage.amain) val=$&half rise=1 targ v(xstage.arel) val=$&half rise=1

* anodic end
meas tran gap_hold_s trig v(xstage.arel) val=$&half fall=1 targ v(xstage.amain) val=$&half td=7u fall=1

* main switch gate edges, 10 to 90 %
meas tran cmain_rise_s  trig v(xstage.cmain)  val=$&low  td=4u rise=1 targ v(xstage.cmain)  val=$&high td=4u rise=1
meas tran cmain_fall_s  trig v(xstage.cmain)  val=$&high td=5u fall=1 targ v(xstage.cmain)  val=$&low  td=5u fall=1
meas tran cmainb_fall_s trig v(xstage.cmainb) val=$&high td=4u fall=1 targ v(xstage.cmainb) val=$&low td=4u fall=1
meas tran cmainb_rise_s trig v(xstage.cmainb) val=$&low  td=5u rise=1 targ v(xstage.cmainb) val=$&high td=5u rise=1
meas tran amain_rise_s  trig v(xstage.amain)  val=$&low  td=5.5u rise=1 targ v(xstage.amain)  val=$&high td=5.5u rise=1
meas tran amain_fall_s  trig v(xstage.amain)  val=$&high td=7u fall=1 targ v(xstage.amain)  val=$&low  td=7u fall=1
meas tran amainb_fall_s trig v(xstage.amainb) val=$&high td=5.5u fall=1 targ v(xstage.amainb) val=$&low td=5.5u fall=1
meas tran amainb_rise_s trig v(xstage.amainb) val=$&low  td=7u rise=1 targ v(xstage.amainb) val=$&high td=7u rise=1

* en together with anod
meas tran wake_anod_s trig v(xstage.anod_h) val=$&half rise=2 targ v(xstage.arel) val=$&half rise=2

* largest output current
meas tran imax max i(vout) from=2u to=10u
meas tran imin min i(vout) from=2u to=10u

let down = vector(5)
let down[0] = down0
let down[1] = down1
let down[2] = down2
let down[3] = down3
let down[4] = down4
let ends = vector(5)
let ends[0] = end0
let ends[1] = end1
let ends[2] = end2
let ends[3] = end3
let ends[4] = end4
let edges = vector(8)
let edges[0] = cmain_rise_s
let edges[1] = cmain_fall_s
let edges[2] = cmainb_rise_s
let edges[3] = cmainb_fall_s
let edges[4] = amain_rise_s
let edges[5] = amain_fall_s
let edges[6] = amainb_rise_s
let edges[7] = amainb_fall_s

let margin_dacoff_ns  = (steer_open - vecmax(down)) * 1e9
let margin_release_ns = (cmain_open - vecmax(ends)) * 1e9
let eq_cath_ns        = eq_cath_s * 1e9
let eq_anod_ns        = eq_anod_s * 1e9
let start_cath_ns     = start_cath_s * 1e9
let start_anod_ns     = start_anod_s * 1e9
let stop_cath_ns      = stop_cath_s * 1e9
let stop_anod_ns      = stop_anod_s * 1e9
let gap_dacon_ns      = gap_dacon_s * 1e9
let gap_return_ns     = gap_return_s * 1e9
let gap_cross_ns      = gap_cross_s * 1e9
let gap_arel_ns       = gap_arel_s * 1e9
let gap_hold_ns       = gap_hold_s * 1e9
let wake_anod_ns      = wake_anod_s * 1e9
let cmain_rise_ns     = cmain_rise_s * 1e9
let cmain_fall_ns     = cmain_fall_s * 1e9
let cmainb_rise_ns    = cmainb_rise_s * 1e9
let cmainb_fall_ns    = cmainb_fall_s * 1e9
let amain_rise_ns     = amain_rise_s * 1e9
let amain_fall_ns     = amain_fall_s * 1e9
let amainb_rise_ns    = amainb_rise_s * 1e9
let amainb_fall_ns    = amainb_fall_s * 1e9
let edge_min_ns       = vecmin(edges) * 1e9
let edge_max_ns       = vecmax(edges) * 1e9
let peak_ua           = abs(imax) * 1e6
if abs(imin) > abs(imax)
  let peak_ua = abs(imin) * 1e6
end
print margin_dacoff_ns margin_release_ns eq_cath_ns eq_anod_ns
print start_cath_ns start_anod_ns stop_cath_ns stop_anod_ns
print gap_dacon_ns gap_return_ns gap_cross_ns gap_arel_ns gap_hold_ns
print wake_anod_ns
print cmain_rise_ns cmain_fall_ns cmainb_rise_ns cmainb_fall_ns
print amain_rise_ns amain_fall_ns amainb_rise_ns amainb_fall_ns
print edge_min_ns edge_max_ns peak_ua
.endc
.end
