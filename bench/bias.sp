bias and mirror bank start-up from a supply ramp
.param ramp=10u
.param window=40u

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vramp ramp_end 0 {ramp}
vwindow window_length 0 {window}

xbias pbias vdd 0 bias
xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp t_ref vdd mirror_bank

* current probes
vm_ta_a ta_a la_a 0
vm_tb_a tb_a lb_a 0
vm_ta_b ta_b la_b 0
vm_tb_b tb_b lb_b 0
vm_ta_d ta_d la_d 0
vm_tb_d tb_d lb_d 0
vm_t_lim t_lim l_lim 0
vm_t_fol t_fol l_fol 0
vm_t_fcmp t_fcmp l_fcmp 0
vm_t_cmp t_cmp l_cmp 0
vm_t_ref t_ref ref 0

* ref: four units into rppd with its cap_cmim, near 0.35 v
xrref ref 0 0 rppd w=1u l=1354u b=0
xcref ref 0 cap_cmim w=40u l=40u

* degenerated integrator and damping pairs, each half in its own well, rs between the sources
xpa_a 0 ref la_a la_a sg13_lv_pmos w=10u l=1u ng=2
xpb_a 0 ref lb_a lb_a sg13_lv_pmos w=10u l=1u ng=2
xrs_a la_a lb_a 0 rppd w=1u l=620u b=0
xpa_b 0 ref la_b la_b sg13_lv_pmos w=10u l=1u ng=2
xpb_b 0 ref lb_b lb_b sg13_lv_pmos w=10u l=1u ng=2
xrs_b la_b lb_b 0 rppd w=1u l=620u b=0
xpa_d 0 ref la_d la_d sg13_lv_pmos w=10u l=1u ng=2
xpb_d 0 ref lb_d lb_d sg13_lv_pmos w=10u l=1u ng=2
xrs_d la_d lb_d 0 rppd w=1u l=620u b=0
cnw_la_a la_a 0 60f
cnw_lb_a lb_a 0 60f
cnw_la_b la_b 0 60f
cnw_lb_b lb_b 0 60f
cnw_la_d la_d 0 60f
cnw_lb_d lb_d 0 60f

* limiter and comparator pairs on a common source
xpl1 0 ref l_lim l_lim sg13_lv_pmos w=10u l=1u ng=2
xpl2 0 ref l_lim l_lim sg13_lv_pmos w=10u l=1u ng=2
cnw_l_lim l_lim 0 100f
xpc1 0 ref l_cmp l_cmp sg13_lv_pmos w=4u l=1u ng=1
xpc2 0 ref l_cmp l_cmp sg13_lv_pmos w=4u l=1u ng=1
cnw_l_cmp l_cmp 0 40f

* follower input devices
xpf 0 ref l_fol l_fol sg13_lv_pmos w=4u l=1u ng=1
xpfc 0 ref l_fcmp l_fcmp sg13_lv_pmos w=4u l=1u ng=1
cnw_l_fol l_fol 0 20f
cnw_l_fcmp l_fcmp 0 20f

.tran 10n {ramp+window} 0 {min(ramp/50, 1u)}

.control
set num_threads=1
option method=gear reltol=1e-4
run

let t_ramp = v(ramp_end)[0]
let t_window = v(window_length)[0]
let last = length(time) - 1
let t_end = time[last]
let t_bad = 0
let dead = 0

* an output is settled from the last time it was outside a 2% band around its final current;
* one that ends below a quarter of its nominal current never started
compose units values 8 8 8 8 8 8 3 1 1 5 4
let k = 0
foreach probe vm_ta_a vm_tb_a vm_ta_b vm_tb_b vm_ta_d vm_tb_d vm_t_lim vm_t_fol vm_t_fcmp vm_t_cmp vm_t_ref
  let current = i($probe)
  let final = current[last]
  let outside = abs(current - final) gt 0.02 * abs(final)
  let worst = vecmax(time * outside)
  if worst gt t_bad
    let t_bad = worst
  end
  if final lt 0.25 * units[k] * 0.25e-6
    let dead = 1
  end
  let k = k + 1
end

* an output still outside its band in the last quarter of the window has not settled,
* so the window length is printed, which fails the 10 us limit
let settle = (t_bad - t_ramp) * 1e6
if settle lt 0
  let settle = 0
end
if t_bad gt t_end - t_window / 4
  let settle = t_window * 1e6
end
if dead
  let settle = t_window * 1e6
end
echo "settle_us = $&settle"
.endc
.end
