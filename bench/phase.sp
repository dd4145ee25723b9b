sabcap phase: net excess phase of int_a and int_b at the oscillation frequency
.param cx=3p

vdd vdd 0 {vdd}

* bias, bank and core
xbias pbias vdd 0 bias
xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp ref vdd mirror_bank
xcore sensor n2 ref ref_lim ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol vdd 0 core

* reference level as at the top level
xref ref 0 reference

* comparator tails, loaded by diodes
xnfcmp t_fcmp t_fcmp 0 0 sg13_lv_nmos w=1u l=2u
xncmp t_cmp t_cmp 0 0 sg13_lv_nmos w=1u l=2u

* sensor
rx sensor sensor_cap 500
cx sensor_cap 0 {cx}

* holds are 0 v sources behind 1 f, open at dc so the loop sets the operating point;
* each drive has a 10 kohm source resistance and its node's hold is opened while it drives
chold_s sensor hold_s 1
vhold_s hold_s 0 0
cdrive_s sensor drive_s 1
rsrc_s drive_s src_s 10k
vsrc_s src_s 0 dc 0 ac 0
chold_2 n2 hold_2 1
vhold_2 hold_2 0 0
cdrive_2 n2 drive_2 1
rsrc_2 drive_2 src_2 10k
vsrc_2 src_2 0 dc 0 ac 0

.control
op

* node capacitances and gm at 500 khz, for the oscillation frequency
alter chold_s = 1e-18
alter vsrc_s ac = 1
ac lin 1 500k 500k
let gm_b = mag(i(vhold_2)/v(sensor))
let c1 = imag(-i(vsrc_s)/v(sensor))/(2*pi*500e3)
alter chold_s = 1
alter vsrc_s ac = 0
alter chold_2 = 1e-18
alter vsrc_2 ac = 1
ac lin 1 500k 500k
let gm_a = mag(i(vhold_s)/v(n2))
let c2 = imag(-i(vsrc_2)/v(n2))/(2*pi*500e3)
let f0 = sqrt(ac1.gm_b*gm_a/(ac1.c1*c2))/(2*pi)
echo "f0: $&f0 c1 $&ac1.c1 c2 $&c2 gm_a $&gm_a gm_b $&ac1.gm_b"

* int_a: n2 driven, sensor held; its ideal transconductance has no phase
ac lin 1 $&f0 $&f0
let ph_a = 1000*ph(i(vhold_s)/v(n2))

* int_b: sensor driven, n2 held; its ideal transconductance is inverted
alter chold_2 = 1
alter vsrc_2 ac = 0
alter chold_s = 1e-18
alter vsrc_s ac = 1
ac lin 1 $&ac2.f0 $&ac2.f0
let ph_b = 1000*ph(-i(vhold_2)/v(sensor))

if ac2.f0 > 100e3 & ac2.f0 < 2e6
  let mag_a = abs(ac3.ph_a)
  let mag_b = abs(ph_b)
  echo "int_a_phase_signed_mrad = $&ac3.ph_a"
  echo "int_b_phase_signed_mrad = $&ph_b"
  echo "int_a_phase_mrad = $&mag_a"
  echo "int_b_phase_mrad = $&mag_b"
end
.endc
.end
