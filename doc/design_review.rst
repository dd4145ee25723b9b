Design review
=============

The plan was reviewed before any design work by reading it against the specification, the locked rows and the reference paper, and working each case by hand from the kit's model files. A second review of the plan followed with four more cases (S1 to S4). The first cut was then reviewed with its own benches (C1 to C9), the revised plan once more (D1 to D7), the drawn blocks by their extracted netlists (L1 to L9), the drawn blocks once more in the sign-off on a clean clone (E1 to E5), and the signed-off design by its netlists, pending entries and plots (F1 to F7, F4 with the work on the model). Each finding is listed with its failing case, its severity, the fix or the reason for none, and what covers it. A row marked pending is on signoff/pending and is printed by every sign-off run.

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
     - epsilon row, 64 samples at slow_hot and slow_cold
   * - R2
     - Every first-order current ratio (Iref error, limiter tail against the bank, output-mirror gains) was missing from the e budget, so sigma(e) was 2.5 to 3.5 points.
     - serious
     - DC target of 7.5%, bank outputs as whole counts of one strong-inversion unit, degenerated mirrors, K = 8 with large core units, and the conductance bench drives the core from the real bias and bank.
     - epsilon row
   * - R3
     - Large integrator mirrors put a 2 to 5 MHz pole in each integrator, 0.05 to 0.3 rad of lag at f0 against 5 mrad allowed.
     - serious
     - Small integrator mirrors with rppd degeneration, pole above 30 MHz, and the net phase of each integrator budgeted at 5 mrad.
     - project rows integrator_a_phase and integrator_b_phase (bench phase, every corner), met on the schematic at 2.4 mrad or less
   * - R4
     - The comparator threshold sat three OTA offsets away from n2's mean, so 2.7 to 21% of parts at 2 pF would never toggle.
     - serious
     - The comparator's reference cref is the slow mean of n2 through its own follower.
     - project row comparator_trip (bench trip, 64 samples at slow_cold), met in all 64 samples
   * - R5
     - A shared high-impedance ref carried a fraction of the sensor signal into the limiter, taking 1.2 to 2.4 points of dynamic e.
     - serious
     - ref_lim is a node of its own with at least 10 pF (the follower's load), and the model carries its admittance.
     - amplitude row at 4 pF; model_frequency and capacitance_noise rows
   * - R6
     - count[19:0] wrapped at log2_periods = 15, and a live compare of k let a change run a conversion long.
     - serious
     - count[20:0] with an overflow flag, k latched at each start, and a conversion abandoned when log2_periods changes.
     - logic_bench row
   * - R7
     - An edge detector whose history resets to 0 took a high osc at reset release as an edge, giving a short first result.
     - minor
     - Edges count only after the history holds a synchronised sample, and the first result after reset is dropped.
     - logic_reset and logic_bench rows
   * - R8
     - e = 3% less sensor loss gives 28.8 mVpp at n = 1.15, below the 30 mVpp floor at -40 C.
     - minor
     - The dynamic e must stay at 3.5% or more at slow_cold with 4 pF.
     - amplitude row; dynamic_epsilon row (S1)
   * - R9
     - A dynamic e of 6 to 7% at typical gives a THD of 0.76 to 0.9%, near or over the 0.8% stretch goal.
     - minor
     - None. The stretch row gates nothing and the DC target stays at 7.5% for the binding e row.
     - thd_typical stretch row, printed
   * - R10
     - The model's frequency left out the limiter's phase lag and the output conductances (-1.8 to -7.8% at 2 pF).
     - minor
     - The model solves the full 2 by 2 complex admittance at f0.
     - model_frequency row (model bench, every corner)
   * - R11
     - The impulse sensitivity of a sinusoid has no DC term, so the model could not see flicker noise.
     - minor
     - Flicker enters the model as frequency modulation through Gm's dependence on the integrator tail currents, from their .noise densities and the measured residue.
     - capacitance_noise row (model bench, every corner)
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
     - dynamic_epsilon row (bench dynamic, 64 samples at slow_cold with 4 pF)
   * - S2
     - The n-well of each source-tied PMOS pair loads both ends of Rs (about 0.23 mrad of lead per fF), and no four-terminal MOS model carries it.
     - serious
     - The drawn wells are measured: each source-tied well is named on TEXT (63/0) by its layout script, and measure/extracted.py adds its junction capacitance from its drawn area and perimeter to Magic's extraction (33.7 fF for each OTA tail).
     - integrator phase rows on the extracted core; tests/test_extracted.py
   * - S3
     - The extracted core is judged only by the DC e row, so extra mirror-gate wiring of 30 fF (12 mrad per integrator) could push THD at 2 pF over 2% unseen.
     - serious
     - Every bench runs on the extracted core, bias and bank, so the integrator phase rows and the chain's amplitude and THD at fast_hot with 2 pF include the drawn wiring.
     - integrator phase, amplitude and thd rows in the sign-off run
   * - S4
     - After a change of log2_periods, a valid count could belong to the old setting with nothing to show it.
     - minor
     - A change of log2_periods abandons the conversion under way, so every result is counted over one setting.
     - logic_bench row, with a change just after valid

Review of the first cut
-----------------------

The landed first cut was read again and its benches were run on the schematic at the four corners, with the 64 fixed-seed samples where named, and with AC runs of the core at the loop's own operating point.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow_cold with 4 pF the dynamic e (real part of node 1's admittance where its imaginary part is zero, over the damping conductance) is 2.97% against a DC e of 6.25%, and over 64 samples it spans -1.05 to 6.03%, so parts that pass the DC row never reach 30 mVpp.
     - serious
     - A dynamic bench of the core with its real bias, bank and reference, Rx and Cx, and every loop closed, with two rows of its own. int_b's PMOS self-cascode tops went from 1u/0.3u to 3u/1u, the ref_lim follower's pair well moved from its tail to vdd, and Rs was lengthened to 661 um to centre e. The NMOS side of n2's conductance is unchanged, because no size within the room at n2 did better, and no negative-conductance cell was built. The runs of 2026-12-24 give 4.12 to 8.31% over the 64 slow_cold samples with 4 pF and 7.93 to 10.18% over the 64 fast_hot samples with 2 pF.
     - dynamic_epsilon row (bench dynamic, 64 samples at slow_cold with 4 pF) and the epsilon row
   * - C2
     - sigma(e) is 1.41 points at slow_cold and 1.94 at slow_hot, and 2 of 128 DC samples exceed 12%.
     - serious
     - The damping cell is its own block, ota_damp, with 4u/2u NMOS and 1u/1u PMOS self-cascode bottoms. sigma(e) is 0.84 points at slow_cold and 0.69 at slow_hot (conductance bench, 64 samples, 2026-12-24), so slow_cold is still above the 0.8 point aimed at. The bank units and the bias core are now the largest terms and are unchanged. The damping cell is no longer identical to the integrators, which the specification asks for, so that cell stands in signoff/pending.
     - epsilon row
   * - C3
     - The DC e moves from 6.25% at slow_cold to 9.84% at fast_hot, because the beta-multiplier units sit in moderate inversion and gm0 Rs leaves a process-dependent residue.
     - serious
     - Not fixed. The DC e is 7.46% at slow_hot, 8.81% at slow_cold, 10.57% at typ and 11.84% at fast_hot (conductance bench, nominal, 2026-12-24), 4.4 points against the 2 aimed at. The beta multiplier has not been moved deeper into weak inversion. The epsilon, dynamic_epsilon and dynamic_epsilon_high rows hold at this spread.
     - epsilon row at the slow corners, thd row at fast_hot
   * - C4
     - The supply-ramp kick decays while the ref_lim follower slews for 90 to 100 us with e negative, so the oscillation grows from the simulator's residue.
     - serious
     - A hold block ties ref_lim to the sensor node and cref to n2 through NMOS switches until a timer off pbias lets go, 28 to 55 us after the ramp starts, once ref has settled. The oscillation then grows from the switches' release step. At slow_cold with 3 pF a tenfold tighter reltol moved the start-up figure by less than 0.01% (chain, 2026-12-24).
     - startup row, the ref_lim lag row and the chain run at tighter reltol in the design notes
   * - C5
     - The stability and trip benches' false operating point is ngspice's 10 us transient-op fallback, which leaves a follower off its input.
     - serious
     - The stability bench holds n2 at ref with a controlled source, which does not load ref, and its operating point then converges by gmin stepping. The trip bench allows 2000 iterations a sweep point. Both benches switch the transient fallback off, so an operating point that does not converge ends the run, and both still refuse figures when a follower is more than 5 mV off its input.
     - damping_stability, follower_stability and comparator_trip rows at every corner and sample
   * - C6
     - The chain's measurement gave start-up, THD and frequency for an oscillator swinging 73 nV.
     - serious
     - Below a steady swing of 1 mV the measurement prints the amplitude alone and refuses the other figures with a reason.
     - measurement tests (a decaying waveform, and swings on both sides of the floor)
   * - C7
     - The integrator phase rows held n2 and node 1 with sources, printed magnitudes only and ran at 3 pF only.
     - minor
     - The phase bench prints the signed phase at 2, 3 and 4 pF, and the dynamic e row judges the loop as a whole.
     - integrator_a_phase, integrator_b_phase, dynamic_epsilon
   * - C8
     - The bias bench loaded the bank with stand-ins and a reference of its own, and every bench repeated the reference wiring.
     - minor
     - The reference resistor and capacitor are one block (reference), used by the top level and every bench, and the bias bench loads the bank with the real next stages.
     - bias_start row
   * - C9
     - A result whose last edge meets a change of log2_periods carries the old k with nothing to show it.
     - minor
     - The counter gives out the k of each result (count_log2_periods) beside count, loaded with it. The logic testbench changes log2_periods on the clock of a finishing edge and one clock before it, and checks the k of every result against its reference model.
     - logic_bench row

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A cascode under n2 needs about 0.36 V at n2's lowest point at slow_cold, while int_a's tail leaves the bank units their room only while ref stays under about 0.36 V.
     - serious
     - No cascode. int_b's PMOS side got a longer self-cascode top within the room. The dynamic bench prints n2's lowest point, int_a's tail at n2's highest point and the smallest bank source-drain voltage. At slow_cold with 4 pF these are 0.224 V, 0.689 V and 0.364 V nominal (dynamic bench, 2026-12-24).
     - dynamic bench at slow_cold, dynamic_epsilon row
   * - D2
     - Halving the residue or raising C2 costs supply current (about 52 uA) or THD (2.15% at fast_hot with 2 pF).
     - serious
     - gm0 Rs stays near 9 and C2 at 2.5 pF. The chain gives 32.8 uA at typ and THD of 1.17% at fast_hot with 2 pF (chain, 2026-12-24).
     - supply_current and thd rows
   * - D3
     - With sigma(e) of 1.0 point the dynamic and DC ends met only at the typical worst of 64 samples, and the integrator phase was missing from the loss table.
     - serious
     - sigma(e) is 0.84 points at slow_cold and 0.69 at slow_hot on the schematic (0.93 and 0.67 on the extracted blocks with the larger follower mirrors), the phase rows print the signed phase, and the lead capacitor across Rs is sized for a small net lag at every corner. Both e rows and both dynamic rows held over their 64 samples on the schematic. On the extracted blocks the epsilon row and dynamic_epsilon_high hold, and dynamic_epsilon holds by 0.08 points in its worst sample since the redraw of E3 (L7).
     - epsilon, dynamic_epsilon and the signed phase rows
   * - D4
     - A tie or boost released when the bank settles lets the follower trail ref by up to 37 mV, so e stays negative and the seed shrinks to the simulator's residue.
     - serious
     - The hold block's timer lets go 28 to 55 us after the ramp starts, after ref is within 5 mV of its final value, and the chain prints the largest lag of ref_lim behind the sensor node's mean after the release.
     - startup row, ref_lim_lag row, chain run at tighter reltol in the design notes
   * - D5
     - A 5 mV error of ref_lim lowers e by 1.1 points at slow_cold, and the e benches did not check it.
     - minor
     - The conductance and dynamic benches print no figure when ref_lim is more than 2 mV off the sensor node. On the extracted core, whose follower draws its mismatch finger by finger, sample 36 first missed that check at both slow corners (2.16 and 2.27 mV, L9). The follower's mirrors now have twice the area, and ref_lim sits at most 1.49 mV off the sensor node over the 128 slow samples.
     - epsilon and dynamic_epsilon rows
   * - D6
     - The beta multiplier's mirror and pbias feed (16 um), the start-up devices (16 and 40 um) and the follower's long devices (30 um) lay outside the lv model's range.
     - minor
     - Each is a series stack of devices of 10 um or less with the same total length.
     - the netlists of bias and follower
   * - D7
     - A dynamic e of 12% gives a THD of 2.3% at fast_hot with 2 pF at the measured 1.5 times e/8.
     - minor
     - A row of the project's own holds the dynamic e at 10.5% or less at fast_hot with 2 pF.
     - dynamic_epsilon_high row

