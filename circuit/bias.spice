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
xrb vdd sp2 vss rppd w=1u l=468.35u b=0 ; n ut ln 24 over 1 uA, 17 segments of 27.55 um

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
xr1 sn1 vss vss rppd w=1u l=578.55u b=0 ; 0.15 V of degeneration, 21 segments of 27.55 um
xr2 sn2 vss vss rppd w=1u l=578.55u b=0 ; 21 segments of 27.55 um

* four times iref into the diodes; their gate is pbias
* the doubled feed keeps pbias's slew after power-up with twice the diode area of the first cut
xn3a_1 pbias gn n3a_1 vss sg13_lv_nmos w=8u l=8u ng=1
xn3a_2 n3a_1 gn n3a_2 vss sg13_lv_nmos w=8u l=8u ng=1
xn3a_3 n3a_2 gn n3a_3 vss sg13_lv_nmos w=8u l=8u ng=1
xn3a_4 n3a_3 gn sn3a vss sg13_lv_nmos w=8u l=8u ng=1
xn3b_1 pbias gn n3b_1 vss sg13_lv_nmos w=8u l=8u ng=1
xn3b_2 n3b_1 gn n3b_2 vss sg13_lv_nmos w=8u l=8u ng=1
xn3b_3 n3b_2 gn n3b_3 vss sg13_lv_nmos w=8u l=8u ng=1
xn3b_4 n3b_3 gn sn3b vss sg13_lv_nmos w=8u l=8u ng=1
xn3c_1 pbias gn n3c_1 vss sg13_lv_nmos w=8u l=8u ng=1
xn3c_2 n3c_1 gn n3c_2 vss sg13_lv_nmos w=8u l=8u ng=1
xn3c_3 n3c_2 gn n3c_3 vss sg13_lv_nmos w=8u l=8u ng=1
xn3c_4 n3c_3 gn sn3c vss sg13_lv_nmos w=8u l=8u ng=1
xn3d_1 pbias gn n3d_1 vss sg13_lv_nmos w=8u l=8u ng=1
xn3d_2 n3d_1 gn n3d_2 vss sg13_lv_nmos w=8u l=8u ng=1
xn3d_3 n3d_2 gn n3d_3 vss sg13_lv_nmos w=8u l=8u ng=1
xn3d_4 n3d_3 gn sn3d vss sg13_lv_nmos w=8u l=8u ng=1
xr3a sn3a vss vss rppd w=1u l=578.55u b=0 ; 21 segments of 27.55 um
xr3b sn3b vss vss rppd w=1u l=578.55u b=0 ; 21 segments of 27.55 um
xr3c sn3c vss vss rppd w=1u l=578.55u b=0 ; 21 segments of 27.55 um
xr3d sn3d vss vss rppd w=1u l=578.55u b=0 ; 21 segments of 27.55 um

* diodes, 32 pairs of bank units in series, each pair from vdd to pbias through its own middle
* node: two pairs carry one unit's current from four times its area
xd1u pd1 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd1l pbias pbias pd1 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd2u pd2 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd2l pbias pbias pd2 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd3u pd3 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd3l pbias pbias pd3 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd4u pd4 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd4l pbias pbias pd4 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd5u pd5 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd5l pbias pbias pd5 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd6u pd6 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd6l pbias pbias pd6 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd7u pd7 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd7l pbias pbias pd7 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd8u pd8 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd8l pbias pbias pd8 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd9u pd9 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd9l pbias pbias pd9 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd10u pd10 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd10l pbias pbias pd10 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd11u pd11 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd11l pbias pbias pd11 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd12u pd12 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd12l pbias pbias pd12 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd13u pd13 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd13l pbias pbias pd13 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd14u pd14 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd14l pbias pbias pd14 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd15u pd15 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd15l pbias pbias pd15 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd16u pd16 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd16l pbias pbias pd16 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd17u pd17 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd17l pbias pbias pd17 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd18u pd18 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd18l pbias pbias pd18 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd19u pd19 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd19l pbias pbias pd19 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd20u pd20 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd20l pbias pbias pd20 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd21u pd21 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd21l pbias pbias pd21 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd22u pd22 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd22l pbias pbias pd22 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd23u pd23 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd23l pbias pbias pd23 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd24u pd24 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd24l pbias pbias pd24 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd25u pd25 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd25l pbias pbias pd25 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd26u pd26 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd26l pbias pbias pd26 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd27u pd27 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd27l pbias pbias pd27 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd28u pd28 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd28l pbias pbias pd28 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd29u pd29 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd29l pbias pbias pd29 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd30u pd30 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd30l pbias pbias pd30 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd31u pd31 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd31l pbias pbias pd31 vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd32u pd32 pbias vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1
xd32l pbias pbias pd32 vdd sg13_lv_pmos w=1.5u l=8u ng=1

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
