sabcap mirror bank alone: each output's current per unit against the mean unit current

vdd vdd 0 {vdd}

* pbias from eight diode units fed twice iref, as the bias block makes it
.subckt diode_unit pbias vdd
xs middle pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xd pbias pbias middle vdd sg13_lv_pmos w=1.5u l=4u ng=1
.ends diode_unit
ibias pbias 0 2u
xd1 pbias vdd diode_unit
xd2 pbias vdd diode_unit
xd3 pbias vdd diode_unit
xd4 pbias vdd diode_unit
xd5 pbias vdd diode_unit
xd6 pbias vdd diode_unit
xd7 pbias vdd diode_unit
xd8 pbias vdd diode_unit

xbank pbias ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol t_fcmp t_cmp t_ref vdd mirror_bank

* outputs held at 0.6 V, each through its own probe
vhold hold 0 0.6
vm_ta_a ta_a hold 0
vm_tb_a tb_a hold 0
vm_ta_b ta_b hold 0
vm_tb_b tb_b hold 0
vm_ta_d ta_d hold 0
vm_tb_d tb_d hold 0
vm_t_lim t_lim hold 0
vm_t_fol t_fol hold 0
vm_t_fcmp t_fcmp hold 0
vm_t_cmp t_cmp hold 0
vm_t_ref t_ref hold 0

.control
op

compose units values 8 8 8 8 8 8 3 1 1 5 4
let total = 0
foreach probe vm_ta_a vm_tb_a vm_ta_b vm_tb_b vm_ta_d vm_tb_d vm_t_lim vm_t_fol vm_t_fcmp vm_t_cmp vm_t_ref
  let total = total + i($probe)
end
let unit = total / (mean(units) * length(units))

* an output with a unit missing or one too many is 12% off or more
let worst = 0
let k = 0
foreach probe vm_ta_a vm_tb_a vm_ta_b vm_tb_b vm_ta_d vm_tb_d vm_t_lim vm_t_fol vm_t_fcmp vm_t_cmp vm_t_ref
  let error = abs(i($probe) / units[k] / unit - 1)
  if error gt worst
    let worst = error
  end
  let k = k + 1
end

if unit lt 0.05e-6
  echo "bank: a unit carries under 50 nA, no figure"
  quit 1
end
let unit_na = unit * 1e9
let worst_pct = worst * 100
echo "unit_current_na = $&unit_na"
echo "unit_error_pct = $&worst_pct"
.endc
.end
