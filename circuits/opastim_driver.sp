* ---------------------------------------------------------------------------
* opastim_driver.sp              edge order and interlocks of both phases
* ---------------------------------------------------------------------------
* A switch closes only once the switches that must be open are seen open on
* their own gate nets. A weak switch's true gate is driven from its
* complement, so it moves last and stands for the pair. A main switch's two
* gates move together, so both are sensed.
* Each switch's hold latches on its drive node, not on the gate net behind
* the slow edge's resistor: a kick coupled onto that high-impedance net
* could set the hold and close a switch with nothing asking for it.

.subckt opastim_driver en cath anod code0 code1 code2 code3 code4 shortreq
+ steer steerb cweak cweakb cmain cmainb aweak aweakb amain amainb arel arelb
+ short shortb
+ b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4 ready awake awakeb mirroren
+ vdd vss

* ===========================================================================
* Phase requests
* ===========================================================================
* A phase waits for the shorting path to be seen open.
xcathodicb  cath en sopen    cathodicb       vdd vss opastim_nand3
xcathodic   cathodicb        cathodic        vdd vss opastim_inv
xanodicb    anod en sopen    anodicb         vdd vss opastim_nand3
xanodic     anodicb          anodic          vdd vss opastim_inv

* ===========================================================================
* Seen states
* ===========================================================================
xsteeropen  steer            steeropen       vdd vss opastim_inv wn=2 wp=1

* main switch open: true gate below the NMOS threshold, complement above
* vdd less the PMOS threshold
xcmainbon   cmainb           cmainbon        vdd vss opastim_inv wn=0.5 wp=4
xcopen      cweak cmain cmainbon copen       vdd vss opastim_nor3 wn=2 wp=1
xamainbon   amainb           amainbon        vdd vss opastim_inv wn=0.5 wp=4
xaopen      aweak amain amainbon aopen       vdd vss opastim_nor3 wn=2 wp=1

* main switch closed: true gate above vdd less the PMOS threshold,
* complement below the NMOS threshold
xcmainlow   cmain            cmainlow        vdd vss opastim_inv wn=0.5 wp=4
xcclosed    cmainlow cmainb  cclosed         vdd vss opastim_nor2 wn=2 wp=1
xamainlow   amain            amainlow        vdd vss opastim_inv wn=0.5 wp=4
xaclosed    amainlow amainb  aclosed         vdd vss opastim_nor2 wn=2 wp=1

* enable held while the anodic path is not seen open
* The anodic current always ends on the cascode release. The mirror clamp,
* the DAC and the steering stay as they are until amain is seen open, also
* when en falls with anod.
xenb        en               enb             vdd vss opastim_inv
xenheld     enb aopen        enheld          vdd vss opastim_nand2
xmirrorenb  enheld           mirrorenb       vdd vss opastim_inv
xmirroren   mirrorenb        mirroren        vdd vss opastim_inv

* shorting path open, sensed as a main switch
xshortbon   shortb           shortbon        vdd vss opastim_inv wn=0.5 wp=4
xsopen      short shortbon   sopen           vdd vss opastim_nor2 wn=2 wp=1

* DAC off, seen on the filtered steering lines
* The sense trips near the NMOS threshold, which at the slow corner is above
* the level where a unit's xn device is off. The delay, the same poly and MIM
* as the bit filter, adds about 30 ns, because in the layout bit 4's line
* carries 325 fF of wiring beside its 290 fF filter capacitor.
xlinesdown  s0 s1 s2 s3 s4   linesdown       vdd vss opastim_sense5
xdacoff     linesdown        dacoff          vdd vss opastim_delay length=200 side=11
xbitson     dacoff           bitson          vdd vss opastim_inv

