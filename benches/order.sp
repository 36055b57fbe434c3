* order: edge order of the driver behind its level shifters
* ---------------------------------------------------------------------------
* order.sp                       driver edge order, delays and interlock gaps
* ---------------------------------------------------------------------------

* supplies
Vdd  vdd  0 PWL(0 0 1u {vdd})
Vccd vccd 0 PWL(0 0 1u {vccd})
Vss  vss  0 0

* ---------------------------------------------------------------------------
* Logic inputs
* ---------------------------------------------------------------------------
* First case: wake at 2 us, cathodic at 3 us, phase change at 5 us, anodic
* end at 7 us, sleep at 8 us. Second case: en rises with cath at 9 us and
* with anod at 12 us. Code 31 from 1.5 us, 1 ns edges.
Ven   src_en   0 PWL(0 0 2u 0 2.001u {vccd} 8u {vccd} 8.001u 0 9u 0 9.001u {vccd}
+                    11u {vccd} 11.001u 0 12u 0 12.001u {vccd} 14u {vccd} 14.001u 0)
Vcath src_cath 0 PWL(0 0 3u 0 3.001u {vccd} 5u {vccd} 5.001u 0 9u 0 9.001u {vccd}
+                    11u {vccd} 11.001u 0)
Vanod src_anod 0 PWL(0 0 5u 0 5.001u {vccd} 7u {vccd} 7.001u 0 12u 0 12.001u {vccd}
+                    14u {vccd} 14.001u 0)
Vcode src_code 0 PWL(0 0 1.5u 0 1.501u {vccd})

* 2 kOhm logic cell output
Ren    src_en   in_en    2k
Rcath  src_cath in_cath  2k
Ranod  src_anod in_anod  2k
Rcode0 src_code in_code0 2k
Rcode1 src_code in_code1 2k
Rcode2 src_code in_code2 2k
Rcode3 src_code in_code3 2k
Rcode4 src_code in_code4 2k

* ---------------------------------------------------------------------------
* Shifters and driver
* ---------------------------------------------------------------------------
Xen    in_en    en    enb    vccd vdd vss opastim_lshift
Xcath  in_cath  cath  cathb  vccd vdd vss opastim_lshift
Xanod  in_anod  anod  anodb  vccd vdd vss opastim_lshift
Xcode0 in_code0 code0 codeb0 vccd vdd vss opastim_lshift
Xcode1 in_code1 code1 codeb1 vccd vdd vss opastim_lshift
Xcode2 in_code2 code2 codeb2 vccd vdd vss opastim_lshift
Xcode3 in_code3 code3 codeb3 vccd vdd vss opastim_lshift
Xcode4 in_code4 code4 codeb4 vccd vdd vss opastim_lshift

Xdriver en cath anod code0 code1 code2 code3 code4
+ steer steerb cweak cweakb cmain cmainb aweak aweakb amain amainb arel arelb
+ b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 vdd vss opastim_driver

* ---------------------------------------------------------------------------
* Core gate loads
* ---------------------------------------------------------------------------
Csteer  steer  0 20f
Csteerb steerb 0 20f
Ccweak  cweak  0 20f
Ccweakb cweakb 0 20f
Caweak  aweak  0 20f
Caweakb aweakb 0 20f
Ccmain  cmain  0 60f
Ccmainb cmainb 0 150f
Camain  amain  0 60f
Camainb amainb 0 150f
Carel   arel   0 40f
Carelb  arelb  0 40f
* 30 fF and 10 fF a DAC unit
Cb0  b0  0 40f
Cb1  b1  0 50f
Cb2  b2  0 70f
Cb3  b3  0 110f
Cb4  b4  0 190f
Cbb0 bb0 0 40f
Cbb1 bb1 0 50f
Cbb2 bb2 0 70f
Cbb3 bb3 0 110f
Cbb4 bb4 0 190f

.csparam half = {vdd / 2}

.control
save i(vdd) i(vccd) v(en) v(cath) v(anod) v(steer) v(cweak) v(cmain) v(aweak) v(amain) v(arel) v(b0)
tran 0.2n 15u 0 0.5n

* equalisation
meas tran eq_cath_s trig v(cweak) val=$&half rise=1 targ v(cmain) val=$&half rise=1
meas tran eq_anod_s trig v(aweak) val=$&half rise=1 targ v(amain) val=$&half rise=1

