sabcap datasheet
================

sabcap converts the capacitance of a 2 to 4 pF humidity sensor into a period that a 16 MHz clock can count. The sensor is the timing capacitor of a two-integrator OTA-C oscillator near 500 kHz, whose amplitude is bounded by the tanh saturation of a weak-inversion limiter OTA (van der Pol limiting) with no automatic gain control loop. A hysteretic comparator squares the oscillation, and the reciprocal counter sabcap_counter measures the time of 2^k periods. The analog part runs from one supply of 1.08 to 1.32 V between -40 and 85 C and draws about 33 uA at typical (chain testbench, clean-clone CI run of commit ad9853b). It is built on IHP SG13G2 with sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd, and the counter is synthesised onto sg13g2_stdcell.

Block diagram
-------------

.. code-block:: text

                    +------------------------------ core ------------------------------+
   sensor ----------+--> int_b (ota_degen) --> n2 (C2) --> int_a (ota_degen) ----------+--> sensor
   Cx + Rx to vss   |    damping (ota_degen): -Gm on the sensor node                   |
                    |    limiter (ota_limiter): +(1+e) Gm, tanh, against ref_lim       |
                    |    follower: ref_lim = slow mean of the sensor node              |
                    +------------------------------------------------------------------+
   n2 --> follower --> cref (slow mean of n2)
   n2, cref --> comparator (hysteretic) --> out --> sabcap_counter --> count, count_log2_periods, valid, overflow
   bias (beta multiplier, K = 24) --> pbias --> mirror_bank --> every tail and the reference
   reference: four bank units into rppd, with 10 pF --> ref
   hold: ties ref_lim to the sensor node and cref to n2 during start-up

Ports
-----

.. list-table:: sabcap (circuit/sabcap.spice)
   :header-rows: 1

   * - Port
     - Direction
     - Supply domain
     - Function
   * - sensor
     - inout
     - vdd
     - sensor node, to one plate of the sensor capacitor, whose other plate is tied to vss
   * - out
     - output
     - vdd
     - squared oscillation, rail to rail, to the counter's osc input
   * - vdd
     - supply
     - vdd
     - analog supply, 1.08 to 1.32 V
   * - vss
     - ground
     - vss
     - analog ground and substrate

.. list-table:: sabcap_counter (rtl/sabcap_counter.sv)
   :header-rows: 1

   * - Port
     - Direction
     - Supply domain
     - Function
   * - clk
     - input
     - digital
     - 16 MHz count clock
   * - rst_n
     - input
     - digital
     - asynchronous reset, active low, released synchronously to clk
   * - osc
     - input
     - digital
     - sabcap's out, asynchronous to clk
   * - log2_periods[3:0]
     - input
     - digital
     - k, the conversion length as 2^k oscillator periods, synchronous to clk
   * - count[20:0]
     - output
     - digital
     - clk periods in the last conversion
   * - count_log2_periods[3:0]
     - output
     - digital
     - the k of the last conversion
   * - valid
     - output
     - digital
     - high for one clk period when a result is loaded
   * - overflow
     - output
     - digital
     - the last conversion reached 2^21 - 1 clk periods before its last edge

The counter runs on the logic supply of sg13g2_stdcell. out swings between vdd and vss, and the chain testbench loads it with one sg13g2_buf_1 on a logic supply equal to the corner's vdd.

Theory of operation
-------------------

Simulated figures in this section come from the run of the electrical table, the clean-clone CI run of commit ad9853b (2026-12-25). Figures said to be designed are the targets written beside the devices in circuit/.

Oscillator
~~~~~~~~~~

Integrator B drives n2 from the sensor node with a sign inversion, and integrator A drives the sensor node from n2. With C1 the sensor's capacitance plus that of the sensor node, and C2 the capacitance of n2 (1.95 pF of cap_cmim, plus the wiring and the inputs on n2), the loop oscillates at

.. code-block:: text

   f0 = Gm / (2 pi sqrt(C1 C2))

