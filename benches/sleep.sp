opastim sleep bench
* ---------------------------------------------------------------------------
* sleep.sp                       stage supply current asleep, bias excluded
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* the bias has its own supply so that only the stage is measured
vbias vddb 0 pwl 0 0 1u {vdd}
xbias iref vddb 0 opastim_bias
vdd   vdd  0 pwl 0 0 1u {vdd}
vccd  vccd 0 pwl 0 0 1u {vccd}

* logic inputs low through a cell's drive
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
vret vret 0 pwl 0 0 1u {vdd/2}
relec out electrode 4k
celec electrode vret 25n

.tran 10n 100u 0 1u
.save i(vdd) i(vccd)

.control
run
meas tran idd  avg i(vdd)  from=80u to=100u
meas tran iccd avg i(vccd) from=80u to=100u
let idd_na = (abs(idd) + abs(iccd)) * 1e9
print idd_na
.endc
.end
