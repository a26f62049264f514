* calibration current DAC

* unit sink cell
.subckt cal_dac_unit d g vss
* 7.2 um2 of gate at W/L 0.05, which sets the overdrive and the compliance
* The units' own mismatch sets the binary carries: over 40 mismatch runs the largest step is
* 1.29 times the mean step at ff_cold and ss_cold_low_r. Larger units load nbias and cost the
* bias loop its phase margin (12 um2 gave 16 deg at ff_cold).
xm d g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends

.subckt cal_dac_u2 d g vss
x1 d g vss cal_dac_unit
x2 d g vss cal_dac_unit
.ends

.subckt cal_dac_u4 d g vss
x1 d g vss cal_dac_u2
x2 d g vss cal_dac_u2
.ends

.subckt cal_dac_u8 d g vss
x1 d g vss cal_dac_u4
x2 d g vss cal_dac_u4
.ends

.subckt cal_dac_u16 d g vss
x1 d g vss cal_dac_u8
x2 d g vss cal_dac_u8
.ends

.subckt cal_dac_u32 d g vss
x1 d g vss cal_dac_u16
x2 d g vss cal_dac_u16
.ends

* PMOS mirror unit, one reference branch current
.subckt cal_dac_pu d g vdd
* lvt at W/L 20: Vsg of 0.73 V at ss_cold, where pfet_01v8 needed 1.17 V
* The drop under pbias sets the headroom of the amplifier's stack, so pbias now sits at 0.70 V
* or more at 1.62 V (0.33 V with pfet_01v8).
xm d g s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* source resistor of about 25 kohm, 0.17 V at ss_cold
* It lowers the unit's gm/ID from about 14 to 4, which pays for the lvt device's larger threshold
* mismatch (10.9 against 5.9 mV um). A larger drop leaves the cascode feed no room at 1.62 V.
xrs vdd s vdd sky130_fd_pr__res_high_po w=0.69 l=46
.ends

* input driver and cascode gate switch
.subckt cal_dac_switch in gate vcasc vdd vss
* minimum inverter, the load is one small gate
xpi inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverter runs from vcasc so that an on sink gets exactly the cascode bias
xps gate inb vcasc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns gate inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* bandgap current reference
.subckt cal_dac_ref drive pbias vdd vss

* two equal branches of about 7.5 uA at tt
xpa va pbias vdd cal_dac_pu
xpb vb pbias vdd cal_dac_pu

* The bases sit on vbase, about 0.19 V, which lifts the amplifier input to about 0.9 V where its NMOS pair has headroom.
* one pnp against eight gives 54 mV of delta Vbe across R0 (12.8 kohm)
xq1 vss vbase va sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0 vb ve2 vss sky130_fd_pr__res_high_po w=0.35 l=12.4
xq2a vss vbase ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vbase ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vbase ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vbase ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vbase ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vbase ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vbase ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vbase ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 of 200 kohm on each side carries Vbe; R1 against R0 makes the branch current track 1/R with no
* temperature slope of its own, so the unit current holds over 0 to 85 C
* R1 on the va side is 10% longer. With both pnps nearly off, va less vb is then the branch current
* times that difference, which keeps the amplifier pulling pbias down until the start-up takes
* over. With equal strings the mirror's mismatch gave that low-current region either sign, and
* 22 of 80 draws at ss_cold_low_r held a second equilibrium near pbias 0.87 V.
xra1 va ra1 vss sky130_fd_pr__res_high_po w=0.35 l=39
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=39
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=39
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.35 l=39
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po w=0.35 l=39
xra6 ra5 vbase vss sky130_fd_pr__res_high_po w=0.35 l=19.5
xrb1 vb rb1 vss sky130_fd_pr__res_high_po w=0.35 l=39
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=39
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=39
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=39
xrb5 rb4 vbase vss sky130_fd_pr__res_high_po w=0.35 l=39
* 25 kohm carries both R1 currents and the base currents
* It puts vbase at 0.16 to 0.20 V, which lifts the amplifier's tail so that it keeps 58 mV at ss, 85 C,
* low resistors (34 mV at 19 kohm).
xrbase vbase vss vss sky130_fd_pr__res_high_po w=0.35 l=24

