Design notes
============

Each entry is a failure met while designing the first cut or its revision, with its cause and the fix that went into the circuit. Figures come from ``signoff sim`` runs of the named bench at the named corner on the schematic.

Oscillator core
---------------

Low NMOS output resistance
   The sg13_lv_nmos gives only about 1 Mohm of output resistance at 2 uA, even at L = 8 um, so a plain degenerated NMOS sink left ota_degen near 2.5 Mohm. A cascode does not fit under an output near 0.28 V at slow_cold. The NMOS loads and mirrors are self-cascoded (1u/0.5u under 12u/0.4u), which gives 9 Mohm at the output. That is still short of the 14 Mohm budget (see the next entry).

Mirror lag
   The first self-cascoded mirrors had a large gate area and lagged 27 mrad at f0. Small gates bring the lag to 12 to 18 mrad, and a 4 um by 4 um cap_cmim across Rs cancels it together with the n-well, rppd and tail capacitances. The phase bench prints 0.75 mrad for int_a and 0.07 mrad for int_b at typ. The cancellation rests on the bank's tail capacitance, so the extracted layout must be checked against it.

Pair too far into weak inversion for gm0 Rs
   A 24u/0.13u pair reached gm0 Rs of about 6. A 48u/0.25u pair gives about 9.

e too high
   With the limiter's 0.75 uA tail the limiter gm was 10.9 uS, so e was 12% at typ and 10 to 11% at the slow corners. Rs was lowered to 640 um of rppd (165 kohm), which sets Rs/Rb = 640/262 and e near 7.5% at the slow corners.

f0 low
   The sensor node carries about 0.7 pF of its own besides Cx, so f0 was 466 kHz with C2 at 3 pF. C2 is 2.5 pF (41 um by 41 um).

Dynamic e far under the DC e
   The dynamic bench (real part of the sensor-node admittance where its imaginary part is zero, over the damping conductance) gave 2.73% at slow_cold with 4 pF on the first cut, against a DC e of 6.25%, and -1.41 to 5.80% over the 64 samples, 44 of them under 3.5%. n2's own conductance, seen through the integrator loop, and ref_lim moving in phase with the sensor node took most of the loss. The PMOS side of int_b's output carried half of n2's conductance, because its self-cascode top was 1u/0.3u. At 3u/1u that side holds about three times the resistance, and the dynamic e rose to 4.73% (dynamic bench, slow_cold, 4 pF, 2026-12-24). The NMOS side was swept over bottom and top sizes and degeneration inside the room at n2 and gave nothing better than the first cut's 1u/0.5u under 12u/0.4u, so it sets the remaining n2 loss. The longer top adds lag, which the lead capacitor across Rs takes back.

ref_lim coupled to the sensor node
   The follower's pair sat in an n-well tied to its tail, which swings half the sensor swing at f0. Its gate-to-well capacitance carried that into ref_lim in phase, 0.8% of the sensor swing. With the well on vdd the coupling falls to about a third, and the limiter's own common-source coupling is then the larger part. A 40u/4u pair on vdd loaded the sensor node with its gate-to-well capacitance and lowered f0 and the dynamic e, so the pair stays at 20u/4u.

