sabcap trip: comparator trip points against the dc mean of n2
* the shift falls to -20 mV, rises to +20 mV and falls back to -20 mV, so that the latch
* starts low whatever its state at the operating point
.param settle=20u ramp=250u span=20m

vdd vdd 0 {vdd}

* whole circuit as in sabcap
xbias pbias vdd 0 bias
xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp ref vdd mirror_bank
.include circuit/core.spice
xcore sensor n2 ref ref_lim ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol vdd 0 core
xref ref 0 reference

* a 1 uF sensor puts the oscillator's growth time at seconds, so n2 stays at its operating
* level through the run while every block keeps its own bias
rx sensor sensor_cap 500
cx sensor_cap 0 1u

* comparator with its follower and load, the shift in series with its input
xfcmp n2 cref t_fcmp vdd 0 follower
vshift inp n2 pwl(0 0 {settle} {-span} {settle + ramp} {span} {settle + 2*ramp} {-span})
xcmp inp cref out t_cmp vdd 0 comparator
xload out_buf out vdd 0 sg13g2_buf_1

* gear's damping holds the latch on its old, unstable branch over a long step, up to the fold
* where no solution exists at any step, and the run stops with a timestep too small. trap leaves
* the regeneration unstable, as it is, but with 0.2 us steps still lost 1 or 2 of the 64 samples
* at slow_cold in the same way, which 0.1 us steps solved
.option method=trap
.tran 0.1u {settle + 2*ramp} 0 0.1u
.csparam rise_from={settle} fall_from={settle + ramp}
.save v(inp) v(n2) v(out) v(cref) v(ref_lim) v(sensor) v(vdd)

.control
run
let shift = v(inp) - v(n2)
let high = v(out) - 0.5*v(vdd)
let points = length(time)

* first rise on the way up, first fall on the way down
let up_mv = 0
let down_mv = 0
let rises = 0
let falls = 0
let k = 0
while k < points - 1
  if time[k] >= rise_from & time[k+1] < fall_from & high[k] < 0 & high[k+1] >= 0 & rises = 0
    let up_mv = 1000*(shift[k] - high[k]*(shift[k+1] - shift[k])/(high[k+1] - high[k]))
    let rises = 1
  end
  if time[k] >= fall_from & high[k] >= 0 & high[k+1] < 0 & falls = 0
    let down_mv = 1000*(shift[k] - high[k]*(shift[k+1] - shift[k])/(high[k+1] - high[k]))
    let falls = 1
  end
  let k = k + 1
end
if rises = 0 | falls = 0
  echo "trip: the output does not switch both ways within +-20 mV, no figures"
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