* ===========================================================================
* Steering switch
* ===========================================================================
* Opens in the cathodic phase once the DAC and the anodic path are seen off,
* and stays open to the end of the phase. Closes once the cathodic path is
* seen open.
xdacaopenb  dacoff aopen     dacaopenb       vdd vss opastim_nand2
xsteerholdb dacaopenb steer  steerholdb      vdd vss opastim_nand2
xsteerkeep  cathodic steerholdb steerkeep    vdd vss opastim_nand2
xsteerlogic enheld copen steerkeep steerlogic vdd vss opastim_nand3
xsteerdrive steerlogic       steerdrive      vdd vss opastim_inv
xsteerb     steerdrive       steerb          vdd vss opastim_inv wn=2 wp=4
xsteer      steerb           steer           vdd vss opastim_inv wn=2 wp=4

* ===========================================================================
* Cathodic switches
* ===========================================================================
* Closed once steering and the anodic path are seen open, and held closed
* until the DAC is seen off, also when en falls. The main switch closes a
* fixed delay after the phase request, so the start does not depend on what
* came before.

* weak
xcweaksetb  cathodic steeropen aopen cweaksetb vdd vss opastim_nand3
xcweakholdb cweakon bitson   cweakholdb      vdd vss opastim_nand2
xcweakon    cweaksetb cweakholdb cweakon     vdd vss opastim_nand2
* Slow gate edges: in the layout the weak gates run beside the main switch
* gates, which their resistors leave at a high impedance, and a sharp weak
* edge kicked them by 0.4 V.
xcweakb     cweakon          cweakb          vdd vss opastim_slowinv length=40
xcweak      cweakb           cweak           vdd vss opastim_slowinv length=40

* request delay, 726 um and 22 x 22 um
* cmain closes about 530 ns after the request at typical. The weak switch
* closes well before, about 180 ns after the request, or 250 ns after an
* anodic phase, whose end holds the DAC on until amain is seen open. The
* cathodic current ends on the bit filter's RC tail, some 45 ns after the
* cascode release ends the anodic current, so the cathodic start is held
* back by about as much and both phases carry the same charge.
xcathdelay  cathodic         cathdelay       vdd vss opastim_delay length=726 side=22

* main
xcweakset   cweaksetb        cweakset        vdd vss opastim_inv
xcmainsetb  cweakset cweak cathdelay cmainsetb vdd vss opastim_nand3
xcmainholdb cmainon bitson   cmainholdb      vdd vss opastim_nand2
xcmainon    cmainsetb cmainholdb cmainon     vdd vss opastim_nand2 wn=4 wp=4
xcmainoff   cmainon          cmainoff        vdd vss opastim_inv wn=2 wp=4

* main gates, 6 to 8 ns from 10 to 90 % on the switch gates of today
xcmain      cmainoff         cmain           vdd vss opastim_slowinv length=75
xcmainb     cmainon          cmainb          vdd vss opastim_slowinv length=80

* ===========================================================================
* Anodic switches and cascode release
* ===========================================================================
* Closed once steering is seen closed and the cathodic path open, and held
* closed until arelheld falls, also when en falls. As in the cathodic path,
* the main switch closes a fixed delay after the request.

* weak
xaweaksetb  anodic steer copen aweaksetb     vdd vss opastim_nand3
xaweakholdb aweakon arelheld aweakholdb      vdd vss opastim_nand2
xaweakon    aweaksetb aweakholdb aweakon     vdd vss opastim_nand2
xaweakb     aweakon          aweakb          vdd vss opastim_slowinv length=40
xaweak      aweakb           aweak           vdd vss opastim_slowinv length=40

* request delay, 700 um and 22 x 22 um
* amain closes about 510 ns after the request at typical. After a cathodic
* phase the weak switch closes about 200 ns after the request, once the DAC
* is seen off and the cathodic path open, and after Wake or a Gap at once.
xanoddelay  anodic           anoddelay       vdd vss opastim_delay length=700 side=22

* main
xaweakset   aweaksetb        aweakset        vdd vss opastim_inv
xamainsetb  aweakset aweak anoddelay amainsetb vdd vss opastim_nand3
xamainholdb amainon arelheld amainholdb      vdd vss opastim_nand2
xamainon    amainsetb amainholdb amainon     vdd vss opastim_nand2 wn=4 wp=4
xamainoff   amainon          amainoff        vdd vss opastim_inv wn=2 wp=4

