.subckt ota_limiter inp inn out tail vdd vss

* input pair in one n-well tied to tail; the tail device is the bank's, so nine in all
xp1 da inp tail tail sg13_lv_pmos w=40u l=1u ng=8 ; weak inversion at 0.375 uA, 0.35 mV of dvt
xp2 db inn tail tail sg13_lv_pmos w=40u l=1u ng=8

* nmos loads and mirrors
xn1 da da sa vss sg13_lv_nmos w=2u l=2u ; 4 um2 and a short L, because a slower mirror loses its gm at f0
xr1 sa vss vss rppd w=0.5u l=524u b=0 ; 0.1 V of degeneration at 0.375 uA, 8 segments of 65.5 um
xn2 db db sb vss sg13_lv_nmos w=2u l=2u
xr2 sb vss vss rppd w=0.5u l=524u b=0 ; 8 segments of 65.5 um
xn3 out da sc vss sg13_lv_nmos w=2u l=2u
xr3 sc vss vss rppd w=0.5u l=524u b=0 ; 8 segments of 65.5 um
xn4 dp db sd vss sg13_lv_nmos w=2u l=2u
xr4 sd vss vss rppd w=0.5u l=524u b=0 ; 8 segments of 65.5 um

* pmos mirror
xp5 dp dp pe vdd sg13_lv_pmos w=1u l=2u
xr5 vdd pe vss rppd w=0.5u l=524u b=0 ; 8 segments of 65.5 um
xp6 out dp pf vdd sg13_lv_pmos w=1u l=2u
xr6 vdd pf vss rppd w=0.5u l=524u b=0 ; 8 segments of 65.5 um

.ends ota_limiter
