bias and mirror bank start-up from a supply ramp
.param ramp=10u
.param window=40u
.param cx=3p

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

* the bank's loads as at the top level
xref ref 0 reference
xcore sensor n2 ref ref_lim la_a lb_a la_b lb_b la_d lb_d l_lim l_fol vdd 0 core
xfcmp n2 cref l_fcmp vdd 0 follower
xcmp n2 cref out l_cmp vdd 0 comparator
xload out_buf out vdd 0 sg13g2_buf_1
xhold sensor ref_lim n2 cref pbias vdd 0 hold

* sensor
rx sensor sensor_cap 500
cx sensor_cap 0 {cx}

.tran 10n {ramp+window} 0 {min(ramp/50, 0.2u)}

.control
set num_threads=1

* during the 1 ms ramp the comparator toggles near 0.8 V of supply, where second-order gear
* stopped with a time step too small at slow_cold and fast_hot
option method=gear maxord=1 reltol=1e-4
run

let t_ramp = v(ramp_end)[0]
let t_window = v(window_length)[0]
let last = length(time) - 1
let t_end = time[last]
if t_end lt 0.999 * (t_ramp + t_window)
  echo "bias: the transient stopped early, no figure"
  quit 1
end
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
