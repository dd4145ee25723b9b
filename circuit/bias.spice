.subckt bias pbias vdd vss

* beta multiplier core, k = 24, units in a 5 by 5 common centroid with xp1 at the centre
xp1 gp gp vdd vdd sg13_lv_pmos w=40u l=4u ng=8 ; weak inversion at 1 uA, 160 um2 for 0.17 mV of dvt
xp2a gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8 ; k = 24 raises the drop on rb to n ut ln 24, which shrinks every dvt of the core against it
xp2b gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2c gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2d gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2e gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2f gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2g gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2h gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2i gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2j gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2k gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2l gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2m gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2n gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2o gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2p gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2q gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2r gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2s gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2t gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2u gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2v gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2w gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2x gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xrb vdd sp2 vss rppd w=1u l=440.81u b=0 ; n ut ln 24 over 1 uA, 17 segments of 25.93 um; 16 segments' length, because the drop on rb runs 6% over n ut ln 24

* nmos mirror, degenerated so that its error is a resistor ratio; each device is four in series
* four times the area of the first cut, because xn2's dvt reaches e through both iref and the feed
xn1_1 gp gn n1_1 vss sg13_lv_nmos w=8u l=8u ng=1 ; moderate inversion at 1 uA, 256 um2 in all for 0.24 mV of dvt
xn1_2 n1_1 gn n1_2 vss sg13_lv_nmos w=8u l=8u ng=1
xn1_3 n1_2 gn n1_3 vss sg13_lv_nmos w=8u l=8u ng=1
xn1_4 n1_3 gn sn1 vss sg13_lv_nmos w=8u l=8u ng=1
xn2_1 gn gn n2_1 vss sg13_lv_nmos w=8u l=8u ng=1
xn2_2 n2_1 gn n2_2 vss sg13_lv_nmos w=8u l=8u ng=1
xn2_3 n2_2 gn n2_3 vss sg13_lv_nmos w=8u l=8u ng=1
xn2_4 n2_3 gn sn2 vss sg13_lv_nmos w=8u l=8u ng=1
xr1 sn1 vss vss rppd w=1u l=544.53u b=0 ; 0.15 V of degeneration, 21 segments of 25.93 um
xr2 sn2 vss vss rppd w=1u l=544.53u b=0 ; 21 segments of 25.93 um

* twice iref into the diodes; their gate is pbias
* two stacks, not four: the nmos gate area on gn sets how slowly the core settles after start-up
xn3a_1 pbias gn n3a_1 vss sg13_lv_nmos w=8u l=8u ng=1
xn3a_2 n3a_1 gn n3a_2 vss sg13_lv_nmos w=8u l=8u ng=1
xn3a_3 n3a_2 gn n3a_3 vss sg13_lv_nmos w=8u l=8u ng=1
xn3a_4 n3a_3 gn sn3a vss sg13_lv_nmos w=8u l=8u ng=1
xn3b_1 pbias gn n3b_1 vss sg13_lv_nmos w=8u l=8u ng=1
xn3b_2 n3b_1 gn n3b_2 vss sg13_lv_nmos w=8u l=8u ng=1
xn3b_3 n3b_2 gn n3b_3 vss sg13_lv_nmos w=8u l=8u ng=1
xn3b_4 n3b_3 gn sn3b vss sg13_lv_nmos w=8u l=8u ng=1
xr3a sn3a vss vss rppd w=1u l=544.53u b=0 ; 21 segments of 25.93 um
xr3b sn3b vss vss rppd w=1u l=544.53u b=0 ; 21 segments of 25.93 um

* diodes, eight bank units; a bank unit is two 1.5u/4u in series
* one unit per unit current: with diodes of four units each, two over two in series for four
* times the area, the operating point of the whole chip failed at slow_cold in the conductance
* and phase benches
xd1_s dm1 pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd1_d pbias pbias dm1 vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd2_s dm2 pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd2_d pbias pbias dm2 vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd3_s dm3 pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd3_d pbias pbias dm3 vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd4_s dm4 pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd4_d pbias pbias dm4 vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd5_s dm5 pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd5_d pbias pbias dm5 vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd6_s dm6 pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd6_d pbias pbias dm6 vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd7_s dm7 pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd7_d pbias pbias dm7 vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd8_s dm8 pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd8_d pbias pbias dm8 vdd sg13_lv_pmos w=1.5u l=4u ng=1

* a dummy bank unit at each end of the diode row, off, its middle node left floating
xdd1_s dd1 vdd vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xdd1_d vdd vdd dd1 vdd sg13_lv_pmos w=1.5u l=4u ng=1
xdd2_s dd2 vdd vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xdd2_d vdd vdd dd2 vdd sg13_lv_pmos w=1.5u l=4u ng=1

* start-up
* xs1 pulls gp low while xs2, xn2's w/l without its resistor, sinks less than the pull-up
* current, so it lets go near 40% of iref; once the core runs, xs2 sinks about four times the
* pull-up current, sense sits within 50 mV of vss and xs1 is off
xs1 gp sense vss vss sg13_lv_nmos w=0.5u l=5u ng=1 ; long to keep its leakage into gp small when hot
xs2 sense gn s2 vss sg13_lv_nmos w=4u l=8u ng=1
xs2s s2 gn vss vss sg13_lv_nmos w=4u l=8u ng=1

* pull-up, two 0.5u/10u in series
* 0.84 uA at typ: with the 0.2 uA of eight in series the start-up let go near a tenth of iref,
* and the large mirror then took 11 us to settle
xs3 sense vss su1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xs4 su1 vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1

.ends bias
