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
* the shift's sign turns between the two passes of one sweep, so the way down starts from the
* way up's last point instead of a new operating point, which costs most of the run
vsweep sweep 0 dc 0
vsign sign 0 dc 1
bshift inp n2 v = v(sweep)*v(sign)
xcmp inp cref out t_cmp vdd 0 comparator
xload out_buf out vdd 0 sg13g2_buf_1

* just past each trip point the latch's old state is gone and the new one is far off, so
* newton needs far more than the default 100 iterations there. 500 still left 2 of 64 samples
* at slow_cold without a point, and the bench's own reltol of 1e-5 left 3. Every failed gmin
* step then costs that many iterations too, so gmin falls by 3 a step instead of 10, which
* takes the operating point from 24 to 11 s. With the follower's six-high stacks a factor of
* 10 lost sample 26 at slow_cold and a factor of 2 lost sample 10
.option itl2=2000 gminfactor=3

.control
* the gate input draws no current, so the shift moves no other node
dc vsweep -40m 40m 0.05m vsign 1 -1 -2
let shift = v(inp) - v(n2)
let high = v(out) - 0.6
let points = length(high)
let half = points/2

* first rise on the way up, first fall on the way down
let up_mv = 0
let down_mv = 0
let rises = 0
let falls = 0
let k = 0
while k < points - 1
  if k < half - 1 & high[k] < 0 & high[k+1] >= 0 & rises = 0
    let up_mv = 1000*(shift[k] - high[k]*(shift[k+1] - shift[k])/(high[k+1] - high[k]))
    let rises = 1
  end
  if k >= half & high[k] >= 0 & high[k+1] < 0 & falls = 0
    let down_mv = 1000*(shift[k] - high[k]*(shift[k+1] - shift[k])/(high[k+1] - high[k]))
    let falls = 1
  end
  let k = k + 1
end
if rises = 0 | falls = 0
  echo "trip: the output does not switch both ways within +-40 mV, no figures"
  quit 1
end

* followers on their inputs at every point
let worst_error = max(vecmax(abs(v(cref) - v(n2))), vecmax(abs(v(ref_lim) - v(sensor))))
if worst_error > 5e-3
  echo "trip: a follower is off its input, no figures"
  quit 1
end
let distance = abs(up_mv)
if abs(down_mv) > distance
  let distance = abs(down_mv)
end
let width = up_mv - down_mv
echo "trip_distance_mv = $&distance"
echo "hysteresis_mv = $&width"
.endc
.end
