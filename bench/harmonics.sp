sabcap harmonics: the chain with each cell's current into the sensor node and n2 on its own source
.param cx=3p
.param ramp=10u
.param tstop=280u

* supplies, analog one ramped from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 {dvdd}

* sensor: bench capacitor with its series resistance
rx sensor_cap sensor_x 500
cx sensor_x 0 {cx}

* bias and currents
xbias pbias vdd 0 bias
xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp ref vdd mirror_bank

* core from its cells; every source runs from the cell's pin into the node
* the cells are their own extractions with fingers joined, so f0 sits within 1% of the chain's and
* the swing 6% under it (typ with 3 pF and sf_cold with 4 pF)
xint_b ref s_bin n2_bout ta_b tb_b vdd 0 ota_degen
xint_a n2_ain ref s_aout ta_a tb_a vdd 0 ota_degen
xdamp ref s_din s_dout ta_d tb_d vdd 0 ota_degen
xlim s_lin ref_lim_lin s_lout t_lim vdd 0 ota_limiter
xfol s_fin ref_lim t_fol vdd 0 follower
xc2 n2_c2 0 cap_cmim w=40u l=40u

vs_bin s_bin sensor 0
vs_aout s_aout sensor 0
vs_din s_din sensor 0
vs_dout s_dout sensor 0
vs_lin s_lin sensor 0
vs_lout s_lout sensor 0
vs_fin s_fin sensor 0
vs_cap sensor_cap sensor 0
vn_bout n2_bout n2 0
vn_ain n2_ain n2 0
vn_c2 n2_c2 n2 0
vl_lin ref_lim_lin ref_lim 0

* the core's own wiring: the extracted core's capacitors on each node less those of the cells'
* own extractions
cw_sensor sensor 0 72f
cw_n2 n2 0 26f
cw_ref_lim ref_lim 0 28f

* squarer, reference and ties as at the top level
xfcmp n2_fcmp cref t_fcmp vdd 0 follower
xcmp n2_cmp cref out t_cmp vdd 0 comparator
xref ref 0 reference
xhold s_hold ref_lim n2_hold cref pbias vdd 0 hold
vs_hold s_hold sensor 0
vn_fcmp n2_fcmp n2 0
vn_cmp n2_cmp n2 0
vn_hold n2_hold n2 0

* estimated wire loads of the top level
cw_ref ref 0 20f
cw_cref cref 0 5f
cw_out out 0 5f
cw_pbias pbias 0 10f
cw_ta_a ta_a 0 10f
cw_tb_a tb_a 0 10f
cw_ta_b ta_b 0 10f
cw_tb_b tb_b 0 10f
cw_ta_d ta_d 0 10f
cw_tb_d tb_d 0 10f
cw_t_lim t_lim 0 10f
cw_t_fol t_fol 0 10f
cw_t_fcmp t_fcmp 0 10f
cw_t_cmp t_cmp 0 10f

* counter input load
xload osc_buf out dvdd 0 sg13g2_buf_1

* trap rings in every capacitor current, point to point, at the comparator's edges, so the
* currents are integrated with gear
.option method=gear
.tran 20n {tstop} 0 20n

.control
run
wrdata harmonics_nodes.txt v(sensor) v(n2) v(ref_lim) v(t_lim) v(ref) v(xhold.tie)
wrdata harmonics_sensor.txt i(vs_bin) i(vs_aout) i(vs_din) i(vs_dout) i(vs_lin) i(vs_lout) i(vs_fin) i(vs_hold) i(vs_cap)
wrdata harmonics_n2.txt i(vn_bout) i(vn_ain) i(vn_c2) i(vn_fcmp) i(vn_cmp) i(vn_hold) i(vl_lin)
wrdata harmonics_levels.txt v(vdd) v(ta_a) v(tb_a) v(xint_a.da) v(xint_a.db) v(xint_a.mc) v(xint_a.mf) v(ta_b) v(tb_b) v(xint_b.da) v(xint_b.db) v(xint_b.mc) v(xint_b.mf) v(ta_d) v(tb_d) v(xdamp.da) v(xdamp.db) v(xdamp.mc) v(xdamp.mf)
.endc
.end
