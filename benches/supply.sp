opastim supply bench
* ---------------------------------------------------------------------------
* supply.sp                      supply current, code 31 anodic, bias included
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* one supply for bias and stage
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}
xbias iref vdd 0 opastim_bias

* wake at 10 us, anodic from 13.2 us
ven   en_s   0 pwl 0 0 10u 0 10.001u {vccd}
vanod anod_s 0 pwl 0 0 13.2u 0 13.201u {vccd}
vcode code_s 0 {vccd}
ren   en_s   en   2k
rcath 0      cath 2k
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

* electrode to the return node
vret vret 0 pwl 0 0 1u {vdd/2}
relec out electrode 4k
celec electrode vret 25n

.tran 10n 30u
.save i(vdd) i(vccd)

.control
run
meas tran idd  avg i(vdd)  from=20u to=30u
meas tran iccd avg i(vccd) from=20u to=30u
let idd_ua = (abs(idd) + abs(iccd)) * 1e6
print idd_ua
.endc
.end
