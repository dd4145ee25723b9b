.subckt sabcap sensor out vdd vss

* bias and currents
xbias pbias vdd vss bias
xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp ref vdd mirror_bank

* oscillator
xcore sensor n2 ref ref_lim ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol vdd vss core

* squarer, referred to the slow mean of n2
xfcmp n2 cref t_fcmp vdd vss follower
xcmp n2 cref out t_cmp vdd vss comparator

* ptat reference level
xref ref vss reference

* followers tied to their inputs until ref has settled
xhold sensor ref_lim n2 cref pbias vdd vss hold

* estimated wire loads
cw_ref ref vss 20f
cw_cref cref vss 5f
cw_out out vss 5f
cw_pbias pbias vss 10f
cw_ta_a ta_a vss 10f
cw_tb_a tb_a vss 10f
cw_ta_b ta_b vss 10f
cw_tb_b tb_b vss 10f
cw_ta_d ta_d vss 10f
cw_tb_d tb_d vss 10f
cw_t_lim t_lim vss 10f
cw_t_fol t_fol vss 10f
cw_t_fcmp t_fcmp vss 10f
cw_t_cmp t_cmp vss 10f

.ends sabcap