Review of the layout
--------------------

The drawn core, bias and bank were reviewed by their extracted netlists: the capacitance of each net, the phase and dynamic benches at the four corners, and the 64 mismatch samples of the e benches, all on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The first bank's shielded full-width output tracks carried 375 fF per output. On the tails of the degenerated pairs that is 80 mrad of integrator lead at slow_cold with 2 pF, and the bias start-up took 11.1 us at slow_cold.
     - serious
     - One short segment per unit row and one trunk per output, on alternating Metal2 and Metal4 tracks: at most 23.0 fF per output and 0.48 fF between the two tails of one pair.
     - integrator phase rows, bias_start row
   * - L2
     - The sensor and n2 buses ran side by side in the core's channel (13.6 fF), which lags int_b and leads int_a by 4.8 mrad.
     - serious
     - ref runs between them (1.8 fF).
     - integrator phase rows
   * - L3
     - The extraction ties each resistor body to ground through 1e15 ohm, which ran the chain ten times slower, and with lower ties one mismatch sample lost its operating point.
     - serious
     - measure/extracted.py ties those nodes through 1e11 ohm and joins series rppd segments into devices of four.
     - every extracted run; tests/test_extracted.py and tests/test_netlist.py
   * - L4
     - Joined into one device, Rs carries half of its body capacitance at each end, three times the lead of the distributed line (8.7 mrad at fast_hot with 2 pF).
     - serious
     - Rs stays a ladder of six sections, within 0.15 mrad of the fully segmented netlist.
     - tests/test_netlist.py; integrator phase rows
   * - L5
     - Rs (core) and Rb (bias) sit in different blocks, so they cannot be interleaved.
     - minor
     - Both are drawn from the same 27.55 um segment (24 and 11 of them), so the segment's contact and end resistance cancels in Rs/Rb.
     - epsilon row on the extracted netlists
   * - L6
     - Magic counts gate poly over an n-well as wiring capacitance, on top of the model's gate capacitance (175 fF on pbias, 191 fF from gp to sp2).
     - minor
     - None. The figures are pessimistic there, and the bias start-up meets its row.
     - bias_start and bias_alone_start rows
   * - L7
     - On the extracted netlists sigma(e) is 0.93 points at slow_cold against 0.84 on the schematic, and the dynamic e at slow_cold with 4 pF falls under 3.5% in 1 of 64 samples (2.83%, sample 3).
     - serious
     - Not closed by a design change. A larger lead capacitor (4.6 um) lowers the dynamic e by 0.6 points, and re-centring the DC e leaves no room under 12% at slow_cold. Cutting sigma(e) needs larger bank units and bias core, and a new layout. With the self-cascode tops in two fingers (E3) every sample is drawn anew, and all 64 samples lie within 3.58 to 8.11% with a sigma of 0.92 points, so the row is met by 0.08 points in its worst sample. That margin comes from the new draw, not from a fix.
     - dynamic_epsilon row
   * - L8
     - int_b lags int_a by about 3.5 mrad on the extracted core, from its wiring to n2, and reaches 6.9 mrad at fast_hot and 5.8 mrad at slow_hot with 2 pF.
     - minor
     - Not closed. A 4.6 um lead capacitor brings every phase within 5 mrad but costs 0.6 points of dynamic e at slow_cold, where that row has 0.08 points of room. With the two-finger tops (E3) int_b lags 6.17 and 5.45 mrad at fast_hot with 2 and 3 pF, and every other corner is within 5 mrad.
     - integrator_b_phase row (pending)
   * - L9
     - The drawn follower's offset had a sigma of 0.69 mV over the 64 slow_hot samples, and sample 36 put ref_lim 2.16 and 2.27 mV off the sensor node at slow_cold and slow_hot, so the e benches gave no figure there. Its largest shares were the quarter NMOS stack xm4 (0.63 mV), the pair, and the PMOS mirror.
     - serious
     - The NMOS mirror stacks are six devices of 10 um instead of three and the PMOS mirror's long devices 2 um wide instead of 1 um, with the upper devices resized to keep 60 times the lower w/l. The sigma is 0.61 mV, and ref_lim sits at most 1.49 mV off over the 128 slow samples. The follower's phase margin fell from 81.6 to 74.5 degrees at fast_hot, and the core grew to 267.7 by 204.0 um. With the new mismatch draws some slow_cold samples of the DC trip sweep lost a point past the trip (E2).
     - epsilon, dynamic_epsilon_high, follower_stability and comparator_trip rows