where Gm is the integrators' transconductance, about 9.6 uS at typical. The damping cell is an ota_degen-type cell in unity feedback, so it loads the sensor node with a conductance g_damp close to Gm, and the tank has

.. code-block:: text

   Q = 2 pi f0 C1 / g_damp = sqrt(C1 / C2)      (near 1)

The limiter adds a negative conductance of (1 + e) g_damp, so e g_damp is left at small signal and the oscillation grows. As e is measured (conductance testbench), g_damp is everything that loads the sensor node at low frequency with n2 and ref_lim held: the damping cell's Gm and the output conductances of int_a, the damping cell and the limiter. e is set by the bank ratio, the resistor ratio Rs/Rb and ln K, and not by any absolute value. Its DC value lies near 10% at the slow corners. The dynamic e, the net conductance of the sensor node at f0 with every loop closed and the sensor's Rx included, is about 4.4 points lower at slow_cold with 4 pF, and it is this value that sets the amplitude and the distortion.

Amplitude and distortion
~~~~~~~~~~~~~~~~~~~~~~~~

The limiter is a PMOS pair in weak inversion, whose output current goes as tanh(v / 2 n UT). Its describing gain falls with amplitude until it equals the loss, which holds the peak amplitude at the sensor node near

.. code-block:: text

   A = 4 n UT sqrt(e)       (peak, or 8 n UT sqrt(e) peak to peak)

The model takes the limiter's measured transfer curve in place of the tanh and gives 72.9 mVpp at typical with 3 pF, where the chain gives 73.9 mVpp (both in the run of the electrical table). The swing grows with absolute temperature, and the 30 mVpp floor binds at slow_cold with 4 pF, where UT is smallest and the dynamic e lowest. The third harmonic of a van der Pol oscillator gives a sensor-node THD of

.. code-block:: text

   THD = e / (8 Q)

so distortion rises with e and falls with Cx. Of the four sign-off corners it is highest at fast_hot with 2 pF. e, and THD with it, is higher on fast transistors at 1.32 V and -40 C, a crossing that neither the sign-off corners nor the crossings runs include.

Bias and reference
~~~~~~~~~~~~~~~~~~

The bias is a PMOS beta multiplier in weak inversion with a mirror ratio K = 24 and an rppd Rb of 441 um (17 segments of 25.93 um). Its current

.. code-block:: text

   Iref = n UT ln K / Rb

is about 1 uA at 27 C and rises with temperature as UT / Rb does. The mirror bank gives every tail a whole number of 0.25 uA units from one common-centroid array. Four units into 1705 um of rppd, with 10 pF across it, make ref, near 0.44 V at 27 C, which leaves the ota_degen input pairs about 100 mV at the cold crossing with slow NMOS and fast PMOS. The OTA inputs sit at ref.

The integrators and the damping cell compare with ref. The limiter takes its reference from the slow mean of the sensor node (ref_lim), and the comparator from the slow mean of n2 (cref), each through a gm-C follower with an 11 pF load. The offsets of the degenerated OTAs, which move the DC levels of the sensor node and n2 by some tens of mV, therefore reach neither the limiter nor the comparator.

Comparator
~~~~~~~~~~

The comparator compares n2 with cref. A PMOS input pair drives a cross-coupled NMOS load, which is designed for a full hysteresis of about 5.5 mV at typical, so that noise on n2 near a crossing gives one edge only. An output stage and an inverter drive out rail to rail. Over the 64 mismatch samples at slow_cold the trip points lie at most 7.3 mV from the mean of n2 and the hysteresis ranges from 3.7 to 11.5 mV (trip testbench, in the run of the electrical table). n2 swings Q times as much as the sensor node, so both trip points stay inside its swing at the 30 mVpp floor.

Counting
~~~~~~~~