Damping mirror mismatch
   The first cut's sigma(e) was 1.41 points at slow_cold and 1.94 at slow_hot. Runs with mismatch drawn in one group of devices at a time gave the damping cell's NMOS self-cascode bottoms (1u/0.5u, 5.5 mV of dvt) as the largest term by far, then the bias core, the bank units and the limiter. The damping cell is now its own block, ota_damp, identical to ota_degen except for 4u/2u NMOS and 1u/1u PMOS bottoms, because its slower mirror only adds susceptance at the sensor node, while the integrators keep their small gates for phase. sigma(e) is 0.84 points at slow_cold and 0.69 at slow_hot (conductance bench, 64 samples, 2026-12-24). The larger bottoms also lower the damping cell's systematic gain error differently with temperature, so the DC e at slow_hot now sits about 1.3 points under slow_cold.

   The shares below come from hand-run AC decks of the conductance bench at slow_cold, with mismatch drawn in one group of devices at a time (the kit's mm_ok switch) over 32 samples, 16 for the split within the damping cell and the bias, on the first cut with the longer PMOS tops. They are exploration figures, not sign-off runs. The dvt column is the Pelgrom estimate for one device (3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos over sqrt(W L)).

   .. list-table::
      :header-rows: 1

      * - term
        - devices
        - dvt of one device
        - sigma(e), points
      * - damping NMOS self-cascode bottoms
        - 1u/0.5u
        - 5.5 mV
        - 1.11
      * - damping PMOS self-cascode bottoms
        - 0.5u/0.5u
        - 4.4 mV
        - 0.26
      * - bank units (limiter tail against the rest)
        - 1.5u/8u
        - 0.64 mV
        - 0.47
      * - bias NMOS mirror and pbias feed
        - 4u/16u
        - 0.49 mV
        - 0.32
      * - bias beta-multiplier PMOS
        - 40u/4u
        - 0.17 mV
        - 0.29
      * - bias pbias diode units
        - 1.5u/8u
        - 0.64 mV
        - 0.23
      * - bias rppd
        - Rb and mirror degeneration
        -
        - 0.11
      * - limiter mirrors
        - 2u/2u NMOS, 1u/2u PMOS
        - 1.95 mV, 1.56 mV
        - 0.34
      * - int_a and int_b
        -
        -
        - 0.10
      * - ref_lim follower
        -
        -
        - 0.06

   With ota_damp's 4u/2u and 1u/1u bottoms the damping cell's share falls to 0.32 points in the same kind of run. The bank units and the bias core are now the largest terms.

Larger limiter mirrors lost e at f0
   Limiter mirrors of 4u/4u and 2u/4u (four times the area) raised the DC e at slow_cold from 6.8% to 7.9%, but the dynamic e fell, because the slower mirrors lose gm at f0 (dynamic bench, slow_cold, 4 pF, 2026-12-24: 3.92%). The limiter keeps its 2u/2u and 1u/2u mirrors.

Follower offset at the 2 mV check
   With its long devices stacked in three and its well on vdd, the ref_lim follower sat 2.2 to 2.3 mV off the sensor node in 2 of 64 samples at slow_cold and slow_hot, so the conductance and dynamic benches refused those samples (conductance, 2026-12-24). The follower's mirrors run in weak inversion at 15 to 62 nA, so their dvt counts one for one at the input, and long devices do not help. Doubling the NMOS mirrors brought every sample within 2 mV.

e centring
   With the changes above, Rs of 656 um gave dynamic e from 3.29 to 7.40% at slow_cold with 4 pF, two samples under 3.5%. Rs of 661 um raises e by about half a point. The dynamic bench then gives 4.12 to 8.31% at slow_cold with 4 pF and 7.93 to 10.18% at fast_hot with 2 pF, and the conductance bench 7.09 to 10.74% at slow_cold and 6.02 to 9.55% at slow_hot (64 samples each, 2026-12-24). The chain at slow_cold with 4 pF swings 51.1 mVpp, against 51.05 mVpp from 8 n UT sqrt(e) with the dynamic bench's nominal 6.46% and n of 1.25. At fast_hot with 2 pF it swings 99.1 mVpp against 92.1 mVpp from the bench's 8.91%, so n of 1.25 reads about 7% low there (chain and dynamic benches, 2026-12-24).

Integrator lead at slow_cold
   After the changes above the phase bench gave a lead at slow_cold (int_a 1.68 mrad and int_b 0.91 mrad with 2 pF), which costs dynamic e where it is smallest. The lead capacitor across Rs went from 4.4 um to 4.15 um on a side. slow_cold with 2 pF then gives -0.01 and -0.77 mrad, and fast_hot with 2 pF -3.74 and -4.61 mrad, against the 5 mrad rows (phase bench, 2026-12-24). The spread of about 4.6 mrad between those two corners leaves little room either way.

Bias and mirror bank
--------------------

Slow pbias
   With 2u/12u bank units and four diode units carrying Iref, about 15 pF of gate capacitance on pbias slewed 0.4 V at 1 uA, so the bank settled in 9.6 us at slow_hot. Smaller units (1.5u/8u) and eight diode units carrying twice Iref bring it to 6.0 us.

Start-up leakage
   A 1u/1u start-up pull-down leaked 14 nA into gp at fast_hot (1.4% of Iref). At 0.5u/5u it leaks 2.9 nA.

Core units in moderate inversion
   At L = 2 um the beta-multiplier units were in moderate inversion and the drop on Rb was 71.5 mV instead of n UT ln 8. At L = 4 um it is 76.4 mV.

Devices beyond the model's range
   The beta multiplier's NMOS mirror and its pbias feed (4u/16u), the start-up sense device (8u/16u), the start-up pull-up (two 0.5u/40u) and the follower's long devices (30 um) lay outside the lv MOS model's L range of 0.13 to 10 um. Each is now a series stack of devices inside the range with the same total length.

DC e spread with process
   The conductance bench gives a DC e of 7.46% at slow_hot, 8.81% at slow_cold, 10.57% at typ and 11.84% at fast_hot (nominal, 2026-12-24), a spread of 4.4 points from ss to ff against the 2 points aimed at. The beta-multiplier units are still near moderate inversion and gm0 Rs of the degenerated pairs is still about 9, so the residue 2/(gm0 Rs) and the drop on Rb move with process. The dynamic e holds both of its rows at this spread, but the core has not been moved deeper into weak inversion yet, so this is not fixed. sigma(e) at slow_cold is 0.84 points against the 0.8 aimed at, and the bank units and the bias core are its largest remaining terms.

Start-up fault not caught
   A first planted slip (the start-up sense device's gate moved to gp) passed at typ, because the supply ramp alone starts the core. The planted fault now moves the start-up device's drain to gn, which leaves the core at zero current.

Follower and comparator
-----------------------

Follower offset
   The 4:1 output mirror feeding the PMOS mirror sat 0.4 to 0.5 V above its diode with a low output resistance, which gave 2.7 mV of systematic offset. Self-cascodes whose upper device is 60 times the lower device's W/L keep the long device saturated, and the offset is 0.15 mV.

Hysteresis collapse
   With a cross-pair ratio of 1.08 the hysteresis was 1.45 mV at typ and 0.15 mV at fast_hot, because drain-induced barrier lowering in the cross pair cancels most of a small ratio. Longer loads and a ratio of 1.16 give 5.45 mV at typ. The ratio is set by simulation, not by the weak-inversion formula. fast_hot still has only 2.95 mV.

Comparator delay
   Long loads (L = 10 um) and a large pair put too much capacitance on the x nodes, so the delay was near 560 ns. A 16u/1u pair and 1.5u/3.75u loads bring it to about 320 ns at 25 mVpp, equal on both edges within 6 ns.

Comparator kickback held the oscillation at 7 mVpp
   In the first whole-circuit chain run at typ the sensor node settled at 6.6 mVpp with 3 pF and 8.4 mVpp with 2 pF, while the core alone reached 57 mVpp. Moving the comparator's input off n2 restored 57.5 mVpp. The regenerating x nodes reached the input gates through the pair's gate-drain capacitance, and near the trip point that current took energy out of n2. PMOS cascodes with their gates on vss now sit between the pair and the x nodes, and the chain gives 57.5 mVpp at typ with 3 pF.

Start-up after the supply-ramp kick
   The displacement from the 10 us supply ramp decays before the oscillation can grow, because e is negative while the ref_lim follower slews to the sensor node's level (its output current is 62 nA into 11.5 pF, so it takes 90 to 100 us). The swing then grows again from the simulator's residue, not from the kick. With a 500 us chain the slow corners had not settled at 3 and 4 pF. The chain now runs 800 us, and the sign-off run of 2026-12-23 gave a worst start-up of 256 cycles at slow_cold with 3 pF against the 300-cycle limit. This is not fixed. A follower that slews faster at start-up, or a kick that survives the settling, is needed before the margin can be trusted.

Benches
-------

Stability operating point
   With the comparator in the stability bench the operating point did not converge (gmin and source stepping failed) whenever both comparator inputs sat at the same level, and the transient fallback left the followers unsettled, which gave meaningless margins. The bench now loads n2 and cref with the comparator's input gate capacitance and sinks its tail current in a diode. This converges at typ. At slow_cold, slow_hot and fast_hot the operating point still lands with ref_lim and cref 0.08 to 0.2 V below their inputs, although the chain transients show both followers on their inputs at every corner and the follower alone tracks from 0.1 to 0.5 V at slow_cold. The stability and trip benches now check that both followers sit within 5 mV of their inputs and print no figure otherwise, so the stability rows stay open at those corners.

Phase wrap
   The damping loop's margin was printed as 451 degrees because the unwrapped phase had gained a turn. The margin now uses the wrapped phase.

Chain time-out
   The chain runs 800 us of whole-circuit transient, and the sign-off runs its 16 corner and sensor cases beside the 192 mismatch runs of the other benches. Under that load the fast_hot run with 2 pF (the highest frequency, so the most time points) once passed the 10-minute limit set for the bench, while it had finished inside it in the two runs before. The bench's limit is now 30 minutes, the most that a run may take.
