sabcap conductance: limiter gm against the damping side of the sensor node
.param cx=3p

vdd vdd 0 {vdd}

* bias, bank and core
xbias pbias vdd 0 bias
xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp ref vdd mirror_bank
xcore sensor n2 ref ref_lim ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol vdd 0 core

* reference level as at the top level
xref ref 0 reference

* comparator tails, loaded by diodes so the bank units stay in saturation
xnfcmp t_fcmp t_fcmp 0 0 sg13_lv_nmos w=1u l=2u
xncmp t_cmp t_cmp 0 0 sg13_lv_nmos w=1u l=2u

* sensor
rx sensor sensor_cap 500
cx sensor_cap 0 {cx}

* ac holds: open at dc, so the loop sets the operating point
chold_s sensor hold_s 1
vhold_s hold_s 0 dc 0 ac 0
chold_2 n2 hold_2 1
vhold_2 hold_2 0 dc 0 ac 0
chold_l ref_lim hold_l 1
vhold_l hold_l 0 dc 0 ac 0

.control
* ngspice's own sparse solver for these AC runs, because KLU found no operating point in one
* mismatch sample of the drawn core where the sparse solver finds it
option sparse
op
let v_lim_off = abs(v(ref_lim) - v(sensor))

* node 1 driven, n2 and ref_lim held: every conductance on the sensor node, limiter included
alter vhold_s ac = 1
ac lin 1 10 10
let y_node = real(-i(vhold_s))

* ref_lim driven, sensor and n2 held: the limiter alone
alter vhold_s ac = 0
alter vhold_l ac = 1
ac lin 1 10 10
let g_lim = -real(i(vhold_s))

* damping side: damping gm plus the output conductances of int_a, damping and limiter
let g_damp = ac1.y_node + g_lim
if op1.v_lim_off > 2e-3
  let off_mv = 1000*op1.v_lim_off
  echo "no figure: ref_lim sits $&off_mv mV off the sensor node at the operating point"
else
  if g_lim > 1e-6 & g_damp > 1e-6
    let eps = 100*(g_lim/g_damp - 1)
    let g_lim_us = 1e6*g_lim
    let g_damp_us = 1e6*g_damp
    echo "g_lim_us = $&g_lim_us"
    echo "g_damp_us = $&g_damp_us"
    echo "epsilon_pct = $&eps"
  end
end
.endc
.end
