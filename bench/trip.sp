sabcap trip: comparator trip points against the dc mean of n2
.param cx=2p
.include circuit/core.spice

vdd vdd 0 {vdd}

* whole circuit as in sabcap, with an offset source at the comparator input
xbias pbias vdd 0 bias
xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp ref vdd mirror_bank
xcore sensor n2 ref ref_lim ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol vdd 0 core

* reference level as at the top level
xref ref 0 reference

* sensor
rx sensor sensor_cap 500
cx sensor_cap 0 {cx}

xfcmp n2 cref t_fcmp vdd 0 follower
vshift inp n2 dc 0
xcmp inp cref out t_cmp vdd 0 comparator
xload out_buf out vdd 0 sg13g2_buf_1

* just past each trip point the latch's old state is gone and the new one is far off, so
* newton needs far more than the default 100 iterations there. 500 still left 2 of 64 samples
* at slow_cold without a point, and the bench's own reltol of 1e-5 left 3
.option itl2=2000

.control
* a failed operating point must end the run. ngspice would otherwise fall back to a 10 us
* transient and keep its last values, which leave the followers still slewing

* the gate input draws no current, so the shift moves no other node
dc vshift -40m 40m 0.05m
meas dc trip_up when v(out)=0.6 rise=1
dc vshift 40m -40m -0.05m
meas dc trip_down when v(out)=0.6 fall=1

* followers on their inputs at every point
let cref_error_up = vecmax(abs(dc1.v(cref) - dc1.v(n2)))
let cref_error_down = vecmax(abs(dc2.v(cref) - dc2.v(n2)))
let ref_lim_error_up = vecmax(abs(dc1.v(ref_lim) - dc1.v(sensor)))
let ref_lim_error_down = vecmax(abs(dc2.v(ref_lim) - dc2.v(sensor)))
let worst_error = max(max(cref_error_up, cref_error_down), max(ref_lim_error_up, ref_lim_error_down))
if worst_error > 5e-3
  echo "trip: a follower is off its input, no figures"
  quit 1
end
let up_mv = 1000*dc1.trip_up
let down_mv = 1000*dc2.trip_down
let distance = abs(up_mv)
if abs(down_mv) > distance
  let distance = abs(down_mv)
end
let width = up_mv - down_mv
echo "trip_distance_mv = $&distance"
echo "hysteresis_mv = $&width"
.endc
.end