* main gates
xamain      amainoff         amain           vdd vss opastim_slowinv length=75
xamainb     amainon          amainb          vdd vss opastim_slowinv length=80

* cascode release, last on and first off
xarellogic  anod en aclosed  arellogic       vdd vss opastim_nand3
xareldrive  arellogic        areldrive       vdd vss opastim_inv
xarelb      areldrive        arelb           vdd vss opastim_inv wn=1.5 wp=3
xarel       arelb            arel            vdd vss opastim_inv wn=1.5 wp=3

* hold after release
* The mirror's output cascode turns off over tens of ns after arel falls.
* amain stays closed 40 to 52 ns longer, so the current stops through it
* instead of being cut by the switch, whose charge would add to it.
xarelgone   arelb            arelgone        vdd vss opastim_delay length=200 side=10
xarelheld   arelgone         arelheld        vdd vss opastim_inv

* ===========================================================================
* Shorting switch
* ===========================================================================
* Closed on request once both output paths are seen open. It is driven in
* sleep too, so its gates never float.
xshortsetb  shortreq copen aopen shortsetb   vdd vss opastim_nand3
xshortdrive shortsetb        shortdrive      vdd vss opastim_inv
xshortb     shortdrive       shortb          vdd vss opastim_inv wn=2 wp=4
xshort      shortb           short           vdd vss opastim_inv wn=2 wp=4

* ===========================================================================
* Bias enable
* ===========================================================================
* The cascode bias stays awake after en falls until the DAC is seen off.
* Clamping vbn and vcn under a running DAC coupled about 20 uA above full
* scale into xn through the units' gate-drain overlaps.
xawakeb     en bitson        awakeb          vdd vss opastim_nor2
xawake      awakeb           awake           vdd vss opastim_inv

* ===========================================================================
* DAC enable and bits
* ===========================================================================
* On in the cathodic phase once cmain is seen closed, otherwise once steering
* is seen closed with the cathodic path open, and kept on until the anodic
* path is seen open. ready holds it off until the cascode biases are up
* after en, so a phase that comes with en does not overshoot.
xcathonb    cath cclosed     cathonb         vdd vss opastim_nand2
xidleonb    cathodicb steer copen idleonb    vdd vss opastim_nand3
xdacwanted  cathonb idleonb aopen dacwanted vdd vss opastim_nand3

* bias settled
* vbn and vcn overshoot on their way up after en (vcn to 1.7 V against
* 1.33 V at typical) and ready can rise during the overshoot, so it is taken
* after 200 um and 22 x 22 um, about 150 ns.
xsettled    ready            settled         vdd vss opastim_delay length=200 side=22
xdaconb     enheld settled dacwanted daconb  vdd vss opastim_nand3 wn=4 wp=2
xdacon      daconb           dacon           vdd vss opastim_inv wn=2 wp=4

* bit gates scaled to their loads, 40 fF (bit 0) to 190 fF (bit 4)
xbb0        code0 dacon      bb0             vdd vss opastim_nand2
xb0         bb0              b0              vdd vss opastim_inv
xbb1        code1 dacon      bb1             vdd vss opastim_nand2
xb1         bb1              b1              vdd vss opastim_inv
xbb2        code2 dacon      bb2             vdd vss opastim_nand2
xb2         bb2              b2              vdd vss opastim_inv wn=1.5 wp=3
xbb3        code3 dacon      bb3             vdd vss opastim_nand2 wn=3 wp=3
xb3         bb3              b3              vdd vss opastim_inv wn=2 wp=4
xbb4        code4 dacon      bb4             vdd vss opastim_nand2 wn=4 wp=4
xb4         bb4              b4              vdd vss opastim_inv wn=3 wp=6

.ends opastim_driver
