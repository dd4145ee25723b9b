sabcap model noise: current noise of the sensor node near f0 and the noise of the integrator bias
.include @HEADER@
.include @NETLIST@
.param cx=3p

.include @PLANT@

* KLU gives wrong .noise results, and the header asks for it, so this deck uses the sparse solver
.option sparse

* input of the noise runs
iinj 0 sensor dc 0 ac 1

* fractional frequency change from the integrator tail currents, through the residue of their gm
bfm fm 0 v = @FM@
rfm fm 0 1g

.control
set wr_singlescale
set wr_vecnames
noise v(sensor) iinj lin 51 @FSTART@ @FSTOP@
setplot noise1
wrdata white.txt inoise_spectrum onoise_spectrum
noise v(fm) iinj dec 5 1 100k
setplot noise3
wrdata flicker.txt onoise_spectrum
rusage all
.endc
.end
