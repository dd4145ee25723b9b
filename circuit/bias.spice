.subckt bias pbias vdd vss

* beta multiplier core, k = 8, units in a 3 by 3 common centroid with xp1 at the centre
xp1 gp gp vdd vdd sg13_lv_pmos w=40u l=4u ng=8 ; weak inversion at 1 uA, 160 um2 for 0.17 mV of dvt
xp2a gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2b gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2c gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2d gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2e gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2f gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2g gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xp2h gn gp sp2 sp2 sg13_lv_pmos w=40u l=4u ng=8
xrb vdd sp2 vss rppd w=1u l=303.05u b=0 ; n ut ln 8 over 1 uA, 11 segments of 27.55 um

* nmos mirror, degenerated so that its error is a resistor ratio; each device is two in series
xn1 gp gn n1 vss sg13_lv_nmos w=4u l=8u ng=1 ; moderate inversion at 1 uA, 64 um2 in all
xn1s n1 gn sn1 vss sg13_lv_nmos w=4u l=8u ng=1
xn2 gn gn n2 vss sg13_lv_nmos w=4u l=8u ng=1
xn2s n2 gn sn2 vss sg13_lv_nmos w=4u l=8u ng=1
xr1 sn1 vss vss rppd w=1u l=578.55u b=0 ; 0.15 V of degeneration, 21 segments of 27.55 um
xr2 sn2 vss vss rppd w=1u l=578.55u b=0 ; 21 segments of 27.55 um

* twice iref into eight bank units; their gate is pbias
* the doubled current halves the time that pbias takes to slew down after power-up
xn3a pbias gn n3a vss sg13_lv_nmos w=4u l=8u ng=1
xn3as n3a gn sn3a vss sg13_lv_nmos w=4u l=8u ng=1
xn3b pbias gn n3b vss sg13_lv_nmos w=4u l=8u ng=1
xn3bs n3b gn sn3b vss sg13_lv_nmos w=4u l=8u ng=1
xr3a sn3a vss vss rppd w=1u l=578.55u b=0 ; 21 segments of 27.55 um
xr3b sn3b vss vss rppd w=1u l=578.55u b=0 ; 21 segments of 27.55 um
xd1 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd2 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd3 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd4 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd5 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd6 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd7 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd8 pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1

* start-up
* xs1 pulls gp low while the core mirror xs2 sinks less than the pull-up current,
* so it trips near a tenth of iref; once the core runs, sense sits near vss and xs1 is off
xs1 gp sense vss vss sg13_lv_nmos w=0.5u l=5u ng=1 ; long to keep its leakage into gp small when hot
xs2 sense gn s2 vss sg13_lv_nmos w=8u l=8u ng=1 ; twice xn2, so the trip is half the pull-up current
xs2s s2 gn vss vss sg13_lv_nmos w=8u l=8u ng=1

* pull-up, eight 0.5u/10u in series
xs3 sense vss su1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 ; 0.2 uA at typ
xs3b su1 vss su2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xs3c su2 vss su3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xs3d su3 vss su4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xs4 su4 vss su5 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xs4b su5 vss su6 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xs4c su6 vss su7 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xs4d su7 vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1

.ends bias
