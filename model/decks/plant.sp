* the top level of circuit/sabcap.spice with its nodes open to the benches, the sensor on rx and cx,
* and each integrator tail through a 0 v meter beside a trim source

vdd vdd 0 {vdd}

* bias and currents
xbias pbias vdd 0 bias
xbank pbias ta_a_bank tb_a_bank ta_b_bank tb_b_bank ta_d tb_d t_lim t_fol t_fcmp t_cmp ref vdd mirror_bank
vm_ta_a ta_a_bank ta_a 0
vm_tb_a tb_a_bank tb_a 0
vm_ta_b ta_b_bank ta_b 0
vm_tb_b tb_b_bank tb_b 0
itrim_ta_a 0 ta_a 0
itrim_tb_a 0 tb_a 0
itrim_ta_b 0 ta_b 0
itrim_tb_b 0 tb_b 0

* oscillator
xcore sensor n2 ref ref_lim ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol vdd 0 core

* squarer and its reference
xfcmp n2 cref t_fcmp vdd 0 follower
xcmp n2 cref out t_cmp vdd 0 comparator

* ptat reference level
xref ref 0 reference

* start-up ties, open once the timer has run
xhold sensor ref_lim n2 cref pbias vdd 0 hold

* estimated wire loads, as at the top level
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

* sensor
rx sensor sensor_cap 500
cx sensor_cap 0 {cx}
