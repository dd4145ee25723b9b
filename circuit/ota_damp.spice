.subckt ota_damp inp inn out tail_a tail_b vdd vss

* input pair, each device in its own n-well tied to its source
xp1 da inp tail_a tail_a sg13_lv_pmos w=48u l=0.25u ng=8 ; gm/id 28 at 2 uA, gm0 Rs near 9
xp2 db inn tail_b tail_b sg13_lv_pmos w=48u l=0.25u ng=8
xrs tail_a tail_b vss rppd w=1u l=661.2u b=0 ; 24 segments of 27.55 um, as in ota_degen, so the damping gm equals the integrators'

* the same lead as ota_degen, so the damping gm has the integrators' phase
xcl tail_a tail_b cap_cmim w=4.15u l=4.15u

* nmos loads, self-cascoded
* the lower devices have 16 times the integrators' area, because their dvt moves e one for one;
* the slower mirror only adds a little susceptance at the sensor node
xn1b ma da sa vss sg13_lv_nmos w=4u l=2u ; 1.4 mV of dvt
xn1t da da ma vss sg13_lv_nmos w=12u l=0.4u ng=2
xr1 sa vss vss rppd w=1u l=193.9u b=0 ; 0.1 V of degeneration, 7 segments of 27.7 um
xn2b mb db sb vss sg13_lv_nmos w=4u l=2u
xn2t db db mb vss sg13_lv_nmos w=12u l=0.4u ng=2
xr2 sb vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

* nmos mirrors
xn3b mc da sc vss sg13_lv_nmos w=4u l=2u
xn3t out da mc vss sg13_lv_nmos w=12u l=0.4u ng=2
xr3 sc vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um
xn4b md db sd vss sg13_lv_nmos w=4u l=2u
xn4t dp db md vss sg13_lv_nmos w=12u l=0.4u ng=2
xr4 sd vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

* pmos mirror, self-cascoded
xp5b me dp pe vdd sg13_lv_pmos w=1u l=1u ; 2.2 mV of dvt
xp5t dp dp me vdd sg13_lv_pmos w=3u l=1u
xr5 vdd pe vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um
xp6b mf dp pf vdd sg13_lv_pmos w=1u l=1u
xp6t out dp mf vdd sg13_lv_pmos w=3u l=1u
xr6 vdd pf vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

.ends ota_damp