sabcap_counter synchronises osc with two flip-flops and counts clk periods between rising edges of the synchronised signal. A conversion starts at a rising edge and ends 2^k rising edges later, where k is log2_periods. At that edge count, count_log2_periods and overflow are loaded and valid is high for one clk period, two to three clk periods after the edge on osc. The same edge starts the next conversion, so conversions follow one another with no gap, and the results hold until the next one is loaded. count is

.. code-block:: text

   count = 2^k f_clk / f0    (within one count)

Because f0 goes as C1^(-1/2), count goes as the square root of C1, and a change of capacitance dC gives dcount / count = dC / (2 C1). At 3 pF with k = 9 (1.0 ms) count is about 16,200, and one count is about 0.5 fF. The capacitance error of one conversion is the oscillator's accumulated jitter over the conversion and one clock period of quantization at each end, which the model gives as 0.8 to 1.2 fF rms at 1 ms.

count has 21 bits, so k = 15 fits down to 250 kHz. f0 and count move with process and temperature as Gm does (380 to 672 kHz over the corners and sensor range), so the sensor's capacitance is found from count by a calibration of the system in which sabcap is placed. C1 is proportional to count squared.

Special cases
~~~~~~~~~~~~~

Start-up
   The bias has a start-up branch that injects current until the beta multiplier runs at about 40% of its current and injects none afterwards. The oscillator starts from the displacement of the sensor node and n2 during the supply ramp. For a designed 20 to 45 us after the bias starts, the hold block ties ref_lim to the sensor node and cref to n2, so that the followers do not have to slew across their 11 pF. Amplitude reaches 90% of its final value within 40 to 60 cycles of a 10 us supply ramp at 3 pF.

First result
   The first result after reset is dropped, so the first valid comes two conversions after the first synchronised rising edge of osc. A high osc at the release of rst_n is not taken as an edge.

Change of k
   A change of log2_periods abandons the conversion under way, and the next rising edge starts a conversion with the new k. A change on the clock of the edge that ends a conversion still gives that result, with the old k in count_log2_periods, and the same edge starts a conversion with the new k.

Overflow
   If a conversion reaches 2^21 - 1 clk periods, count is loaded with that value, overflow and valid are asserted, and the next rising edge of osc starts a new conversion. A stalled oscillator therefore still ends a conversion under way with a result, 131 ms after its last edge. Only a rising edge of osc starts a conversion, and the first result after reset is dropped, overflow included, so an oscillator that never starts, or that stalls within the first conversion, gives no result, and the system needs a time-out of its own.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - analog supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - sensor capacitance Cx
     - 2
     - 3
     - 4
     - pF
   * - sensor series resistance Rx
     -
     -
     - 500
     - ohm
   * - supply ramp time
     - 10
     -
     - 1000
     - us
   * - clk
     -
     - 16
     - 16
     - MHz
   * - log2_periods
     - 0
     -
     - 15
     -

The corners of every simulated figure are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 85 C), with the resistors and capacitors at their worst case on the slow corners and best case on the fast one. Mismatch runs use 64 fixed-seed samples.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows, over the corners, sensor values and mismatch samples that each row runs. Typ is the value at typical with 3 pF where the row runs there, or the mean of the mismatch samples. The source column names what was simulated:

- E+S: the core, the bias, the mirror bank and the core's own cells from their extracted layouts (with the drawn n-wells added), and the comparator, the reference and the hold block as schematics with junction areas and estimated wire loads
- M: the model of doc/model.rst, with its parameters from block runs of the same netlists at the same corner
- RTL: the counter's SystemVerilog in Verilator and Icarus Verilog
- routed: the counter's routed netlist from OpenROAD.

.. include:: electrical_table.rst

The row names are those of signoff/sabcap.limits.toml and signoff/sabcap.toml, where each row's bench, corners and meaning are given.

Typical curves
--------------

Every curve is drawn by scripts/plots.py (``make plots``) from the clean-clone CI run of commit ad9853b (2026-12-25), whose name each plot carries.

.. figure:: frequency.png

   Oscillation frequency against Cx at the four corners (chain testbench, E+S).

