opastim level-shifter power-up bench
* ---------------------------------------------------------------------------
* lshift_powerup.sp              level shifters with the logic supply absent
* ---------------------------------------------------------------------------

* supplies
* vdd rises in 1 us while vccd stays at 0 for 50 us, then vccd rises in 1 us.
Vdd  vdd  0 PWL(0 0 1u {vdd})
Vccd vccd 0 PWL(0 0 50u 0 51u {vccd})
Vss  vss  0 0

* logic inputs
* Inputs stay low through the vccd ramp. Input 0 pulses high once vccd is up
* to show that the shifters still switch.
Vin0 drive0 0 PWL(0 0 60u 0 60.001u {vccd} 61u {vccd} 61.001u 0)
Vlow drive  0 0
Rin0 drive0 in0 2k
Rin1 drive  in1 2k
Rin2 drive  in2 2k
Rin3 drive  in3 2k
Rin4 drive  in4 2k
Rin5 drive  in5 2k
Rin6 drive  in6 2k
Rin7 drive  in7 2k

* shifters as placed in the stage
X0 in0 out0 outb0 vccd vdd vss opastim_lshift
X1 in1 out1 outb1 vccd vdd vss opastim_lshift
X2 in2 out2 outb2 vccd vdd vss opastim_lshift
X3 in3 out3 outb3 vccd vdd vss opastim_lshift
X4 in4 out4 outb4 vccd vdd vss opastim_lshift
X5 in5 out5 outb5 vccd vdd vss opastim_lshift
X6 in6 out6 outb6 vccd vdd vss opastim_lshift
X7 in7 out7 outb7 vccd vdd vss opastim_lshift

* loads
* 200 fF on each output, the driver's inputs with wiring to spare
Cout0 out0 0 200f
Cout1 out1 0 200f
Cout2 out2 0 200f
Cout3 out3 0 200f
Cout4 out4 0 200f
Cout5 out5 0 200f
Cout6 out6 0 200f
Cout7 out7 0 200f
Coutb0 outb0 0 200f
Coutb1 outb1 0 200f
Coutb2 outb2 0 200f
Coutb3 outb3 0 200f
Coutb4 outb4 0 200f
Coutb5 outb5 0 200f
Coutb6 outb6 0 200f
Coutb7 outb7 0 200f

.csparam half_vccd = {vccd / 2}
.csparam half_vdd  = {vdd / 2}

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(in0) i(vdd)
tran 10n 62u 0 20n
let high = v(out0)
let high = high + (v(out1) - high) * (v(out1) gt high)
let high = high + (v(out2) - high) * (v(out2) gt high)
let high = high + (v(out3) - high) * (v(out3) gt high)
let high = high + (v(out4) - high) * (v(out4) gt high)
let high = high + (v(out5) - high) * (v(out5) gt high)
let high = high + (v(out6) - high) * (v(out6) gt high)
let high = high + (v(out7) - high) * (v(out7) gt high)
let supply = -i(vdd)

* vccd absent, then the vccd ramp with inputs low
meas tran out_max_v  max high from=0 to=50u
meas tran ramp_max_v max high from=50u to=59u
meas tran idd_a avg supply from=49u to=50u
let idd_na = idd_a * 1e9
echo "idd_na = $&idd_na"

* one shifter switching once vccd is up
meas tran rise_s trig v(in0) val=$&half_vccd rise=1 targ v(out0) val=$&half_vdd rise=1
meas tran fall_s trig v(in0) val=$&half_vccd fall=1 targ v(out0) val=$&half_vdd fall=1
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc

.end
