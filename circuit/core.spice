.subckt core sensor n2 ref ref_lim ta_a tb_a ta_b tb_b ta_d tb_d t_lim t_fol vdd vss

* integrators
xint_b ref sensor n2 ta_b tb_b vdd vss ota_degen
xint_a n2 ref sensor ta_a tb_a vdd vss ota_degen

* damping, unity feedback on the sensor node
xdamp ref sensor sensor ta_d tb_d vdd vss ota_degen

* limiter, referred to the slow mean of the sensor node
xlim sensor ref_lim sensor t_lim vdd vss ota_limiter
xfol sensor ref_lim t_fol vdd vss follower

xc2 n2 vss cap_cmim w=36.0u l=36.0u ; 1.95 pF for f0 near 500 kHz with 3 pF at typ, n2 carries about 60 fF of drawn wiring besides, and node 1 0.8 pF besides the sensor

.ends core