.. figure:: swing_thd.png

   Sensor-node swing and THD against Cx at the four corners, with the limits (chain testbench, E+S).

.. figure:: epsilon.png

   DC e at slow_hot and slow_cold and dynamic e at slow_cold with 4 pF and at fast_hot with 2 pF, over the 64 mismatch samples (conductance and dynamic testbenches, E+S).

.. figure:: startup.png

   Start-up of the sensor node from a 10 us supply ramp at typical with 3 pF (chain testbench, E+S).

.. figure:: capacitance_noise.png

   Capacitance noise of one conversion against conversion time at 3 pF (model, M).

Counter timing, power and area
------------------------------

sabcap_counter is synthesised by Yosys and placed and routed by the stock OpenROAD flow on sg13g2_stdcell (flow/, ``make flow``). The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and each corner is then timed alone on the routed design with its extracted parasitics and a 5% derate. osc and rst_n are asynchronous to clk. They are held to a path of at most a fifth of the clock period, and no hold or removal check is made on them. The other inputs and every output have a budget of a fifth of the period outside the block.

.. list-table:: Counter timing
   :header-rows: 1

   * - Parameter
     - Value
   * - clk period
     - 62.5 ns (16 MHz)
   * - conversion time
     - 2^k periods of osc
   * - valid after the osc edge that ends a conversion
     - 2 to 3 clk periods
   * - valid width
     - 1 clk period
   * - first valid after reset
     - 2 conversions after the first rising edge of osc
   * - count range
     - 1 to 2^21 - 1, the top value with overflow

.. list-table:: Routed counter, from the flow bench in the clean-clone CI run of commit ad9853b (2026-12-25)
   :header-rows: 1

   * - Figure
     - Value
   * - route violations (detailed-route checker and antenna check)
     - 0
   * - worst setup slack, slow / fast
     - 10.171 / 11.516 ns
   * - worst hold slack, slow / fast
     - 0.271 / 0.116 ns
   * - cells (fillers excluded)
     - 607
   * - standard-cell area
     - 9348 um2
   * - core / die area
     - 27,862 / 41,276 um2
   * - power at 16 MHz
     - 175 uW

The worst setup path is the bound on rst_n and osc. Between registers the slack is larger. The power is OpenSTA's estimate at the typical Liberty (1.2 V, 25 C) with osc toggling at 500 kHz and log2_periods held, and most of it is the clock tree and the 76 registers that run at 16 MHz. The flow's GDS has not been through KLayout's DRC or LVS.

Layout
------

The core, the bias and the mirror bank are drawn (doc/layout.rst). The comparator, the reference and the hold block are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
   * - core
     - 303.1 x 247.5
   * - bias
     - 210.5 x 147.3
   * - mirror_bank
     - 106.1 x 103.9

.. image:: layout_core.png
.. image:: layout_bias.png
.. image:: layout_mirror_bank.png

Known limitations
-----------------

The rows and parts still open are listed in signoff/pending, which every sign-off run prints.

- The DC e at slow_hot lies over 12% in 2 of 64 mismatch samples (at most 14.22%), and the dynamic e at slow_cold with 4 pF under 3.5% in 1 of 64 (2.45%). sigma(e) is 0.86 point at slow_cold and 1.17 at slow_hot, and the 4.0% margin aimed at for the dynamic e holds in 62 of 64 samples.
- The second harmonic at the sensor node is 0.27 to 0.75% over the sign-off corners, most of it from the limiter's tail, against the 0.2% aimed at.
- At one crossing of the specification's ranges (ff_hot_low, 1.08 V and 85 C, 2 pF) the integrator B phase is 5.41 mrad (doc/crossings.rst).
- The capacitance noise is an estimate from small-signal .noise densities, because ngspice has no periodic noise analysis and its devices are silent in transient.
- The comparator, the reference and the hold block are simulated as schematics.
- The chain testbench holds log2_periods at 3. The counter's other settings, its changes of k and its overflow are covered by the logic testbench.
