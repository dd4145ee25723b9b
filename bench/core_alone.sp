sabcap core alone: damping conductance against int_a's transconductance, ideal tails

vdd vdd 0 {vdd}

* tails as the bank feeds them, 0.25 uA a unit, and ref near its level at 27 C
ita_a vdd ta_a 2u
itb_a vdd tb_a 2u
ita_b vdd ta_b 2u
itb_b vdd tb_b 2u
ita_d vdd ta_d 2u
itb_d vdd tb_d 2u
it_lim vdd t_lim 0.75u
it_fol vdd t_fol 0.25u
vref ref 0 0.35

xcore sensor n2 ref ref_lim ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol vdd 0 core

* ac holds: open at dc, so the loop sets the operating point
chold_s sensor hold_s 1
vhold_s hold_s 0 dc 0 ac 0
chold_2 n2 hold_2 1
vhold_2 hold_2 0 dc 0 ac 0
chold_l ref_lim hold_l 1
vhold_l hold_l 0 dc 0 ac 0

.control
op
let v_lim_off = abs(v(ref_lim) - v(sensor))

* sensor driven, n2 and ref_lim held
alter vhold_s ac = 1
ac lin 1 10 10
let y_node = real(-i(vhold_s))

* ref_lim driven: the limiter alone
alter vhold_s ac = 0
alter vhold_l ac = 1
ac lin 1 10 10
let g_lim = -real(i(vhold_s))

* n2 driven: int_a into the held sensor node
alter vhold_l ac = 0
alter vhold_2 ac = 1
ac lin 1 10 10
let gm_a = real(i(vhold_s))

let g_damp = ac1.y_node + ac2.g_lim
if op1.v_lim_off > 2e-3
  let off_mv = 1000*op1.v_lim_off
  echo "core_alone: ref_lim sits $&off_mv mV off the sensor node, no figure"
  quit 1
end
if abs(gm_a) < 1e-6 | g_damp < 1e-6
  echo "core_alone: a transconductance under 1 uS, no figure"
  quit 1
end
let gm_a_us = 1e6*gm_a
let g_damp_us = 1e6*g_damp
let match = 100*(g_damp/abs(gm_a) - 1)
echo "gm_a_us = $&gm_a_us"
echo "g_damp_us = $&g_damp_us"
echo "damping_match_pct = $&match"
.endc
.end