* error amplifier, vb on the diode side so that a high vb raises pbias
* tail fed by two mirror units
* Each load is then one mirror unit at one unit's current, so ld follows pbias over process,
* temperature and supply. The resistor-fed tail of the previous design moved by 30% from 1.62 to
* 1.98 V, which left ld up to 0.3 V from pbias and an offset of 1.3 to 2.8 mV at 1.98 V. Two units,
* not one, double the current that slews pbias up after a start from 0 V, which took 101 ns with
* one at ff, 1.62 V, 85 C, high resistors.
xpt1 nt pbias vdd cal_dac_pu
xpt2 nt pbias vdd cal_dac_pu
* wide tail diode and tail at W/L 48, two units
* At W/L 1 the tail sat 70 to 270 mV inside triode at every corner.
xot nt nt vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtail tail nt vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 16 um2 pair at W/L 16, 0.84 mV of threshold sigma a device
* The wide pair runs near weak inversion, which lifts the tail by about 40 mV over W/L 4.
xin1 ld vb tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xin2 drive va tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xld1 ld ld vdd cal_dac_pu
xld2 drive ld vdd cal_dac_pu

* start-up: st pulls pbias down while vb is below about 0.6 V, where the amplifier input is cut off
* vb falls faster than va when the nodes start at vdd, so the start-up engages sooner.
* long pull-up of 1 to 2 uA
xsu st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* short sensor, fully on at the lowest running vb (0.75 V at ss_hot)
xsv st vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 L=1 pulls pbias off vdd in about 20 ns at ss_hot; st is low once vb runs
xsj drive st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slew aid: pulls pbias up while va sits far above its running level, as it does when pbias
* starts low
* Low threshold, so that it still helps at ss_cold. With pbias at 0.70 V or more at balance it
* carries at most 2.1 pA (dac_margins at every corner and crossing and both supply ends).
xpu vdd va drive vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* va hold-up
* About 50 fF on va makes it fall no faster than vb, whose ve2 sits on eight pnps, when pbias
* overshoots and the mirror shuts. Without it vb stays above va on the way down, the amplifier
* holds pbias high and the start-up fires a second time (99.9 ns at ff, 0 C, 1.98 V, high resistors).
xcva va vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* pbias damping, about 100 fF to vdd
* The doubled tail raised the loop's crossover: without it the loop read 54.4 deg at ff_cold and a
* start from 0 V rang for 104 ns at ff, 1.98 V, 0 C, high resistors. 200 fF slowed ss_hot to 91 ns.
xcpb vdd pbias sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire loads, met1 at about 0.1 fF/um
* pbias along the mirror row, 60 um
cw_pbias pbias vss 6f

* amplifier and start-up nets, 10 um each
cw_ld ld vss 1f
cw_st st vss 1f
.ends

.subckt cal_dac out b5 b4 b3 b2 b1 b0 half pbias_drv pbias nd_drv nd vdd vss
xref pbias_drv pbias vdd vss cal_dac_ref

* bias loop
* A follower drives nbias from the drain of an 18-unit bias sink, so the sink carries one mirror
* unit and the 3.6 pF of sink gate no longer hangs on a diode of long devices.
* 18 units, not 17, lower the step by 5.5%, because the flat reference holds the 1.62 V current at
* its 1.98 V value. Over 40 draws at ss_cold_low_r the largest step stays at 0.632 uA at both
* supply ends, and the smallest nominal step (0.40 uA at ss_cold) still reaches 25 uA by code 56.
xpn nd_drv pbias vdd cal_dac_pu
* cascode at the bit density
xcn nd_drv vcasc xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xun xn nbias vss cal_dac_u16
xun17 xn nbias vss cal_dac_unit
xun18 xn nbias vss cal_dac_unit