Review of the drawn blocks in the sign-off
------------------------------------------

The landed drawn blocks were run through the whole sign-off on a clean clone, their netlists and logs were read, and the time of each bench was measured.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The sign-off took 4419 s of ``make check`` on 8 cores before the model was added. The chain's 15 transients took 235 CPU minutes, 14 to 22 minutes each, and the trip bench's 64 DC sweeps 197.
     - serious
     - The trip points come from a transient (E2). The chain integrates with trap at 50 ns steps and sets ngspice's trtol back to 7, which the XSPICE devices had cut to 1, for half the Newton iterations and figures within 0.34% of a run at 10 ns and a reltol of 1e-5. The four cells that benches place outside the core are simulated with their fingers joined. The circuits, corners, sensor values, views and the co-simulated counter are unchanged.
     - the README's sign-off time and CPU minutes per bench: 1357 s of ``make check`` and 158.6 CPU minutes, the chain 61.7 and the trip bench 40.8 (clean clone of commit 344b4bb)
   * - E2
     - A DC sweep through the comparator's regenerating latch has no solution past each trip point, and 6 of 64 samples at slow_cold gave no figure.
     - serious
     - One transient with a 1 uF sensor, which holds the oscillator still, carries the input shift from -20 to +20 mV and back at 160 V/s with trap and 0.1 us steps. Gear held the latch on its unstable old state past the fold and lost up to 48 samples.
     - comparator_trip row, 64 samples at slow_cold, 2.07 to 7.88 mV against 12 mV (clean clone of commit 344b4bb); tests/test_trip.py
   * - E3
     - The upper NMOS of ota_degen's and ota_damp's self-cascodes were single fingers of 12 um, outside the lv model's 10 um per finger.
     - minor
     - Two fingers of 6 um with the drain on the middle strip, in the schematic and the layout. The integrator phases moved 0.6 to 1.8 mrad towards lead.
     - the netlists (``ng=2``, 6u fingers in the extraction); the core's LVS; integrator phase rows
   * - E4
     - The stability bench and the top level placed ota_damp, ota_degen, ota_limiter and the followers as schematics, which no longer carry wire or well loads.
     - minor
     - Each of the four cells has its own extraction with its drawn wells (``make netlists``), and every bench that places one outside the core simulates it. Their DRC and LVS are those of the core's configuration.
     - damping_stability (91.69 to 92.57 deg), follower_stability (73.93 to 78.83 deg) and the chain rows (clean clone of commit 344b4bb)
   * - E5
     - The damping cell differs from the integrators, where the specification names a third identical cell.
     - minor
     - Closed by ota_degen in all three places (F2).
     - the core's netlist and LVS; the epsilon and dynamic rows

