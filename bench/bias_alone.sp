sabcap bias alone: start-up from a 10 us supply ramp, seen through one bank unit
.param ramp=10u
.param window=40u

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vramp ramp_end 0 {ramp}
vwindow window_length 0 {window}

xbias pbias vdd 0 bias

* one bank unit into 0.6 V
xunit_s unit_middle pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xunit_d unit pbias unit_middle vdd sg13_lv_pmos w=1.5u l=4u ng=1
vm_unit unit hold 0
vhold hold 0 0.6

.tran 10n {ramp+window} 0 {min(ramp/50, 0.2u)}

.control
option method=gear maxord=1
run

let t_ramp = v(ramp_end)[0]
let t_window = v(window_length)[0]
let last = length(time) - 1
let t_end = time[last]
if t_end lt 0.999 * (t_ramp + t_window)
  echo "bias_alone: the transient stopped early, no figure"
  quit 1
end

* settled from the last time the unit current was outside 2% of its final value
let current = i(vm_unit)
let final = current[last]
let outside = abs(current - final) gt 0.02 * abs(final)
let t_bad = vecmax(time * outside)
let settle = (t_bad - t_ramp) * 1e6
if settle lt 0
  let settle = 0
end

* still outside in the last quarter of the window, or a unit under 50 nA: not started
if t_bad gt t_end - t_window / 4
  let settle = t_window * 1e6
end
if final lt 0.05e-6
  let settle = t_window * 1e6
end
let unit_na = final * 1e9
echo "unit_current_na = $&unit_na"
echo "settle_us = $&settle"
.endc
.end
