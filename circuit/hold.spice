.subckt hold sensor ref_lim n2 cref pbias vdd vss

* timer
* the delay counts from the start of the bias, not of the supply, so a 1 ms ramp can see the
* ties let go before ref has risen. A supply dip that stops the bias leaves the timer node
* charged (it drains only through the stack's drain-well diode), so the ties stay open on return.
xs1 s1 pbias vdd vdd sg13_lv_pmos w=0.5u l=10u ; 8 x 10 um, 1/30 of a bank unit
xs2 s2 pbias s1 vdd sg13_lv_pmos w=0.5u l=10u
xs3 s3 pbias s2 vdd sg13_lv_pmos w=0.5u l=10u
xs4 s4 pbias s3 vdd sg13_lv_pmos w=0.5u l=10u
xs5 s5 pbias s4 vdd sg13_lv_pmos w=0.5u l=10u
xs6 s6 pbias s5 vdd sg13_lv_pmos w=0.5u l=10u
xs7 s7 pbias s6 vdd sg13_lv_pmos w=0.5u l=10u
xs8 timer pbias s7 vdd sg13_lv_pmos w=0.5u l=10u
xct timer vss cap_cmim w=20u l=20u ; 0.6 pF, trips 20 to 45 us after the bias starts

* threshold
* long first stage, because its input crosses the trip point over a few us
xi1p armed timer vdd vdd sg13_lv_pmos w=0.5u l=10u
xi1n armed timer vss vss sg13_lv_nmos w=0.5u l=10u
xi2p release armed vdd vdd sg13_lv_pmos w=0.5u l=1u
xi2n release armed vss vss sg13_lv_nmos w=0.5u l=1u
xi3p tie release vdd vdd sg13_lv_pmos w=0.5u l=1u
xi3n tie release vss vss sg13_lv_nmos w=0.5u l=1u

* ties
* released, the gates sit at vss and both sides near ref (0.24 V or more), so each switch is
* held at negative vgs and leaks far less than at zero bias, 85 C included
xtl sensor tie ref_lim vss sg13_lv_nmos w=1u l=0.5u
xtc n2 tie cref vss sg13_lv_nmos w=1u l=0.5u

* estimated wire loads
cw_timer timer vss 2f
cw_armed armed vss 2f
cw_release release vss 2f
cw_tie tie vss 3f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_s4 s4 vss 1f
cw_s5 s5 vss 1f
cw_s6 s6 vss 1f
cw_s7 s7 vss 1f

.ends hold
