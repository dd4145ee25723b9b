sabcap model blocks: small-signal elements of the core, tail currents and the limiter's transfer curve
.include @HEADER@
.include @NETLIST@
.param cx=3p

* gmin falls by 3 a step instead of 10, because the operating point with the integrator tails
* raised found a singular matrix in both gmin stepping and source stepping at slow_cold with the
* damping cell's Rs drawn twice as long
.option gminfactor=3

.include @PLANT@

* ac holds, open at dc so that the loops set the operating point
chold_s sensor hold_s 1
vhold_s hold_s 0 dc 0 ac 0
chold_2 n2 hold_2 1
vhold_2 hold_2 0 dc 0 ac 0
chold_l ref_lim hold_l 1
vhold_l hold_l 0 dc 0 ac 0

* forces for the limiter's transfer curve, each a 0.1 s conductance that is switched in after the
* operating point, because an operating point with the forces in place does not converge at slow_cold
vforce_s force_s 0 0
bforce_s sensor force_s i = 0.1*(v(sensor) - v(force_s))*u(time - 1u)
vforce_2 force_2 0 0
bforce_2 n2 force_2 i = 0.1*(v(n2) - v(force_2))*u(time - 1u)
vforce_l force_l sweep_l 0
bforce_l ref_lim force_l i = 0.1*(v(ref_lim) - v(force_l))*u(time - 1u)

* ref_lim rises 0.4 v from its operating point, then falls to 0.4 v below it, slowly enough to
* hold every node at its dc level
vsweep sweep_l 0 pwl(0 0 2u 0 42u 0.4 202u -0.4)

.control
set wr_singlescale
set wr_vecnames
op
let op_sensor = v(sensor)
let op_n2 = v(n2)
let op_ref_lim = v(ref_lim)
let op_ref = v(ref)
let i_a = i(vm_ta_a) + i(vm_tb_a)
let i_b = i(vm_ta_b) + i(vm_tb_b)
echo "op_sensor_v = $&op_sensor"
echo "op_n2_v = $&op_n2"
echo "op_ref_lim_v = $&op_ref_lim"
echo "op_ref_v = $&op_ref"
echo "tail_a_a = $&i_a"
echo "tail_b_a = $&i_b"

* sensor driven, n2 and ref_lim held
alter vhold_s ac = 1
ac dec 50 10 2meg
let y11_re = real(-i(vhold_s)/v(sensor))
let y11_im = imag(-i(vhold_s)/v(sensor))
let y21_re = real(-i(vhold_2)/v(sensor))
let y21_im = imag(-i(vhold_2)/v(sensor))
wrdata sensor_driven.txt y11_re y11_im y21_re y21_im

* ref_lim driven, sensor and n2 held
alter vhold_s ac = 0
alter vhold_l ac = 1
ac dec 50 10 2meg
let y1l_re = real(-i(vhold_s)/v(ref_lim))
let y1l_im = imag(-i(vhold_s)/v(ref_lim))
wrdata ref_lim_driven.txt y1l_re y1l_im

* n2 driven, sensor and ref_lim held
alter vhold_l ac = 0
alter vhold_2 ac = 1
ac dec 50 10 2meg
let y22_re = real(-i(vhold_2)/v(n2))
let y22_im = imag(-i(vhold_2)/v(n2))
let y12_re = real(-i(vhold_s)/v(n2))
let y12_im = imag(-i(vhold_s)/v(n2))
wrdata n2_driven.txt y22_re y22_im y12_re y12_im

* sensor driven with ref_lim free: the follower's transfer
alter vhold_2 ac = 0
alter chold_l = 1e-18
alter vhold_s ac = 1
ac dec 50 10 2meg
let h_re = real(v(ref_lim)/v(sensor))
let h_im = imag(v(ref_lim)/v(sensor))
wrdata follower.txt h_re h_im

* integrator tails raised by 2%: the residue of gm on the bias
alter chold_l = 1
let trim_a = 0.01*op1.i_a
let trim_b = 0.01*op1.i_b
set trim_a = $&trim_a
set trim_b = $&trim_b
alter itrim_ta_a dc = $trim_a
alter itrim_tb_a dc = $trim_a
alter itrim_ta_b dc = $trim_b
alter itrim_tb_b dc = $trim_b
op
let i_a = i(vm_ta_a) + i(vm_tb_a) + 2*$trim_a
let i_b = i(vm_ta_b) + i(vm_tb_b) + 2*$trim_b
echo "trimmed_tail_a_a = $&i_a"
echo "trimmed_tail_b_a = $&i_b"
alter vhold_s ac = 1
ac dec 50 10 2meg
let y21_re = real(-i(vhold_2)/v(sensor))
let y21_im = imag(-i(vhold_2)/v(sensor))
wrdata trimmed_sensor_driven.txt y21_re y21_im
alter vhold_s ac = 0
alter vhold_2 ac = 1
ac dec 50 10 2meg
let y12_re = real(-i(vhold_s)/v(n2))
let y12_im = imag(-i(vhold_s)/v(n2))
wrdata trimmed_n2_driven.txt y12_re y12_im

* limiter's transfer curve: sensor and n2 forced to their operating point, ref_lim swept
alter itrim_ta_a dc = 0
alter itrim_tb_a dc = 0
alter itrim_ta_b dc = 0
alter itrim_tb_b dc = 0
alter chold_s = 1e-18
alter chold_2 = 1e-18
alter chold_l = 1e-18
alter vforce_s dc = $&op1.op_sensor
alter vforce_2 dc = $&op1.op_n2
alter vforce_l dc = $&op1.op_ref_lim
tran 0.2u 202u 0 0.2u
let sweep = v(sweep_l)
let i_sensor = i(vforce_s)
wrdata limiter_curve.txt sweep i_sensor
rusage all
.endc
.end
