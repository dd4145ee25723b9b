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

.option reltol=1e-5

.control
* the gate input draws no current, so the shift moves no other node
dc vshift -40m 40m 0.05m
meas dc trip_up when v(out)=0.6 rise=1
dc vshift 40m -40m -0.05m
meas dc trip_down when v(out)=0.6 fall=1
* a sweep that started from a false operating point leaves a follower off its input
let cref_error_up = vecmax(abs(dc1.v(cref) - dc1.v(n2)))
let cref_error_down = vecmax(abs(dc2.v(cref) - dc2.v(n2)))
let ref_lim_error = vecmax(abs(dc1.v(ref_lim) - dc1.v(sensor)))
if cref_error_up > 5e-3 | cref_error_down > 5e-3 | ref_lim_error > 5e-3
  echo "trip: a follower is off its input at the operating point, no figures"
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
