sabcap chain: whole circuit from a supply ramp, counter co-simulated
.param cx=3p
.param ramp=10u
* the slowest start-up at the corners holds 90% of its swing at 170 us (slow_hot, 4 pF), and
* the last 20 periods then start at 222 us, seven amplitude time constants later. A run that
* has not settled gives no figure. The mismatch and crossing records run longer
.param tstop=280u

* supplies, analog one ramped from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 {dvdd}

* sensor: bench capacitor with its series resistance
rx sensor sensor_cap 500
cx sensor_cap 0 {cx}

.include circuit/sabcap.spice
xdut sensor out vdd 0 sabcap

* counter input: one standard-cell buffer loads the comparator
xload osc_buf out dvdd 0 sg13g2_buf_1
abridge [osc_buf] [osc] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6

* 16 mhz clock stays digital, so its edges add no analog time points
vclock_control clock_control 0 1
aclock clock_control clk clock16
.model clock16 d_osc cntl_array=[0 2] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n

* reset released at 20 us, log2_periods = 3
vreset reset_level 0 pwl(0 0 20u 0 20.1u {dvdd})
vk_high k_high 0 {dvdd}
vk_low k_low 0 0
aconst [reset_level k_low k_low k_high k_high] [rst_n k3 k2 k1 k0] logic_in

acounter [k3 k2 k1 k0 osc rst_n clk] [overflow valid c20 c19 c18 c17 c16 c15 c14 c13 c12
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter
.model counter d_cosim simulation="$ROOT/build/cosim/counter_cosim.so"

* reltol comes from [spice] options alone, so that one entry of [vars] tightens the whole run.
* gear's damping at 50 ns steps cost 1.1% of swing and 0.45% of frequency against a run at
* 10 ns and reltol 1e-5, where trap at 50 ns costs 0.34% and 0.13% in half the iterations
.option method=trap
.tran 50n {tstop} 0 50n
.save v(sensor) v(xdut.n2) v(out) vdd#branch v(xdut.ref_lim) v(xdut.xhold.tie)

.control
* ngspice cuts trtol from 7 to 1 for any xspice device, which only multiplies the steps at
* the comparator edges, so the default is set back
set xtrtol=7
run
wrdata chain_analog.txt v(sensor) v(xdut.n2) v(out) i(vdd) v(xdut.ref_lim) v(xdut.xhold.tie)
eprvcd clk osc rst_n valid overflow c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 > chain_counter.vcd
.endc
.end
