* ---------------------------------------------------------------------------
* sequencer.inc                  sequencer RTL as an ngspice subcircuit
* ---------------------------------------------------------------------------

* The model card opastim_seq_cosim comes from `make cosim`, which builds the
* library with vlnggen and writes its absolute path, because d_cosim loads
* only by absolute path and ngspice expands no variable in a model line.
.include ../build/cosim/opastim_seq_cosim.model

* Bit order of the d_cosim vectors, listed from the top bit down:
*   inputs[19:0]   short_en anodic_first gap[4:0] duration[4:0] amplitude[4:0]
*                  start rst_n clk
*   outputs[9:0]   short busy code[4:0] anod cath en
* Inputs switch at vccd/2. Outputs are flip-flop outputs at 0 and vccd,
* with 0.7 ns edges behind 1.5 kOhm, about a small standard cell's drive.
.subckt opastim_sequencer clk rst_n start
+ amplitude0 amplitude1 amplitude2 amplitude3 amplitude4
+ duration0 duration1 duration2 duration3 duration4
+ gap0 gap1 gap2 gap3 gap4 anodic_first short_en
+ en cath anod code0 code1 code2 code3 code4 busy short vccd vss

* Input pins
cclk          clk          vss 2f
crst_n        rst_n        vss 2f
cstart        start        vss 2f
camplitude0   amplitude0   vss 2f
camplitude1   amplitude1   vss 2f
camplitude2   amplitude2   vss 2f
camplitude3   amplitude3   vss 2f
camplitude4   amplitude4   vss 2f
cduration0    duration0    vss 2f
cduration1    duration1    vss 2f
cduration2    duration2    vss 2f
cduration3    duration3    vss 2f
cduration4    duration4    vss 2f
cgap0         gap0         vss 2f
cgap1         gap1         vss 2f
cgap2         gap2         vss 2f
cgap3         gap3         vss 2f
cgap4         gap4         vss 2f
canodic_first anodic_first vss 2f
cshort_en     short_en     vss 2f

ainputs [%vd(short_en vss) %vd(anodic_first vss)
+        %vd(gap4 vss) %vd(gap3 vss) %vd(gap2 vss) %vd(gap1 vss) %vd(gap0 vss)
+        %vd(duration4 vss) %vd(duration3 vss) %vd(duration2 vss)
+        %vd(duration1 vss) %vd(duration0 vss)
+        %vd(amplitude4 vss) %vd(amplitude3 vss) %vd(amplitude2 vss)
+        %vd(amplitude1 vss) %vd(amplitude0 vss)
+        %vd(start vss) %vd(rst_n vss) %vd(clk vss)]
+       [d_short_en d_anodic_first d_gap4 d_gap3 d_gap2 d_gap1 d_gap0
+        d_duration4 d_duration3 d_duration2 d_duration1 d_duration0
+        d_amplitude4 d_amplitude3 d_amplitude2 d_amplitude1 d_amplitude0
+        d_start d_rst_n d_clk] opastim_sequencer_input
.model opastim_sequencer_input adc_bridge(in_low={vccd/2} in_high={vccd/2}
+ rise_delay=10p fall_delay=10p)

* Sequencer
asequencer [d_short_en d_anodic_first d_gap4 d_gap3 d_gap2 d_gap1 d_gap0
+           d_duration4 d_duration3 d_duration2 d_duration1 d_duration0
+           d_amplitude4 d_amplitude3 d_amplitude2 d_amplitude1 d_amplitude0
+           d_start d_rst_n d_clk]
+          [d_short d_busy d_code4 d_code3 d_code2 d_code1 d_code0
+           d_anod d_cath d_en]
+          opastim_seq_cosim

* Output drivers
aoutputs [d_short d_busy d_code4 d_code3 d_code2 d_code1 d_code0
+         d_anod d_cath d_en]
+        [%vd(short_drive vss) %vd(busy_drive vss)
+         %vd(code4_drive vss) %vd(code3_drive vss) %vd(code2_drive vss)
+         %vd(code1_drive vss) %vd(code0_drive vss)
+         %vd(anod_drive vss) %vd(cath_drive vss) %vd(en_drive vss)]
+        opastim_sequencer_output
.model opastim_sequencer_output dac_bridge(out_low=0 out_high={vccd}
+ out_undef={vccd/2} t_rise=0.7n t_fall=0.7n)

ren    en_drive    en    1.5k
rcath  cath_drive  cath  1.5k
ranod  anod_drive  anod  1.5k
rcode0 code0_drive code0 1.5k
rcode1 code1_drive code1 1.5k
rcode2 code2_drive code2 1.5k
rcode3 code3_drive code3 1.5k
rcode4 code4_drive code4 1.5k
rbusy  busy_drive  busy  1.5k
rshort short_drive short 1.5k
.ends opastim_sequencer
