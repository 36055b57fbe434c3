opastim stage power-up bench
* ---------------------------------------------------------------------------
* powerup_stage.sp               stage with vdd up and vccd absent for 50 us
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* supplies; the bias has its own so that only the stage is measured
vbias vddb 0 pwl 0 0 1u {vdd}
xbias iref vddb 0 opastim_bias
vdd   vdd  0 pwl 0 0 1u {vdd}
vccd  vccd 0 pwl 0 0 50u 0 51u {vccd}

* logic outputs low, as a logic block without its supply gives them
rlow0 0 en    2k
rlow1 0 cath  2k
rlow2 0 anod  2k
rlow3 0 code0 2k
rlow4 0 code1 2k
rlow5 0 code2 2k
rlow6 0 code3 2k
rlow7 0 code4 2k

* trim code 8
rt0 0   trim0 10k
rt1 0   trim1 10k
rt2 0   trim2 10k
rt3 vdd trim3 10k

xstage out vret iref en cath anod 0 code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* electrode to the return node
vret  vret 0 pwl 0 0 1u {vdd/2}
vprobe out probe 0
relec probe electrode 4k
celec electrode vret 25n

.tran 20n 60u 0 100n
.save i(vprobe) i(vdd) i(vccd)

.control
run
meas tran iout_max max i(vprobe) from=10u to=50u
meas tran iout_min min i(vprobe) from=10u to=50u
meas tran idd  avg i(vdd)  from=40u to=50u
meas tran iccd avg i(vccd) from=40u to=50u
let out_na = abs(iout_max) * 1e9
if abs(iout_min) > abs(iout_max)
  let out_na = abs(iout_min) * 1e9
end
let idd_na = (abs(idd) + abs(iccd)) * 1e9
print out_na idd_na
.endc
.end
