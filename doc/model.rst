Model
=====

The model in model/ predicts the oscillation frequency, the dynamic e, the swing, the distortion and the capacitance noise of one conversion from small-signal elements that ngspice measures on the extracted core at each corner. It is run by the sign-off bench ``model``, a command bench (``python3 -m model.bench``) that simulates the top level of circuit/sabcap.spice through the corner's header and netlist. The core, the bias and the mirror bank are extracted, and the reference, the comparator, its follower and the hold block are schematics with their estimated wire loads. The sensor is Cx in series with Rx (500 ohm).

Oscillator
----------

Every admittance is taken into one node with the other nodes held at AC ground. The sensor node then sees

.. code-block:: text

   Y(w) = Y_node + Y_x - gm_l (1 - H) + gm_a gm_b / Y_22

where Y_node holds the damping cell, the output conductances and the node capacitance, Y_x = 1 / (Rx + 1/(jw Cx)) is the sensor, gm_l is the limiter's transconductance against ref_lim with its own lag, H is the transfer from the sensor node to ref_lim through the follower and the limiter's common source, gm_a and gm_b are the integrators, and Y_22 is the admittance of n2 with its capacitance, int_b's output conductance and the comparator's input. The last term is the 2 by 2 admittance of the sensor node and n2 reduced to the sensor node.

f0 is the frequency where the imaginary part of Y rises through zero, and the dynamic e is the real part there over the damping conductance (the real part of Y_node + gm_l at 10 Hz), as in the dynamic bench. Q is 2 pi f0 C_1 / g_damp, with C_1 the capacitance of the sensor node and Cx.

The swing follows from the limiter's transfer curve. At a peak differential input A the limiter's describing gain falls from its small-signal value, and the oscillation settles where it has fallen by e g_damp / Re(gm_l (1 - H)). For a tanh curve this gives a peak of 4 n UT sqrt(e). Only the real part of gm_l is taken to compress. Compressing the whole complex gm_l moves the frequency up by 0.3 to 0.5% at the corners, where the transistor-level oscillation stays within 0.21% of f0.

THD is the van der Pol term e/(8Q), scaled by 0.948, which was fitted to the chain's 0.86% at typical with 3 pF in the sign-off run of commit 7b1778d. With that factor the model gave 1.06% and 0.73% at 2 and 4 pF, against that run's 1.04% and 0.73%. In the clean-clone run of commit 344b4bb the chain gives 0.83% at typical with 3 pF and the model 0.82%.

Capacitance noise
-----------------

The counter measures the time T of N = 2^k periods. The rms capacitance error of one conversion is the rms time error over dT/dCx, which the model takes from its own f0 at Cx plus and minus 0.05 pF. The sensor node's own capacitance (about 0.33 pF) and the limiter's lag make that slope 21% smaller than T / (2 Cx) at every corner, so the figure is 26% larger than 2 Cx dT/T.

