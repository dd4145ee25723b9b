.subckt ota_degen inp inn out tail_a tail_b vdd vss

* input pair, each device in its own n-well tied to its source
xp1 da inp tail_a tail_a sg13_lv_pmos w=48u l=0.25u ng=8 ; gm/id 28 at 2 uA, gm0 Rs near 9
xp2 db inn tail_b tail_b sg13_lv_pmos w=48u l=0.25u ng=8
xrs tail_a tail_b vss rppd w=1u l=661.2u b=0 ; 170 kohm, 24 segments of 27.55 um; e follows this Rs against Rb in bias (24 against 11 segments of the same unit)

* phase lead across Rs
* the lead cancels most of the mirror lag at f0 together with the bank's tail capacitance;
* it is sized to leave a small net lag at every corner, because a lead costs dynamic e.
* two square halves in anti-parallel, so that each tail carries one top and one bottom plate;
* lead is the side of each (layout/ota_degen.py LEAD), and two of 2.92 um hold the 26.5 fF of
* the single 4.15 um cap they replace within 0.1%
.param lead=2.92u
xcl1 tail_a tail_b cap_cmim w={lead} l={lead}
xcl2 tail_b tail_a cap_cmim w={lead} l={lead}

* nmos loads, self-cascoded
* the upper device holds the lower one near 0.1 V, because a plain load at 2 uA gave only
* 2 Mohm at the output
xn1b ma da sa vss sg13_lv_nmos w=1u l=0.5u
xn1t da da ma vss sg13_lv_nmos w=12u l=0.4u ng=2 ; weak inversion, small gate for a pole above 30 MHz
xr1 sa vss vss rppd w=1u l=193.9u b=0 ; 0.1 V of degeneration, 7 segments of 27.7 um
xn2b mb db sb vss sg13_lv_nmos w=1u l=0.5u
xn2t db db mb vss sg13_lv_nmos w=12u l=0.4u ng=2
xr2 sb vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

* nmos mirrors
xn3b mc da sc vss sg13_lv_nmos w=1u l=0.5u
xn3t out da mc vss sg13_lv_nmos w=12u l=0.4u ng=2
xr3 sc vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um
xn4b md db sd vss sg13_lv_nmos w=1u l=0.5u
xn4t dp db md vss sg13_lv_nmos w=12u l=0.4u ng=2
xr4 sd vss vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

* pmos mirror, self-cascoded
xp5b me dp pe vdd sg13_lv_pmos w=0.5u l=0.5u
xp5t dp dp me vdd sg13_lv_pmos w=3u l=1u ; long, for output resistance at n2
xr5 vdd pe vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um
xp6b mf dp pf vdd sg13_lv_pmos w=0.5u l=0.5u
xp6t out dp mf vdd sg13_lv_pmos w=3u l=1u
xr6 vdd pf vss rppd w=1u l=193.9u b=0 ; 7 segments of 27.7 um

.ends ota_degen
