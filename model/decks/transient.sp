sabcap model transient: the oscillator at its own corner, kicked from its operating point
.include @HEADER@
.include @NETLIST@
.param cx=3p

.include @PLANT@

* a 0.1 pC kick into the sensor node, near the steady swing
ikick 0 sensor pwl(0 0 1u 0 1.01u 100n 2u 100n 2.01u 0)

.option method=gear
.tran 5n @TSTOP@ 0 20n
.save v(sensor) v(n2)

.control
run
wrdata transient.txt v(sensor) v(n2)
rusage all
.endc
.end
