sabcap dynamic: net conductance of the sensor node at the oscillation frequency
.param cx=4p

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

* test current into the sensor node
iinj 0 sensor dc 0 ac 0

* holds for the damping conductance, opened for the loop run
chold_s sensor hold_s 1
vhold_s hold_s 0 dc 0 ac 0
chold_2 n2 hold_2 1
vhold_2 hold_2 0 dc 0 ac 0
chold_l ref_lim hold_l 1
vhold_l hold_l 0 dc 0 ac 0

* thermal voltage at the run's temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)
rut ut 0 1meg

.control
* ngspice's own sparse solver for these AC runs, because KLU found no operating point in one
* mismatch sample of the drawn core where the sparse solver finds it
option sparse
op
let v_sensor = v(sensor)
let v_n2 = v(n2)
let v_lim_off = abs(v(ref_lim) - v(sensor))
let v_tail = vector(9)
let v_tail[0] = v(ta_a)
let v_tail[1] = v(tb_a)
let v_tail[2] = v(ta_b)
let v_tail[3] = v(tb_b)
let v_tail[4] = v(ta_d)
let v_tail[5] = v(tb_d)
let v_tail[6] = v(t_lim)
let v_tail[7] = v(t_fol)
let v_tail[8] = v(ref)
let v_supply = v(vdd)
let v_t = v(ut)

* damping side at low frequency, as the conductance bench takes it
alter vhold_s ac = 1
ac lin 1 10 10
let y_node = real(-i(vhold_s))
alter vhold_s ac = 0
alter vhold_l ac = 1
ac lin 1 10 10
let g_lim = -real(i(vhold_s))
let g_damp = ac1.y_node + g_lim

* every loop closed, sensor node driven by a current
alter vhold_l ac = 0
alter chold_s = 1e-18
alter chold_2 = 1e-18
alter chold_l = 1e-18
alter iinj ac = 1
ac lin 1301 200k 1.5meg
let y = 1/v(sensor)
let y_im = imag(y)
let points = length(y_im)

* first crossing of the imaginary part from negative to positive
let found = 0
let f_zero = 0
let g_net = 0
let gain_n2 = 0
let k = 0
while k < points - 1
  if found = 0
    if y_im[k] < 0 & y_im[k+1] >= 0
      let t = -y_im[k]/(y_im[k+1] - y_im[k])
      let f_zero = real(frequency[k]) + t*(real(frequency[k+1]) - real(frequency[k]))
      let g_net = real(y[k]) + t*(real(y[k+1]) - real(y[k]))
      let found = 1
    end
  end
  let k = k + 1
end

if op1.v_lim_off > 2e-3
  let off_mv = 1000*op1.v_lim_off
  echo "no figure: ref_lim sits $&off_mv mV off the sensor node at the operating point"
else
  if found = 0 | ac2.g_damp < 1e-6
    echo "no figure: the imaginary part of the sensor-node admittance has no zero crossing from 200 kHz to 1.5 MHz"
  else
    * headroom at the predicted amplitude, n of 1.25 assumed
    ac lin 1 $&f_zero $&f_zero
    let eps_dyn = -100*ac3.g_net/ac2.g_damp
    let swing_pp = 0
    if eps_dyn > 0
      let swing_pp = 8*1.25*op1.v_t*sqrt(eps_dyn/100)
    end
    let scale = swing_pp/(2*mag(v(sensor)))
    let n2_low = op1.v_n2 - scale*mag(v(n2))
    let tail_amp = vector(9)
    let tail_amp[0] = mag(v(ta_a))
    let tail_amp[1] = mag(v(tb_a))
    let tail_amp[2] = mag(v(ta_b))
    let tail_amp[3] = mag(v(tb_b))
    let tail_amp[4] = mag(v(ta_d))
    let tail_amp[5] = mag(v(tb_d))
    let tail_amp[6] = mag(v(t_lim))
    let tail_amp[7] = mag(v(t_fol))
    let tail_amp[8] = mag(v(ref))
    let tail_high = op1.v_tail + scale*tail_amp
    let int_a_tail = tail_high[0]
    let vsd_min = op1.v_supply - vecmax(tail_high)
    let f_khz = ac3.f_zero/1000
    let swing_mvpp = 1000*swing_pp
    let g_damp_us = 1e6*ac2.g_damp
    let g_net_us = 1e6*ac3.g_net
    echo "dynamic_f0_khz = $&f_khz"
    echo "dynamic_g_net_us = $&g_net_us"
    echo "dynamic_g_damp_us = $&g_damp_us"
    echo "dynamic_swing_mvpp = $&swing_mvpp"
    echo "n2_low_v = $&n2_low"
    echo "int_a_tail_high_v = $&int_a_tail"
    echo "bank_vsd_min_v = $&vsd_min"
    echo "dynamic_epsilon_pct = $&eps_dyn"
  end
end
.endc
.end
