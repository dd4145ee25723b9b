Design review
=============

The plan was reviewed before any design work by reading it against the specification, the locked rows and the reference paper, and working each case by hand from the kit's model files. A second review of the plan followed with four more cases (S1 to S4). Each finding is listed with its failing case, its severity, the fix or the reason for none, and what covers it. A row marked pending is on signoff/pending and is printed by every sign-off run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - int_b's offset (4.6 to 11.7 mV sigma) moves the limiter off its centre, so e falls to about 1.3% at 2.4 sigma at slow_cold.
     - serious
     - The limiter compares with ref_lim, the slow mean of the sensor node through a follower with a gate input, so only the limiter's and the follower's own offsets act on e.
     - epsilon row, 64 samples at slow_hot and slow_cold (pending)
   * - R2
     - Every first-order current ratio (Iref error, limiter tail against the bank, output-mirror gains) was missing from the e budget, so sigma(e) was 2.5 to 3.5 points.
     - serious
     - DC target of 7.5%, bank outputs as whole counts of one strong-inversion unit, degenerated mirrors, K = 8 with large core units, and the conductance bench drives the core from the real bias and bank.
     - epsilon row (pending)
   * - R3
     - Large integrator mirrors put a 2 to 5 MHz pole in each integrator, 0.05 to 0.3 rad of lag at f0 against 5 mrad allowed.
     - serious
     - Small integrator mirrors with rppd degeneration, pole above 30 MHz, and the net phase of each integrator budgeted at 5 mrad.
     - project rows integrator_a_phase and integrator_b_phase (bench phase, every corner), met on the schematic at 2.4 mrad or less
   * - R4
     - The comparator threshold sat three OTA offsets away from n2's mean, so 2.7 to 21% of parts at 2 pF would never toggle.
     - serious
     - The comparator's reference cref is the slow mean of n2 through its own follower.
     - project row comparator_trip (bench trip, 64 samples at slow_cold); pending while 22 samples start from a false operating point
   * - R5
     - A shared high-impedance ref carried a fraction of the sensor signal into the limiter, taking 1.2 to 2.4 points of dynamic e.
     - serious
     - ref_lim is a node of its own with at least 10 pF (the follower's load), and the model carries its admittance.
     - amplitude row at 4 pF; model rows (pending)
   * - R6
     - count[19:0] wrapped at log2_periods = 15, and a live compare of k let a change run a conversion long.
     - serious
     - count[20:0] with an overflow flag, k latched at each start, and a conversion abandoned when log2_periods changes.
     - logic_bench row (pending)
   * - R7
     - An edge detector whose history resets to 0 took a high osc at reset release as an edge, giving a short first result.
     - minor
     - Edges count only after the history holds a synchronised sample, and the first result after reset is dropped.
     - logic_reset and logic_bench rows (pending)
   * - R8
     - e = 3% less sensor loss gives 28.8 mVpp at n = 1.15, below the 30 mVpp floor at -40 C.
     - minor
     - The dynamic e must stay at 3.5% or more at slow_cold with 4 pF.
     - amplitude row; dynamic_epsilon (S1, pending)
   * - R9
     - A dynamic e of 6 to 7% at typical gives a THD of 0.76 to 0.9%, near or over the 0.8% stretch goal.
     - minor
     - None. The stretch row gates nothing and the DC target stays at 7.5% for the binding e row.
     - thd_typical stretch row, printed
   * - R10
     - The model's frequency left out the limiter's phase lag and the output conductances (-1.8 to -7.8% at 2 pF).
     - minor
     - The model solves the full 2 by 2 complex admittance at f0.
     - model_frequency row (pending)
   * - R11
     - The impulse sensitivity of a sinusoid has no DC term, so the model could not see flicker noise.
     - minor
     - Flicker enters the model as frequency modulation through Gm's dependence on the bias currents.
     - capacitance_noise row (pending)
   * - R12
     - gm0 Rs of 10 does not fit 6.4 uA per integrator.
     - minor
     - 8 uA per ota_degen, 34 uA in all at typical.
     - supply_current row
   * - R13
     - An analog 16 MHz clock forces 256 time points per microsecond, so the chain could take 17 minutes a run.
     - minor
     - The clock is an XSPICE digital source and the chain counts 2^3 periods.
     - chain bench run time in the README
   * - R14
     - A one-sided 1 mV step moves 0.56 nA, below the current tolerance, and errs by 0.3% of e on the tanh curve.
     - minor
     - Small-signal conductances from an .ac analysis at the loop's own operating point.
     - epsilon row (bench conductance)
   * - R15
     - The output conductance of uncascoded OTAs lowers the dynamic e by up to 1% at 4 pF.
     - minor
     - Integrator output resistance of 14 Mohm or more; the conductance bench counts output conductance on the damping side.
     - amplitude row; epsilon row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The DC e row passes mismatch samples whose dynamic e at slow_cold with 4 pF is near 2%, which swing about 26 mVpp or never start, because the chain has no mismatch samples. The case holds for the first cut: the nominal chain at slow_cold with 4 pF swings 33.0 mVpp in the sign-off run of 2026-12-23, and 4 n UT sqrt(e) with n of 1.3 then puts its dynamic e near 2.5%, against a mean DC e of 6.4% over the 64 slow_cold samples.
     - serious
     - A row of the project's own for the dynamic e of the small-signal loop at 4 pF with Rx, 64 samples at slow_cold, at least 3.5%.
     - dynamic_epsilon (pending)
   * - S2
     - The n-well of each source-tied PMOS pair loads both ends of Rs (about 0.23 mrad of lead per fF), and no four-terminal MOS model carries it.
     - serious
     - Every source-tied n-well has an estimated well-to-substrate capacitance in the schematic, so the phase rows include it. Extracted netlists must carry it too.
     - integrator phase rows on the schematic; on the extracted core (pending)
   * - S3
     - The extracted core is judged only by the DC e row, so extra mirror-gate wiring of 30 fF (12 mrad per integrator) could push THD at 2 pF over 2% unseen.
     - serious
     - The integrator phase rows and one transient for amplitude and THD at fast_hot with 2 pF run on the extracted core.
     - extracted core (pending, no layout yet)
   * - S4
     - After a change of log2_periods, a valid count could belong to the old setting with nothing to show it.
     - minor
     - A change of log2_periods abandons the conversion under way, so every result is counted over one setting.
     - logic_bench row, with a change just after valid (pending)