* native pull-up: nd sits within 0.15 V of nbias, which leaves the PMOS mirror its headroom at 1.62 V
xfn vdd nd nbias vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* pull-down from vdd; it conducts well only while nd is far below nbias
* W=16 brings nbias down with nd after a start from vdd. At W=4 nbias fell slowly, the bias sink
* held nd near vss, and nd then recharged from one mirror unit for about 45 ns (ff, 0 C, 1.98 V,
* high resistors).
xfp vss nd nbias nbias sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* follower load of 6.7 kohm, 124 uA at tt, puts the nbias pole near 50 MHz at ss_hot
* A resistor, not a mirror: in the first bias loop a short NMOS sink of about the same current
* raised the input noise at tt by a quarter. The resistor also helps to pull nbias down from vdd.
xrq nbias vss vss sky130_fd_pr__res_high_po w=1.41 l=28
* 650 fF on nd gives 57.2 deg and 7.3 dB at ff_cold
* 880 fF gave 9.8 dB but a DAC landing of 119 ns at ss_hot. The lvt mirror unit's higher output
* resistance raised the loop's gain at nd (63.6 deg and 9.2 dB with pfet_01v8).
* The loop's phase reaches -180 deg near 70 MHz, where the follower's pole and the bias sink's
* gate-to-drain feedthrough meet, so the crossover must stay well below it. The bias sink's drain
* charge follows its gate, which feeds nbias back into nd in phase; a series resistor for a zero
* makes that worse.
xcz nd_drv vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* nd start-up
* The larger capacitor on nd took 78 ns to charge from one mirror unit after a start from 0 V
* (ss_cold), so kick pulls nd up while nbias sits low. Its sensor turns it off at about 0.5 V of
* nbias, far below the running level of 0.83 to 0.85 V.
xku kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkv kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkj vdd kick nd_drv vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* feed without a source resistor, about 0.7 of a unit's current
* A degenerated unit left it 65 mV inside triode at ss, 1.62 V, 85 C, low resistors. It keeps
* 68 mV there now; pbias sets its overdrive and vcasc its drain.
xpc vcasc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long diode sets vcasc between the feed's and the sinks' needs
* W=1.5 leaves every sink and cascode at least 64 mV beyond saturation at the corners and crossings
* (ff, 85 C, low resistors sets the bottom, ss, 85 C, low resistors the top).
xmc vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 100 fF holds vcasc while the cascode gates switch
xcc vcasc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire loads, met1 at about 0.1 fF/um
* nbias across the sink array, 150 um
cw_nbias nbias vss 15f
* vcasc to every cascode and switch, 100 um
cw_vcasc vcasc vss 10f
* bias loop drain node, 20 um
cw_nd nd vss 2f
* switch outputs to the cascode gates, 20 um each
cw_gh gh vss 2f
cw_g0 g0 vss 2f
cw_g1 g1 vss 2f
cw_g2 g2 vss 2f
cw_g3 g3 vss 2f
cw_g4 g4 vss 2f
cw_g5 g5 vss 2f

* fixed sink, 7 units, always on; cascode at the bit density
* With the lower step, 7 units keep both nominal span ends at least two codes inside the range:
* 5 uA at code 3.0 (ff_cold) and 25 uA at code 58.5 (ss_cold).
xc4 out vcasc x4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xu4 x4 nbias vss cal_dac_u4
xu4b2 x4 nbias vss cal_dac_u2
xu4b1 x4 nbias vss cal_dac_unit

* half-unit sink, two units in series; cascode at the bit density
xsh half gh vcasc vdd vss cal_dac_switch
xch out gh xh vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.68 ad=0.12 as=0.12 pd=1.42 ps=1.42
xuh1 xh nbias xhm vss sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xuh2 xhm nbias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78

* binary sinks
* Each cascode has about 0.5 squares a unit, so every bit sees nearly the same drain voltage.
* That is twice the first width, which lowers the cascode's Vgs so that vcasc can sit low enough
* for its feed at 1.62 V; out carries about 5 fF more.
xs0 b0 g0 vcasc vdd vss cal_dac_switch
xc0 out g0 x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0 x0 nbias vss cal_dac_unit

xs1 b1 g1 vcasc vdd vss cal_dac_switch
xc1 out g1 x1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu1 x1 nbias vss cal_dac_u2

xs2 b2 g2 vcasc vdd vss cal_dac_switch
xc2 out g2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2 x2 nbias vss cal_dac_u4

xs3 b3 g3 vcasc vdd vss cal_dac_switch
xc3 out g3 x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 x3 nbias vss cal_dac_u8

xs4 b4 g4 vcasc vdd vss cal_dac_switch
xc4b out g4 x4b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4b x4b nbias vss cal_dac_u16

xs5 b5 g5 vcasc vdd vss cal_dac_switch
xc5 out g5 x5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu5 x5 nbias vss cal_dac_u32
.ends
