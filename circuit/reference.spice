.subckt reference ref vss

* ref is the bank's four units into rppd, so it is ptat times a resistor ratio
* straight segments joined in metal, because a bent rppd does not survive lvs
xr1 ref r12 vss rppd w=1u l=426.25u b=0 ; 4 x 426.25 um, 440 kohm and 0.44 V at 1 uA and 27 C, high enough that the pairs of ota_degen keep 100 mV at sf_cold
xr2 r12 r23 vss rppd w=1u l=426.25u b=0
xr3 r23 r34 vss rppd w=1u l=426.25u b=0
xr4 r34 vss vss rppd w=1u l=426.25u b=0

* 10 pF in two MIM units under the 5625 um2 unit limit; the pole near 45 kHz holds ref still at f0
xc1 ref vss cap_cmim w=56.5u l=56.5u
xc2 ref vss cap_cmim w=56.5u l=56.5u

* estimated wire loads
cw_r12 r12 vss 3f
cw_r23 r23 vss 3f
cw_r34 r34 vss 3f

.ends reference
