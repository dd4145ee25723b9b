sabcap stability: damping loop on the sensor node and the two reference followers
.param cx=2p

vdd vdd 0 {vdd}

* currents and ref as in sabcap
xbias pbias vdd 0 bias
xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp ref vdd mirror_bank

* reference level as at the top level
xref ref 0 reference

* sensor node: damping cell with its inverting input split off by the injection source
xdamping ref damping_inn sensor ta_d tb_d vdd 0 ota_degen
vinject damping_inn sensor dc 0 ac 0
iinject 0 sensor dc 0 ac 0
rx sensor sensor_cap 500
cx sensor_cap 0 {cx}

* the rest of the core as passive load on the sensor node
* the oscillator loop is opened at n2, which a buffer holds at ref. a 0 V source from n2 to ref
* sent int_b's output current into ref's 350 kohm, a loop gain near 3.5, and gmin and source
* stepping then failed away from typ
xint_a ref ref sensor ta_a tb_a vdd 0 ota_degen
xint_b ref sensor n2 ta_b tb_b vdd 0 ota_degen
xc2 n2 0 cap_cmim w=41u l=41u
ehold n2 0 ref 0 1
xlimiter ref_lim ref_lim sensor t_lim vdd 0 ota_limiter

* followers, each driven through its own ac source at the input
vdrive_lim follower_lim_in sensor dc 0 ac 0
xfollower_lim follower_lim_in ref_lim t_fol vdd 0 follower
vdrive_cmp follower_cmp_in n2 dc 0 ac 0
xfollower_cmp follower_cmp_in cref t_fcmp vdd 0 follower
* the comparator's input gates stand in for it, because its latch stops the operating point
* from converging whenever both inputs sit at the same level
cgate_n2 n2 0 30f
cgate_cref cref 0 30f
xtail_cmp t_cmp t_cmp 0 0 sg13_lv_nmos w=1u l=2u

.control
* a failed operating point must end the run. ngspice would otherwise fall back to a 10 us
* transient and keep its last values, which leave the followers still slewing
op

* followers on their inputs
let ref_lim_error = abs(v(ref_lim) - v(sensor))
let cref_error = abs(v(cref) - v(n2))
if ref_lim_error > 5e-3 | cref_error > 5e-3
  echo "stability: operating point not settled, no figures"
  quit 1
end

* damping loop by double injection: voltage first, then current
alter vinject ac = 1
ac dec 50 100 1g
let tv = -v(sensor)/v(damping_inn)
alter vinject ac = 0
alter iinject ac = 1
ac dec 50 100 1g
let ti = (1 + i(vinject))/(-i(vinject))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 + 180*ph(loop)/pi
meas ac damping_unity when loop_mag=1 fall=1
meas ac damping_margin find loop_phase at=damping_unity
echo "phase_margin_deg = $&damping_margin"

* followers: a unity-gain loop around a differential pair has the return ratio h/(1-h)
* of its closed-loop gain h, because the feedback input sits inside the cell
alter iinject ac = 0
alter vdrive_lim ac = 1
alter vdrive_cmp ac = 1
ac dec 50 10 100meg
let t_lim = (v(ref_lim)/v(follower_lim_in))/(1 - v(ref_lim)/v(follower_lim_in))
let t_cmp = (v(cref)/v(follower_cmp_in))/(1 - v(cref)/v(follower_cmp_in))
let lim_mag = mag(t_lim)
let cmp_mag = mag(t_cmp)
let lim_phase = 180 + 180*ph(t_lim)/pi
let cmp_phase = 180 + 180*ph(t_cmp)/pi
meas ac lim_unity when lim_mag=1 fall=1
meas ac cmp_unity when cmp_mag=1 fall=1
meas ac lim_margin find lim_phase at=lim_unity
meas ac cmp_margin find cmp_phase at=cmp_unity
let follower_margin = lim_margin
if cmp_margin < follower_margin
  let follower_margin = cmp_margin
end
echo "follower_phase_margin_deg = $&follower_margin"
let lim_db = db(v(ref_lim)/v(follower_lim_in))
let cmp_db = db(v(cref)/v(follower_cmp_in))
meas ac lim_pole when lim_db=-3.0103 fall=1
meas ac cmp_pole when cmp_db=-3.0103 fall=1
let follower_pole = lim_pole
if cmp_pole > follower_pole
  let follower_pole = cmp_pole
end
echo "follower_pole_hz = $&follower_pole"
.endc
.end
