* receiver inverter finger
.subckt rx_inv in out vdd vss
* Every receiver inverter is made of this finger, so that their crossovers track. Each device is
* drawn as two gate fingers around a shared drain, so each half carries half the drain junction.
* The lvt pair keeps the finger in strong inversion at ss, 0 C and 1.62 V, where nfet_01v8 and
* pfet_01v8 thresholds add up to nearly the whole supply.
xn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xn2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* P/N of 2.5 at the pfet_01v8_lvt's shortest length, from the lvt inverter table: crossover at
* 0.889 V with a gain of 13.2 and 69.5 uA per um of nfet at tt, 0.833 V, 17.3 and 24.6 uA/um at ss_cold
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.3625 as=0.725 pd=2.79 ps=5.58
xp2 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.3625 as=0.725 pd=2.79 ps=5.58
.ends