* start and stop from the driver's phase inputs
meas tran start_cath_s trig v(cath) val=$&half rise=1 targ v(b0)   val=$&half td=3u rise=1
meas tran start_anod_s trig v(anod) val=$&half rise=1 targ v(arel) val=$&half rise=1
meas tran stop_cath_s  trig v(cath) val=$&half fall=1 targ v(b0)   val=$&half td=5u fall=1
meas tran stop_anod_s  trig v(anod) val=$&half fall=1 targ v(arel) val=$&half fall=1

* cathodic start
meas tran gap_dacoff_s trig v(b0)    val=$&half td=3u fall=1 targ v(steer) val=$&half fall=1
meas tran gap_steer_s  trig v(steer) val=$&half fall=1       targ v(cweak) val=$&half rise=1
meas tran gap_dacon_s  trig v(cmain) val=$&half rise=1       targ v(b0)    val=$&half td=3u rise=1

* phase change
meas tran gap_release_s trig v(b0)    val=$&half td=5u fall=1 targ v(cmain) val=$&half fall=1
meas tran gap_return_s  trig v(cmain) val=$&half fall=1       targ v(steer) val=$&half td=5u rise=1
meas tran gap_cross_s   trig v(cmain) val=$&half fall=1       targ v(aweak) val=$&half rise=1
meas tran gap_arel_s    trig v(amain) val=$&half rise=1       targ v(arel)  val=$&half rise=1

* anodic end
meas tran gap_hold_s trig v(arel) val=$&half fall=1 targ v(amain) val=$&half fall=1

* asleep, shifters included
meas tran sleep_idd_a  avg i(vdd)  from=8.5u to=8.95u
meas tran sleep_iccd_a avg i(vccd) from=8.5u to=8.95u

* en rising together with a phase
meas tran wake_cath_s trig v(en) val=$&half rise=2 targ v(b0)   val=$&half td=9u rise=1
meas tran wake_anod_s trig v(en) val=$&half rise=3 targ v(arel) val=$&half rise=2
meas tran gap_wake_s  trig v(steer) val=$&half td=12u rise=1 targ v(aweak) val=$&half rise=2

let eq_cath_ns       = eq_cath_s * 1e9
let eq_anod_ns       = eq_anod_s * 1e9
let start_cath_ns    = start_cath_s * 1e9
let start_anod_ns    = start_anod_s * 1e9
let stop_cath_ns     = stop_cath_s * 1e9
let stop_anod_ns     = stop_anod_s * 1e9
let start_match_ns   = abs(start_cath_s - start_anod_s) * 1e9
let stop_match_ns    = abs(stop_cath_s - stop_anod_s) * 1e9
let gap_dacoff_ns    = gap_dacoff_s * 1e9
let gap_steer_ns     = gap_steer_s * 1e9
let gap_dacon_ns     = gap_dacon_s * 1e9
let gap_release_ns   = gap_release_s * 1e9
let gap_return_ns    = gap_return_s * 1e9
let gap_cross_ns     = gap_cross_s * 1e9
let gap_arel_ns      = gap_arel_s * 1e9
let gap_hold_ns      = gap_hold_s * 1e9
let wake_cath_ns     = wake_cath_s * 1e9
let wake_anod_ns     = wake_anod_s * 1e9
let gap_wake_ns      = gap_wake_s * 1e9
let sleep_idd_na     = -sleep_idd_a * 1e9
let sleep_iccd_na    = -sleep_iccd_a * 1e9
echo "eq_cath_ns = $&eq_cath_ns"
echo "eq_anod_ns = $&eq_anod_ns"
echo "start_cath_ns = $&start_cath_ns"
echo "start_anod_ns = $&start_anod_ns"
echo "stop_cath_ns = $&stop_cath_ns"
echo "stop_anod_ns = $&stop_anod_ns"
echo "start_match_ns = $&start_match_ns"
echo "stop_match_ns = $&stop_match_ns"
echo "gap_dacoff_ns = $&gap_dacoff_ns"
echo "gap_steer_ns = $&gap_steer_ns"
echo "gap_dacon_ns = $&gap_dacon_ns"
echo "gap_release_ns = $&gap_release_ns"
echo "gap_return_ns = $&gap_return_ns"
echo "gap_cross_ns = $&gap_cross_ns"
echo "gap_arel_ns = $&gap_arel_ns"
echo "gap_hold_ns = $&gap_hold_ns"
echo "wake_cath_ns = $&wake_cath_ns"
echo "wake_anod_ns = $&wake_anod_ns"
echo "gap_wake_ns = $&gap_wake_ns"
echo "sleep_idd_na = $&sleep_idd_na"
echo "sleep_iccd_na = $&sleep_iccd_na"
.endc

.end
