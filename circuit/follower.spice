.subckt follower inp out tail vdd vss

* input pair in a shared n-well on vdd
* a well on tail coupled half the input swing into out through the gate-to-well capacitance,
* in phase with the sensor node, which costs dynamic e
xm1 da inp tail vdd sg13_lv_pmos w=20u l=4u ng=4 ; gm/id 28 at 0.125 uA, 0.25 mV sigma
xm2 db out tail vdd sg13_lv_pmos w=20u l=4u ng=4

* 4:1 nmos mirrors, self-cascoded
* the upper device holds the long device's drain near 0.1 V in every branch, because the pd
* branch sits 0.4 V above da and a plain mirror gave 2.7 mV of systematic offset
* the mirrors run in weak inversion, so their dvt counts one for one at the input
xm3a da da sa vss sg13_lv_nmos w=48u l=4u ng=8 ; upper, 60x the lower w/l, halved with the six-high stack
xm3b sa da m3b vss sg13_lv_nmos w=12u l=10u ng=8 ; six in series for twice the area and a lower gm/id
xm3c m3b da m3c vss sg13_lv_nmos w=12u l=10u ng=8
xm3d m3c da m3d vss sg13_lv_nmos w=12u l=10u ng=8
xm3e m3d da m3e vss sg13_lv_nmos w=12u l=10u ng=8
xm3f m3e da m3f vss sg13_lv_nmos w=12u l=10u ng=8
xm3g m3f da vss vss sg13_lv_nmos w=12u l=10u ng=8
xm4a out da s4 vss sg13_lv_nmos w=12u l=4u ng=2
xm4b s4 da m4b vss sg13_lv_nmos w=3u l=10u ng=2 ; quarter of da, sets gm/4
xm4c m4b da m4c vss sg13_lv_nmos w=3u l=10u ng=2
xm4d m4c da m4d vss sg13_lv_nmos w=3u l=10u ng=2
xm4e m4d da m4e vss sg13_lv_nmos w=3u l=10u ng=2
xm4f m4e da m4f vss sg13_lv_nmos w=3u l=10u ng=2
xm4g m4f da vss vss sg13_lv_nmos w=3u l=10u ng=2
xm5a db db sb vss sg13_lv_nmos w=48u l=4u ng=8
xm5b sb db m5b vss sg13_lv_nmos w=12u l=10u ng=8
xm5c m5b db m5c vss sg13_lv_nmos w=12u l=10u ng=8
xm5d m5c db m5d vss sg13_lv_nmos w=12u l=10u ng=8
xm5e m5d db m5e vss sg13_lv_nmos w=12u l=10u ng=8
xm5f m5e db m5f vss sg13_lv_nmos w=12u l=10u ng=8
xm5g m5f db vss vss sg13_lv_nmos w=12u l=10u ng=8
xm6a pd db s6 vss sg13_lv_nmos w=12u l=4u ng=2
xm6b s6 db m6b vss sg13_lv_nmos w=3u l=10u ng=2
xm6c m6b db m6c vss sg13_lv_nmos w=3u l=10u ng=2
xm6d m6c db m6d vss sg13_lv_nmos w=3u l=10u ng=2
xm6e m6d db m6e vss sg13_lv_nmos w=3u l=10u ng=2
xm6f m6e db m6f vss sg13_lv_nmos w=3u l=10u ng=2
xm6g m6f db vss vss sg13_lv_nmos w=3u l=10u ng=2

* pmos mirror to the output, self-cascoded
xm7a pd pd s7 vdd sg13_lv_pmos w=16u l=4u ng=4 ; upper, 60x the lower w/l, doubled with it
xm7b s7 pd m7b vdd sg13_lv_pmos w=2u l=10u ; 31 nA, w doubled for a 0.28 mV pair sigma
xm7c m7b pd m7c vdd sg13_lv_pmos w=2u l=10u
xm7d m7c pd vdd vdd sg13_lv_pmos w=2u l=10u
xm8a out pd s8 vdd sg13_lv_pmos w=16u l=4u ng=4
xm8b s8 pd m8b vdd sg13_lv_pmos w=2u l=10u
xm8c m8b pd m8c vdd sg13_lv_pmos w=2u l=10u
xm8d m8c pd vdd vdd sg13_lv_pmos w=2u l=10u

* load, 11.5 pF at typ and 10.4 pF at bcs
xc1 out vss cap_cmim w=62u l=62u
xc2 out vss cap_cmim w=62u l=62u

.ends follower
