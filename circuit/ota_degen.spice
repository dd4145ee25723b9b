.subckt ota_degen inp inn out tail_a tail_b vdd vss

* input pair, each device in its own n-well tied to its source
xp1 da inp tail_a tail_a sg13_lv_pmos w=48u l=0.25u ng=8 ; gm/id 28 at 2 uA, gm0 Rs near 9
xp2 db inn tail_b tail_b sg13_lv_pmos w=48u l=0.25u ng=8
xrs tail_a tail_b vss rppd w=1u l=666.24u b=0 ; 172 kohm, 24 segments of 27.76 um; e follows this Rs against Rb in bias (17 segments of 25.93 um), and the segment length sets e between the limiter's tail steps

* phase lead across Rs
* the lead cancels the mirror lag at f0 together with the tails' own capacitance; it is sized to
* put the integrators' excess phase midway between slow_cold (leading) and fast_hot (lagging),
* because a lead costs dynamic e at slow_cold and a lag adds it at fast_hot
* two square halves in anti-parallel, so that each tail carries one top and one bottom plate;
* lead is the side of each (layout/ota_degen.py LEAD), about 48 fF in all
.param lead=3.84u
xcl1 tail_a tail_b cap_cmim w={lead} l={lead}
xcl2 tail_b tail_a cap_cmim w={lead} l={lead}

* nmos loads, self-cascoded
* the upper device holds the lower one near 0.1 V, because a plain load at 2 uA gave only
* 2 Mohm at the output
xn1b ma da sa vss sg13_lv_nmos w=1.4u l=1u ; 1.4 um2 for matching, as large as the lead can still cancel
xn1t da da ma vss sg13_lv_nmos w=12u l=0.8u ng=2 ; weak inversion; 0.8 um halves the loss at n2 and node 1 that 0.4 um gave
xr1 sa vss vss rppd w=1u l=193.9u b=0 ; 0.1 V of degeneration, 7 segments of 27.7 um
xn2b mb db sb vss sg13_lv_nmos w=1.4u l=1u
xn2t db db mb vss sg13_lv_nmos w=12u l=0.8u ng=2
xr2 sb vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

* nmos mirrors
xn3b mc da sc vss sg13_lv_nmos w=1.4u l=1u
xn3t out da mc vss sg13_lv_nmos w=12u l=0.8u ng=2
xr3 sc vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um
xn4b md db sd vss sg13_lv_nmos w=1.4u l=1u
xn4t dp db md vss sg13_lv_nmos w=12u l=0.8u ng=2
xr4 sd vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

* pmos mirror, self-cascoded
xp5b me dp pe vdd sg13_lv_pmos w=1u l=1u ; 1 um2 for matching
xp5t dp dp me vdd sg13_lv_pmos w=3u l=1u ; long, for output resistance at n2
xr5 vdd pe vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um
xp6b mf dp pf vdd sg13_lv_pmos w=1u l=1u
xp6t out dp mf vdd sg13_lv_pmos w=3u l=1u
xr6 vdd pf vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

.ends ota_degen
