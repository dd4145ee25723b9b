* comparator
.subckt comparator inp inn out tail vdd vss

* input pair in a shared n-well tied to tail
xm1 c1 inp tail tail sg13_lv_pmos w=16u l=1u ng=4 ; gm/id 24 at 0.6 uA, 0.55 mV sigma
xm2 c2 inn tail tail sg13_lv_pmos w=16u l=1u ng=4

* cascodes with their gates on vss keep the regenerating x nodes off the input gates.
* without them the kickback and the miller current into n2 held the oscillation near 7 mVpp
xk1 x1 vss c1 c1 sg13_lv_pmos w=16u l=0.5u ng=4 ; weak inversion, c nodes near 0.31 v at typ
xk2 x2 vss c2 c2 sg13_lv_pmos w=16u l=0.5u ng=4

* diode loads and cross-coupled pair
* the cross pair is 1.16 times the diodes for 5.5 mV of full hysteresis at typ. drain-induced
* barrier lowering in the cross pair takes back much of that ratio, so it is set by simulation,
* and shorter loads need a larger one
xm3 x1 x1 vss vss sg13_lv_nmos w=1.5u l=3.75u ; x nodes near 150 ff for 0.3 us delay at 25 mvpp
xm4 x2 x2 vss vss sg13_lv_nmos w=1.5u l=3.75u
xm5 x1 x2 vss vss sg13_lv_nmos w=1.74u l=3.75u
xm6 x2 x1 vss vss sg13_lv_nmos w=1.74u l=3.75u

* output stage
xm7 o2 x2 vss vss sg13_lv_nmos w=1.5u l=3.75u
xm8 pm x1 vss vss sg13_lv_nmos w=1.5u l=3.75u
xm9 pm pm vdd vdd sg13_lv_pmos w=2u l=1u ; small gate, pm settles in a few ns
xm10 o2 pm vdd vdd sg13_lv_pmos w=2u l=1u

* output inverter
xm11 out o2 vss vss sg13_lv_nmos w=0.5u l=0.5u ; long to limit crowbar current
xm12 out o2 vdd vdd sg13_lv_pmos w=1u l=0.5u

* estimated wire loads
cw_x1 x1 vss 5f
cw_x2 x2 vss 5f
cw_pm pm vss 2f
cw_o2 o2 vss 2f
* n-wells at 0.07 fF/um2 and 0.45 fF/um of edge
* pair well about 20 um by 10 um
cnw_tail tail vss 41f
* cascode wells, each about 10 um by 8 um
cnw_c1 c1 vss 22f
cnw_c2 c2 vss 22f

.ends comparator
