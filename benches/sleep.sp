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

* short and the trim bits, each tied high or low by the runs below
rshorth vccd short 1e12
rshortl 0    short 2k
rt0h vdd trim0 1e12
rt0l 0   trim0 10k
rt1h vdd trim1 1e12
rt1l 0   trim1 10k
rt2h vdd trim2 1e12
rt2l 0   trim2 10k
rt3h vdd trim3 1e12
rt3l 0   trim3 10k

xstage out vret iref en cath anod short code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* electrode to the return node
vret vret 0 pwl 0 0 1u {vdd/2}
relec out electrode 4k
celec electrode vret 25n

.tran 10n 100u 0 1u
.save i(vdd) i(vccd)

* One run for each state, asleep and in Short, at trim codes 0, 8 and 15.
* Each run's current is printed under the one name, and each is judged.
.control
foreach shorted 0 1
  if $shorted eq 1
    alter rshorth = 2k
    alter rshortl = 1e12
  end
  foreach code 0 8 15
    if $code ge 8
      alter rt3h = 10k
      alter rt3l = 1e12
    end
    if $code eq 15
      alter rt0h = 10k
      alter rt0l = 1e12
      alter rt1h = 10k
      alter rt1l = 1e12
      alter rt2h = 10k
      alter rt2l = 1e12
    end
    run
    meas tran idd  avg i(vdd)  from=80u to=100u
    meas tran iccd avg i(vccd) from=80u to=100u
    let idd_na = (abs(idd) + abs(iccd)) * 1e9
    echo "short $shorted, trim code $code"
    print idd_na
  end
  alter rt0h = 1e12
  alter rt0l = 10k
  alter rt1h = 1e12
  alter rt1l = 10k
  alter rt2h = 1e12
  alter rt2l = 10k
  alter rt3h = 1e12
  alter rt3l = 10k
end
.endc
.end