The time error has three parts, added in quadrature:

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Time error over T
   * - White
     - current noise density S_i of the sensor node at f0 (``.noise``, input referred to a current into the sensor node, so that n2's sources are included through the loop)
     - sqrt(S_i T / 4) / (q w0), with q = C_1 A and a sinusoidal impulse sensitivity (mean square 1/2)
   * - Flicker
     - noise of the four integrator tail currents, weighted by the residue d ln gm / d ln I of each integrator and summed as f0 goes as sqrt(gm_a gm_b), fitted as S_y(f) = h_-1/f + h_0 from 1 Hz to 10 kHz
     - T sqrt(2 ln2 h_-1 + h_0 / (2 T)), the Allan deviation between successive conversions
   * - Quantization
     - one 62.5 ns clock period at each end of the count, start phase at random
     - 62.5 ns / sqrt(6)

The jitter is an estimate from small-signal ``.noise`` densities at the operating point, not from a transient noise run. It leaves out the limiter's noise at large swing (cyclostationary) and flicker that reaches Gm through the integrators' offsets and the DC levels of the sensor node and n2. The residue is measured by raising both tails of each integrator by 2% and taking the change of its gm at f0.

Block runs
----------

Each corner runs three decks from model/decks, each in its own ngspice process, and the bench exits non-zero when any of them fails, when its log shows a transient operating point, an error or a timestep failure, or when an output is missing or garbled.

.. list-table::
   :header-rows: 1

   * - Deck
     - Analyses
     - Gives
   * - blocks.sp
     - operating point, AC from 10 Hz to 2 MHz with the sensor node, n2 and ref_lim each driven in turn through 1 F holds, again with the integrator tails raised by 2%, and a 202 us transient that holds the sensor node and n2 at their operating point and ramps ref_lim 0.4 V either side of it
     - Y_node, gm_l, H, gm_a, gm_b, Y_22, the residue, the tail currents and the limiter's transfer curve
   * - noise.sp
     - ``.noise`` of the sensor node from 0.9 to 1.1 f0 and of the weighted tail currents from 1 Hz to 100 kHz, on ngspice's sparse solver
     - S_i at f0 and S_y(f)
   * - transient.sp
     - the same circuit at 3 pF from its operating point, kicked with 0.1 pC into the sensor node, 40 us
     - the transistor-level frequency over the last 10 periods

The limiter's curve is taken from a slow transient, because a DC sweep with the sensor node and n2 forced does not find its operating point at slow_cold. The forces are 0.1 S conductances that switch in at 1 us, after an operating point that equals the deck's first. The ``.noise`` deck turns KLU off for itself with ``.option sparse``, because KLU gives wrong ``.noise`` results and the sign-off options select it for every run. A transient that does not hold its swing (the last of its 10 periods under 95% of the first, or under 5 mVpp) gives no frequency.

Figures
-------

The bench prints these figures at every corner. The capacitance_noise and model_frequency rows of the specification judge cap_noise_ff and frequency_error_pct, both at 3 pF with k = 9 and the 16 MHz clock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - f0_khz
     - kHz
     - the model's frequency, the small-signal f0
   * - transistor_frequency_khz, transistor_swing_mvpp
     - kHz, mVpp
     - the kicked transient
   * - frequency_error_pct
     - %
     - magnitude of f0 against the transient's frequency
   * - dynamic_epsilon_pct, quality, amplitude_mvpp, thd_pct
     - %, 1, mVpp, %
     - the model's e, Q, sensor-node swing and THD
   * - gm_a_us, gm_b_us, gm_lim_us, g_damp_us, g_n2_ns, c_sensor_pf, c_n2_pf
     - uS, uS, uS, uS, nS, pF, pF
     - elements at f0 (gm magnitudes, the damping conductance at 10 Hz, n2's conductance, and the capacitances of the sensor node with Cx and of n2)
   * - residue_a, residue_b
     - 1
     - d ln gm / d ln I of int_a and int_b
   * - noise_current_pa_rthz
     - pA/sqrt(Hz)
     - the sensor node's input-referred current noise at f0
   * - white_jitter_ns, flicker_jitter_ns, quantization_ns, conversion_us
     - ns, ns, ns, us
     - the parts of the time error, and T
   * - cap_noise_ff
     - fF
     - rms capacitance noise of one conversion

Results
-------

The figures below come from the runs of ``make model-records`` (``signoff sim signoff/sabcap.toml model --corner typ,slow_hot,slow_cold,fast_hot -j 4``) on commit 344b4bb, at 3 pF with k = 9. Both rows are met at every corner, and so is the 4 fF stretch goal of the capacitance noise. The ngspice times were taken with four runs at once.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_hot
   * - f0 (kHz)
     - 458.79
     - 386.97
     - 405.60
     - 523.62
   * - transistor frequency (kHz)
     - 459.15
     - 386.14
     - 405.91
     - 524.49
   * - frequency_error_pct (%)
     - 0.080
     - 0.217
     - 0.077
     - 0.166
   * - dynamic e (%)
     - 6.89
     - 3.98
     - 5.83
     - 7.45
   * - amplitude, model and transient (mVpp)
     - 71.5, 70.3
     - 64.2, 60.1
     - 50.2, 49.6
     - 91.1, 91.0
   * - THD (%)
     - 0.82
     - 0.50
     - 0.71
     - 0.86
   * - noise current at f0 (pA/sqrt(Hz))
     - 3.08
     - 3.14
     - 2.56
     - 3.58
   * - white, flicker and quantization time error (ns)
     - 149.7, 7.7, 25.5
     - 219.8, 13.1, 25.5
     - 213.5, 11.2, 25.5
     - 112.3, 5.1, 25.5
   * - cap_noise_ff (fF)
     - 1.033
     - 1.270
     - 1.289
     - 0.897
   * - ngspice time, blocks, noise and transient (s)
     - 45.6, 13.7, 43.5
     - 29.4, 8.6, 41.9
     - 49.5, 13.0, 40.8
     - 44.3, 14.7, 47.4

The white noise of the sensor node sets the capacitance noise. The residue of the integrators' gm on their tail current is 0.10 to 0.14 at typ, slow_cold and fast_hot, and -0.17 to -0.19 at slow_hot, where gm falls as the tail current rises. Either way it is small, so the bias flicker adds little. The transient's swing is that of the kicked oscillation over its last 10 periods, which need not have reached the steady swing.

The records of frequency and count against Cx, of capacitance noise against k and of the share of parts inside the amplitude and THD limits are written by ``make model-records`` into doc/model_records.rst.