Review of the signed-off design
-------------------------------

The signed-off design was read as netlists, pending entries, benches and datasheet plots, and a clean clone was run through ``.ci/run``. The figures under Covered by come from the clean-clone sign-off run of 2026-12-25 on the revision that answers these findings, unless a bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The dynamic e met its row by a redraw of the samples, not by design: sample 7 gave 3.575% against 3.5% at slow_cold with 4 pF, and with sigma(e) of 0.92 point about half of all draws of 64 samples would miss.
     - serious
     - Not closed. The bias went to K = 24 with larger mirrors, every bank unit became a stack and the limiter's tail units four times the area, the damping cell's bottoms grew, and the loss from the DC to the dynamic e fell by 1.6 points with longer NMOS tops. sigma(e) is 0.86 point at slow_cold and 1.17 at slow_hot, and sample 51 lies 3.9 sigma under the mean. The 4.0% margin is not reached.
     - dynamic_epsilon (pending: 2.45 to 7.33%, one sample under 3.5%); epsilon (pending at slow_hot); the shares table in doc/design_notes.rst; ``make chain-mismatch``, not run through on this revision (chain_mismatch, pending)
   * - F2
     - The attempts at one cell in all three places left e off centre by about 2.2 points of DC e.
     - serious
     - ota_degen is the damping cell and ota_damp is removed. e is centred with Rs segments of 27.76 um against Rb's 17 of 25.93 um, and ref at 0.44 V brings slow_hot to slow_cold.
     - epsilon (6.81 to 11.73% at slow_cold, 7.80 to 14.22% at slow_hot, pending), dynamic_epsilon_high (6.99 to 10.33%)
   * - F3
     - int_b lagged int_a by about 3.5 mrad from one cell, because of where it was drawn.
     - serious
     - int_a and int_b are drawn as mirror images, the bank's six tails carry 23.7 to 24.2 fF, and one lead pair of 3.84 um serves both. The node-by-node comparison of the two extractions is in doc/design_notes.rst.
     - integrator_a_phase (0.52 to 4.08 mrad), integrator_b_phase (0.68 to 4.54 mrad); crossings (pending: int_b 5.41 mrad at ff_hot_low with 2 pF)
   * - F5
     - f0 at typical with 3 pF was 459 kHz, 2% inside the row's lower end, and the THD there 0.83% against the 0.8% stretch goal.
     - minor
     - C2 of 36 um (1.95 pF) and the longer NMOS tops raise f0 and Q together.
     - frequency (504.9 kHz), thd_typical (0.795%)
   * - F6
     - The second harmonic was 0.41% at typical with 3 pF and 1.39% at sf_cold with 4 pF, which van der Pol limiting does not make.
     - serious
     - The ota_degen pairs were short of room between their tails and NMOS diodes at sf_cold, so each cell's Gm moved with its input's common mode. ref rose from 0.35 to 0.44 V at typ. At typ the limiter's tail coupling through its gate capacitance makes most of what is left. The chain prints hd2_pct.
     - thd (at most 1.12%), thd_typical (0.795%), hd2_pct of the chain (0.27 to 0.75% over the sign-off corners against the 0.2% aimed at, mostly the limiter's), the harmonics bench (``make harmonics``); the crossings' chain runs were not repeated
   * - F7
     - The datasheet put the highest THD at fast_hot, left g_damp as measured undefined, and promised a result from any stalled oscillator.
     - minor
     - The datasheet and the dynamic_epsilon_high reason are corrected.
     - none: documents only
