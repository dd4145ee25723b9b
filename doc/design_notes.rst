Design notes
============

Each entry is a failure met while designing the first cut, its revision or its layout, with its cause and the fix that went into the circuit. Figures come from ``signoff sim`` runs of the named bench at the named corner, on the schematic up to the Layout section and on the extracted blocks in it.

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

Chain with mismatch at slow_cold
   In the first cut 4 of the first 12 mismatch samples never started at slow_cold with 4 pF, and 2 were still growing after 800 us. ``make chain-mismatch`` on 2026-12-24 ran the chain at slow_cold with 4 pF over the first 16 samples: every sample started and settled. The table gives each sample's dynamic e from the sign-off run of the same day (dynamic bench, same seeds) beside the chain's figures. The amplitude follows the swing predicted by 8 n UT sqrt(e) with n of 1.25 within 4%, the smallest swing is 39.1 mVpp (sample 6, the lowest dynamic e of the 64 samples) and the longest start-up 62.8 cycles.

   ======  =========  =========  ==========  ========  =====
   sample  dynamic e  amplitude  predicted   start-up  THD
   ======  =========  =========  ==========  ========  =====
   1       6.71 %     51.7 mVpp  52.1 mVpp   48.0      0.68 %
   2       4.79 %     43.3 mVpp  44.0 mVpp   62.7      0.53 %
   3       6.32 %     50.7 mVpp  50.5 mVpp   52.5      0.63 %
   4       6.29 %     50.5 mVpp  50.4 mVpp   52.5      0.63 %
   5       5.98 %     48.7 mVpp  49.1 mVpp   53.3      0.61 %
   6       4.12 %     39.1 mVpp  40.8 mVpp   62.8      0.98 %
   7       6.67 %     52.4 mVpp  51.9 mVpp   50.5      0.66 %
   8       5.92 %     48.3 mVpp  48.9 mVpp   51.7      0.70 %
   9       6.87 %     53.5 mVpp  52.7 mVpp   50.6      0.70 %
   10      6.50 %     51.4 mVpp  51.2 mVpp   50.3      0.72 %
   11      5.18 %     44.7 mVpp  45.7 mVpp   57.1      1.03 %
   12      4.57 %     41.6 mVpp  42.9 mVpp   62.3      0.54 %
   13      7.51 %     54.6 mVpp  55.1 mVpp   45.7      0.89 %
   14      7.47 %     55.9 mVpp  54.9 mVpp   47.3      0.81 %
   15      5.53 %     47.2 mVpp  47.3 mVpp   56.4      0.57 %
   16      6.94 %     52.7 mVpp  52.9 mVpp   48.1      0.67 %
   ======  =========  =========  ==========  ========  =====

   On this revision ``make chain-mismatch`` was not run through. A chain of 800 us at slow_cold now takes about 25 CPU minutes, and the run was stopped after 8 of its 17 folders had started, to leave the machine to the clean-clone sign-off. The chain (800 us, slow_cold, 4 pF) was run by hand for the three samples with the lowest dynamic e in that sign-off run (51, 30 and 7: 2.45, 3.93 and 4.04%), from the chain-mismatch deck with the sample's seed. Sample 51 settled at 30.34 mVpp after 105.2 cycles with 0.40% THD, and sample 30 at 39.38 mVpp after 79.2 cycles with 0.40% THD (2026-12-25). Sample 7 had not finished when this revision was closed. The dynamic e predicts 31.4 mVpp for sample 51 from 8 n UT sqrt(e) with n of 1.25, which gives 47.4 mVpp for the nominal 5.57% (dynamic bench, no mismatch) where the sign-off chain swings 48.0 mVpp, so sample 51 would sit just over the 30 mVpp floor.

Integrator lead at slow_cold
   After the changes above the phase bench gave a lead at slow_cold (int_a 1.68 mrad and int_b 0.91 mrad with 2 pF), which costs dynamic e where it is smallest. The lead capacitor across Rs went from 4.4 um to 4.15 um on a side. slow_cold with 2 pF then gives -0.01 and -0.77 mrad, and fast_hot with 2 pF -3.74 and -4.61 mrad, against the 5 mrad rows (phase bench, 2026-12-24). The spread of about 4.6 mrad between those two corners leaves little room either way.

Second harmonic from the integrator pairs at sf_cold
   The chain at the sf_cold crossing (slow NMOS, fast PMOS, 1.08 V, -40 C, typical passives) with 4 pF gave 2.12% THD, of which 1.88% is the second harmonic, against 0.87% and 0.43% at typ with 3 pF (chain, 2026-12-25). The harmonics bench (``make harmonics``) takes each pin's own second-harmonic current, which is its current at 2 f0 less the part that its input's own second harmonic explains, and refers it to the sensor node. In every run the sum of the sources leads the sensor node's second harmonic by 90 degrees within 0.2, which is the tank's own phase at 2 f0. The table gives each source's share of the sum, with the least room left to the ota_degen input pairs (a tail less its own NMOS diode, da or db) over the window.

   =========  ====  ======  =====  =======  =====  =======  ==========  =========
   corner     Cx    HD2     int_a  damping  int_b  limiter  comparator  pair room
   =========  ====  ======  =====  =======  =====  =======  ==========  =========
   typ        3 pF  0.38 %  18 %   12 %     -15 %  88 %     -14 %       123 mV
   slow_cold  4 pF  0.25 %  20 %   11 %     -17 %  96 %     -20 %       107 mV
   sf_cold    4 pF  1.70 %  75 %   28 %     0 %    3 %      -7 %        46 mV
   =========  ====  ======  =====  =======  =====  =======  ==========  =========

   At sf_cold the slow NMOS hold the pair's drains (the NMOS diodes da and db) near 0.49 V, while the fast PMOS bring the tails down to 0.59 V. The pair keeps 100 mV at rest, little above the four UT (80 mV at -40 C) that a weak-inversion device needs to stay saturated, and 46 mV at the low peak of n2 in int_a, so the transconductance of each ota_degen rises with its input's common-mode level. A Gm that depends on the common mode gives a second harmonic whose sign follows the driven input, and so it does here: in phase with the square of n2 in int_a, which is driven on inp, and in opposite phase to the square of the sensor node in the damping cell and int_b, which are driven on inn. The three cells give 1.1 to 1.7% of Gm for every 10 mV of common mode. int_a carries the most because n2 swings 43 mV against the sensor node's 32.5 mV, and n2's swing grows as Cx lowers f0. int_b's NMOS output tops keep 53 mV at sf_cold and 64 mV at slow_cold, and int_b makes 0.4% of the sum at sf_cold, so int_b's output stack is not the cause. The comparator and the follower inputs take part of the second harmonic back, and the hold block gives none. At typ and slow_cold, where the pairs have room, the limiter makes most of what is left. Its pair is driven from the sensor node alone, so its tail swings 2.2 mV at 2 f0, and the gate's capacitance to its source and its n-well, both on the tail, couples that into the sensor node (54% of the sum at typ, another 34% from its output).

   More room for the pairs removes the second harmonic. A reference with a fifth rppd segment raises ref from 0.263 to 0.329 V at sf_cold and the pair room to 115 mV, and a half segment to 81 mV. The harmonics bench then gives 0.30% and 0.46% at sf_cold with 4 pF, and halving the NMOS degeneration of ota_degen (104 mV of pair room) gives 0.25%, but with 31% less swing. The chain gives (2026-12-25):

   ===============  ==============  ======  ======  =========  =========
   reference        corner          HD2     THD     f0         swing
   ===============  ==============  ======  ======  =========  =========
   four segments    typ, 3 pF       0.43 %  0.87 %  458.4 kHz  74.9 mVpp
   four and a half  typ, 3 pF       0.41 %  0.85 %  461.5 kHz  74.6 mVpp
   five segments    typ, 3 pF       0.42 %  0.85 %  463.1 kHz  74.9 mVpp
   four segments    sf_cold, 4 pF   1.88 %  2.12 %  396.0 kHz  68.9 mVpp
   four and a half  sf_cold, 4 pF   0.51 %  0.93 %  408.0 kHz  62.4 mVpp
   five segments    sf_cold, 4 pF   0.35 %  0.81 %  411.6 kHz  60.4 mVpp
   four segments    fast_hot, 2 pF  0.67 %  1.17 %  609.4 kHz  99.0 mVpp
   four and a half  fast_hot, 2 pF  0.60 %  1.12 %  615.1 kHz  98.2 mVpp
   ===============  ==============  ======  ======  =========  =========

   The pairs' Gm recovers with the room, so f0 rises, and the swing at sf_cold falls by 9 to 12%. The room has an upper end as well. ref is PTAT, so a higher ref takes the room from the bank's tail sources at slow_hot: with five segments the bank keeps 226 mV against 309 mV, the nominal DC e at slow_hot falls from 8.74 to 7.50% and the dynamic e with 4 pF from 4.95 to 3.71%. With four and a half segments the bank keeps 267 mV and the two e figures are 8.23 and 4.50%, the dynamic e at slow_cold with 4 pF is unchanged (5.97 and 5.96%), and both integrator phases stay within 4.2 mrad at slow_cold, slow_hot and fast_hot (conductance, dynamic and phase benches without mismatch, 2026-12-25). At fast_hot with 2 pF, where the pairs keep 132 mV, the limiter makes 78% of the second harmonic. The reference now has four segments of 426.25 um, the length of five old ones, because the larger bottoms and longer tops of ota_degen raise da, and because the same step also brings the DC e at slow_hot down to that at slow_cold (see Temperature slope of e with the stacked bank).

Margin on e
-----------

Loss between the DC and the dynamic e
   With ota_degen in all three places, 1.4u/1u NMOS and 1u/1u PMOS bottoms, the 12u/0.4u NMOS tops and a lead pair of 3.6 um, the dynamic e at slow_cold with 4 pF was 4.72% against a DC e of 10.78% (Rs segments of 28.4 um, extracted core, no mismatch, 2026-12-25). The 6.1 points were taken apart in copies of the dynamic deck. n2's own conductance, 0.107 uS at 400 kHz with the sensor node and ref_lim held, reaches the sensor node through the loop as C1 over C2 times itself (2.14 with 4 pF), which is 2.65 points. The sensor node's own conductance rises by 0.12 uS from 10 Hz to f0, 0.05 uS of it Rx. The lead that the phase rows need costs the rest, because with the lead caps taken out the dynamic e is 9.44%. Lengthening int_b's PMOS top from 1 to 2 um left n2's conductance at 0.110 uS, while NMOS tops of 0.8 um brought it to 0.064 uS. With 12u/0.8u tops in every ota_degen the dynamic e rose by 2.95 points at slow_cold with 4 pF and by 2.4 points at fast_hot with 2 pF, and the DC e by 0.5 points, because node 1 loses less through int_a's and the damping cell's outputs too. Tops of 1.2 um add so much mirror lag that int_b lagged 9.5 mrad at slow_hot and 9.3 mrad at fast_hot with a 4.3 um lead, and tops of 6u/0.8u, with half the gate on da and db, lost 5.3 and 6.2 points between the DC and the dynamic e at slow_cold and slow_hot. The tops are 12u/0.8u. The longer tops widen the NMOS row, so its ptap ring is sized in whole 0.34 um contact pitches from a ring known to pass Cnt.b, because the strips centre their contacts and other lengths put the corner contacts 0.165 um apart.

Lead and phase across the corners
   The lead pair follows the passives, while the mirror lag follows the MOS corner and the temperature, so one lead cannot hold both integrators at zero everywhere. With the lead at 3.84 um the phase bench gives +4.08 and +4.54 mrad (int_a, int_b) at slow_cold with 2 pF and -3.57 and -3.20 mrad at fast_hot with 2 pF, and every sign-off corner lies between (phase bench, extracted core, 2026-12-25). A lead at 3.97 um put int_b at +6.63 mrad at slow_cold. At the crossings int_b lags 5.41 mrad at ff_hot_low with 2 pF, so the lead that centres the sign-off corners leaves ff_hot_low out by 0.4 mrad, and moving it there would put slow_cold over 5 mrad. A lead costs dynamic e at slow_cold, where it leads, about 0.15 point for every mrad of the two integrators together. int_a and int_b now differ by at most 0.5 mrad at slow_cold and fast_hot, because the bank's six tails carry the same 24 fF, while at slow_hot int_b still lags int_a by 3.6 mrad.

e against the supply
   The nominal DC e at typ was 8.92, 10.43 and 11.73% at 1.08, 1.2 and 1.32 V on the K = 8 bias (conductance bench, extracted core, 2026-12-25), so the slow corners at 1.08 V and fast_hot at 1.32 V sat 2.8 points apart before process and temperature. With the bias and the bank on a fixed 1.2 V and the core alone on the swept supply the span was 0.77 points, which is the limiter's own gm over current. The rest is Iref, 1.8% over the 0.24 V. Holding xn1's drain at a fixed voltage took a third of it, so the channel-length modulation of the NMOS mirror devices whose drains follow vdd (xn1 at gp, the pbias feed) is the cause, while longer beta-multiplier PMOS (8 um) or longer mirror NMOS (16 um) changed the slope little. Wide, short upper devices (16u/2u) in every NMOS stack of the K = 8 bias cut the slope of Iref to 0.45% and the DC e at fast_hot by 1.45 points, at slow_cold by 0.56 and at slow_hot by 0.08. On the K = 24 bias, whose mirror devices are four 8u/8u in series, the span from 1.08 to 1.32 V is 2.15 points and the same upper devices bring it to 1.78. They are not drawn, because the stacks form a common-centroid array of one unit and the dynamic e at fast_hot with 2 pF holds its row without them.

Temperature slope of e with the stacked bank
   With the K = 24 bias and the stacked bank units, the DC e at slow_hot sat 1.7 points over slow_cold (11.15 against 12.89% with the bias on the schematic), against 0.1 point with the K = 8 bias and single units. The limiter's tail against a damping tail moved by 0.53% from slow_cold to slow_hot, and the unit current at slow_hot by 1% against slow_cold. A higher ref takes room from the bank's tails at slow_hot, where the tails run highest, and so lowers e there more than at slow_cold. With the reference's four segments at 426.25 um (ref 0.44 V at typ) the two slow corners are 0.34 point apart, the bank keeps 218 mV at slow_hot, and the pairs of ota_degen keep their room at sf_cold (see Second harmonic from the integrator pairs at sf_cold).

Twice the limiter's mirror area
   Limiter mirrors at twice the area and the same W/L (2.8u/2.8u NMOS, 1.4u/2.8u PMOS, each drawn as two halves in a common-centroid row) cut the limiter's share of sigma(e) from 0.385 and 0.203 to 0.291 and 0.118 points on the earlier core (shares run, slow_cold, 32 samples, 2026-12-25). On the final core they raised the DC e at slow_hot from 10.19 to 11.09% and lowered the dynamic e at slow_cold with 4 pF from 5.57 to 5.22%, because the slower mirrors lower f0 and take more real conductance at f0 than the cosine of their lag (nominal, extracted, 2026-12-25). The DC e ceiling at slow_hot and the dynamic e floor at slow_cold then no longer fit around the samples' spread, so the limiter keeps its 2u/2u and 1u/2u mirrors.

sigma(e) by device group
   ``make shares`` reruns the conductance deck at slow_cold over 32 samples with mismatch drawn in one group of devices at a time. Before is the signed-off design of commit c4491f2 (ota_damp with 4u/2u and 1u/1u bottoms, K = 8, single bank units), after is this revision (ota_degen in all three places, K = 24 with four-device NMOS stacks, every bank unit two 1.5u/4u in series and the limiter's units four of them, ref at 0.44 V). Both runs are from 2026-12-25. A 32-sample sigma is good to about 13%, and switching groups off changes the draw of the others, so the groups' root sum of squares and the sigma with every group on differ by more than that.

   ====================================  ========  ========  ========  ========
   group                                 devices   before    devices   after   
   ====================================  ========  ========  ========  ========
   damping NMOS self-cascode bottoms     4         0.193     4         0.755
   damping PMOS self-cascode bottoms     2         0.190     2         0.179
   damping pair and self-cascode tops    26        0.173     26        0.096
   int_a                                 32        0.076     32        0.050
   int_b                                 32        0.032     32        0.015
   limiter pair                          16        0.013     16        0.025
   limiter NMOS mirrors                  4         0.385     4         0.313
   limiter PMOS mirror                   2         0.203     2         0.174
   ref_lim follower                      162       0.026     162       0.018
   bank units of the limiter tail        3         0.485     24        0.314
   the other bank units                  59        0.049     196       0.043
   bias beta-multiplier PMOS             72        0.300     200       0.203
   bias NMOS mirror                      4         0.380     8         0.207
   bias pbias feed                       4         0.152     8         0.089
   bias pbias diode units                8         0.290     20        0.356
   rppd (Rs, Rb and degeneration)        93        0.200     95        0.221
   bias start-up                         11        0.000     5         0.000
   reference and bench loads             6         0.001     6         0.000
   root sum of squares                             0.959               1.054
   all groups at once                              0.936               0.850
   ====================================  ========  ========  ========  ========

   The damping cell's NMOS bottoms are now the largest term by far. At 1.4u/1u they carry a quarter of ota_damp's 8 um2, and a larger bottom needs more lead across Rs, which widens the phase spread between slow_cold and fast_hot. The bias diodes stay single bank units (see Operating point with stacked diodes), the limiter's own mirrors are unchanged (see Twice the limiter's mirror area), and the bias and bank terms together fell from 0.76 to 0.57 points.

Attempts at the e rows
   The rows need the DC e at both slow corners inside 3 to 12% and the dynamic e at slow_cold with 4 pF at 3.5% or more in every one of 64 samples, with 4.0% aimed at. The attempts of this revision, on the extracted blocks:

   ==  ==========================================================  ===================================================================
   #   change                                                      result
   ==  ==========================================================  ===================================================================
   1   ota_degen everywhere with 1.4u/1u and 1u/1u bottoms,        DC e 10.78% and dynamic e 4.72% at slow_cold with 4 pF, nominal;
       0.4 um tops, 3.6 um lead, Rs segments of 28.4 um            the loss from DC to dynamic e is 6.1 points
   2   12u/0.8u tops, 3.97 um lead, Rs of 27.9 um, C2 of 36 um,    DC e 7.54 to 11.82% (sigma 1.02), dynamic e 2.99 to 7.26% (sigma
       K = 8 bias and single bank units                            1.02, 63 samples) at slow_cold with 4 pF
   3   K = 24 bias, stacked bank units, 25.93 um bias segments,    DC e 6.81 to 11.73% (sigma 0.86) at slow_cold and 7.80 to 14.22%
       ref at 0.44 V, Rs of 27.76 um, 3.84 um lead                 (sigma 1.17) at slow_hot; dynamic e 2.45 to 7.33% (sigma 0.84) at
                                                                   slow_cold with 4 pF and 6.99 to 10.33% at fast_hot with 2 pF
   4   3 with limiter mirrors of twice the area                    DC e at slow_hot 11.09% against 10.19%, dynamic e at slow_cold
                                                                   5.22% against 5.57%, nominal; not kept
   ==  ==========================================================  ===================================================================

   Attempt 2 comes from 64-sample runs of ``signoff sim`` on 2026-12-25, attempt 3 the clean-clone sign-off run of the same day. In attempt 3 the loss from the DC to the dynamic e is 4.40 points with a spread of 0.13 point over the 64 samples, so the dynamic e follows the DC e one for one, and sample 51, whose DC e is the lowest (6.81%), gives the lowest dynamic e (2.45%, 3.9 sigma under the mean). The DC e ceiling at slow_hot and the dynamic e floor at slow_cold are 8.5 points apart, and the samples need 2.3 sigma on each side of both centres plus the 4.4 points of loss, which the slow_hot spread of 1.17 points does not leave. The DC e row misses at slow_hot in 2 samples and dynamic_epsilon in 1, both on signoff/pending. The 4.0% margin is reached in 62 of 64 samples.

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

Start-up slowed by the larger mirror
   To cut the bias core's share of sigma(e), K went from 8 to 24 and each NMOS mirror device became four 8/8 um devices in series (256 um2), with four such stacks feeding four times Iref into 32 diode pairs. gn then carried 1536 um2 of NMOS gate, and after the start-up branch let go near a tenth of Iref the core settled with a time constant of about 3 us. bias_alone gave 11.1, 10.9 and 12.1 us at typ, slow_cold and fast_hot against 10 us, and the bias bench of signoff/sabcap.toml 11.6, 11.5 and 12.8 us with the 10 us ramp. The mirror keeps its 256 um2 devices, but two stacks feed twice Iref into the diodes. The pull-up is two 0.5/10 um devices in series (0.84 uA at typ instead of 0.21 uA), and xs2 has xn2's w/l without the resistor, so the start-up holds gp down until the core carries about 40% of Iref. bias_alone now gives 4.5, 5.1 and 4.3 us, and the bias bench 4.9, 5.5 and 4.7 us with the 10 us ramp. With sense at 43 mV instead of 5 mV, xs1's leakage into gp raises the unit current by 0.17% at fast_hot.

Operating point with stacked diodes
   Diodes of four bank units each, two in parallel over two in series, carried a unit current from four times a unit's area. With a middle node for every pair, the operating point of the whole chip failed at slow_cold in the conductance and phase benches without mismatch (singular matrix, then gmin and source stepping failed). With the two pairs of one unit current sharing all three inner nodes it converged there, but still failed in 2 of 8 mismatch samples of the conductance bench at slow_cold. Diodes of eight single bank units, as before the K change, converge in all 8 samples. The diodes therefore keep their old area, and their share of sigma(e) is that of the K = 8 bias.

e off centre with K = 24
   The conductance and dynamic benches at slow_cold with 4 pF give a DC e of 9.10% and a dynamic e of 5.97% with K = 8, 4.57% and 0.98% on the first cut with K = 24, and 4.20% and 0.99% with the bias and bank as they are now (nominal, extracted). Rb grew by 1.545 times for ln 24 / ln 8 = 1.528, but the bias_alone bench gives a unit current of 244.6 nA at typ and 168.1 nA at slow_cold with K = 8 against 227.8 and 158.3 nA on the first cut (229.3 and 158.7 nA now), so Iref fell by 6 to 7%. g_lim fell with it from 9.57 to 9.07 uS at slow_cold while g_damp moved from 8.78 to 8.68 uS. An Rb of 16 segments would raise Iref by about 6%, but the drawn Rb must have an odd count to end on the far side of its array. Every resistor of the bias is therefore drawn with segments of 25.93 um, so that Rb keeps its 17 segments at the length of 16 old ones and the NMOS degeneration keeps its ratio to Rb.

Limiter units off the other units
   The limiter's three bank units were made four units in parallel over four in series, sixteen times a unit's area. With the outputs at 0.6 V such a stack carries 0.70, 0.68 and 0.80% more than a single 1.5/8 um unit at typ, slow_cold and fast_hot, and bank_unit_error was 0.66, 0.65 and 0.76%. The cause is not the body effect (a deck of the stacks alone, fed as in bench/bank.sp): a stack with a common bulk is one long device, and with each device in its own well the offset grows to 12%. It is the single device's higher output conductance, because the offset of a two by two stack grows from 0.34% with the output at 0.3 V to 0.71% at 0.8 V (typ). A single 3/16 um device is beyond the model's 10 um, and a 3 um wide device carries 5.7% less per width than a 1.5 um one. Every bank unit is now two 1.5/4 um devices in series, and each limiter unit two such units in parallel over two in series, four times a unit's area. The diodes are bank units, so the unit current stays a quarter of Iref. The limiter stack is then 0.05% under, 0.15% under and 0.02% over a unit, and bank_unit_error is 0.05, 0.14 and 0.02%.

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
   In the first cut the displacement from the 10 us supply ramp decayed before the oscillation could grow, because e was negative while the ref_lim follower slewed to the sensor node's level (62 nA into 11.5 pF, so 90 to 100 us). The swing then grew from the simulator's residue, and the 256 cycles that the sign-off run of 2026-12-23 gave at slow_cold with 3 pF measured that residue, not the circuit.

   The hold block now ties ref_lim to the sensor node and cref to n2 through NMOS switches until ref has settled. While the ties hold, the limiter sees no input and the damping removes the ramp's swing, so the oscillation grows from the switches' release step. The release must wait for ref, which settles with its own 3.4 us time constant after the bank does. Node 1's mean follows ref, and a follower with its pole at f0/25 released while ref still moves trails it by more than the 13 mV that holds e negative at slow_cold. The timer is a stack of eight 0.5u/10u PMOS devices off pbias (1/30 of a bank unit) charging 0.6 pF, followed by three inverters. In hand-run transients of the whole circuit a first timer with half the stack let go before ref was within 5 mV of its final value at typ and fast_hot, and the stack was doubled. The chain runs below let go 28.2 us (fast_hot) to 54.7 us (slow_cold) after the start of the ramp. Released, the switch gates sit at vss with both sides near ref, so the off switches hold a negative gate-source voltage and their leakage does not reach e.

   The chain prints the largest distance of ref_lim from the one-period mean of the sensor node after the release (ref_lim_lag_mv, at most 13 mV at 3 pF). Tightening reltol from 1e-4 to 1e-5 moved the start-up figure at slow_cold with 3 pF by less than 0.01%, and by 1.3% in the same run's 1.2 V, 27 C case, so the figure no longer rests on the simulator's residue.

   =========  ====  ======  ========  ===========  =========  =========
   corner     Cx    reltol  start-up  ref_lim lag  amplitude  transient
   =========  ====  ======  ========  ===========  =========  =========
   typ        3 pF  1e-4    57.8      0.42 mV      57.5 mVpp  800 us
   slow_cold  3 pF  1e-4    78.8      0.34 mV      34.2 mVpp  800 us
   slow_cold  3 pF  1e-5    78.8      0.34 mV      34.3 mVpp  800 us
   slow_cold  4 pF  1e-4    89.1      0.31 mV      33.1 mVpp  800 us
   slow_hot   3 pF  1e-4    73.5      0.42 mV      60.2 mVpp  800 us
   fast_hot   2 pF  1e-4    47.7      0.71 mV      79.0 mVpp  800 us
   typ        3 pF  1e-4    57.8      0.42 mV      57.5 mVpp  600 us
   slow_cold  3 pF  1e-4    78.8      0.34 mV      34.2 mVpp  600 us
   slow_cold  4 pF  1e-4    89.1      0.31 mV      33.1 mVpp  600 us
   slow_hot   4 pF  1e-4    89.5      0.39 mV      56.7 mVpp  600 us
   fast_hot   3 pF  1e-4    55.0      0.64 mV      76.6 mVpp  600 us
   =========  ====  ======  ========  ===========  =========  =========

   Start-up is counted in cycles from the start of the ramp. Every figure is from ``signoff sim signoff/sabcap.toml chain`` at the named corner on 2026-12-24, the tighter run with ``-D reltol=1e-5``. These runs were made with the hold block on the first cut's core, before the e changes above, which is why the slow_cold swing is near 34 mVpp. With the e changes in place the sign-off run of 2026-12-24 gives 49.93 cycles at slow_cold with 3 pF, and a run with ``-D reltol=1e-5`` on the same day gives 49.93 cycles as well (0.002% apart). The longest start-up of the 800 us runs, 235 us at slow_cold with 4 pF, allowed the transient to be cut to 600 us. The typ and slow_cold runs gave the same start-up at both lengths, and the longest start-up is now 251 us at slow_hot with 4 pF, under half of 600 us.

Oscillation that never started
   An oscillator whose swing had decayed to 73 nV still got start-up, THD and frequency figures, because a residue that no longer changes passes the settling test. Below 1 mVpp at the sensor node the chain now prints the amplitude alone and refuses every other figure with the swing in its reason.

Benches
-------

Stability operating point
   The stability bench opens the oscillator loop at n2 and held n2 at ref with a 0 V source. That source sent int_b's output current into ref, whose 350 kohm makes a loop gain near 3.5 through int_b, so gmin stepping and source stepping stopped at a fold of the solution. ngspice then fell back to its transient operating point, which runs 10 us from zero and keeps its last values while the followers need about 100 us to slew, so ref_lim and cref were left 0.08 to 0.2 V below their inputs at slow_cold, slow_hot and fast_hot. n2 is now held at ref by a voltage-controlled source, which takes int_b's current without loading ref. The operating point then converges by gmin stepping at every corner, and both followers pass the bench's 5 mV check. The transient fallback is switched off for every simulation by the sign-off's start-up lines (``optran`` with a zero step, and ``strict_errorhandling`` in ``[spice] init``), so an operating point that does not converge ends the run with an error. The 64 samples of the conductance bench at both slow corners and of the dynamic bench at slow_cold and fast_hot all converged with it (2026-12-24). The runs of 2026-12-24 with cx = 2p give a damping loop margin of 91.8 deg at typ, 91.6 at slow_cold, 92.1 at slow_hot and 91.9 at fast_hot, and a follower margin of 84.5, 85.4, 85.2 and 83.4 deg.

Trip sweeps past the trip point
   The trip bench sweeps the comparator input across each trip point, where the latch's old state ends and the new one lies far away. With ngspice's default of 100 iterations a sweep point there did not converge, gmin stepping from zero also failed in a narrow window just past the trip point, and the transient fallback then left cref off n2 in 22 of 64 samples at slow_cold. With 500 iterations (``itl2``) 2 samples still failed, and with the bench's own reltol of 1e-5 it was 3. The bench now allows 2000 iterations at the project's reltol of 1e-4, and the slow_cold run of 2026-12-24 gives a figure in all 64 samples with no transient fallback: at most 6.98 mV (sample 55) against the 12 mV limit, and 1.07 mV at least. The 42 samples that converged before give the same figures to the last digit. The long Newton runs at the trip points make the run about four times slower than before (about 30 minutes on two cores for the 64 samples). A transient ramp across the trip point was tried instead, but with the oscillator loop closed the core drifted by up to 1.1 mV before the comparator tripped, so that method was not kept.

Bias bench loads
   The bias bench loaded the bank with stand-in pairs, resistors and wells and a reference of its own. It now loads the bank with the core, the comparator follower, the comparator with its buffer load, the reference block and a 3 pF sensor with 500 ohm, as at the top level. During the 1 ms ramp the oscillator starts and the comparator toggles at a supply near 0.8 V. There the second-order gear method stopped with a time step too small, at fast_hot with a 1 us step and at slow_cold with a 0.2 us step, and the run passed without the comparator. The bench now integrates with first-order gear and a largest step of 0.2 us. The runs of 2026-12-24 give 3.24 us at typ, 3.03 us at slow_cold, 6.07 us at slow_hot and 3.30 us at fast_hot with the 10 us ramp, and 0 us at every corner with the 1 ms ramp, where every output is inside its band when the ramp ends. With the planted start-up fault the same bench gives 40 us (the window, not settled) at typ, slow_cold and slow_hot with the 10 us ramp.

Phase wrap
   The damping loop's margin was printed as 451 degrees because the unwrapped phase had gained a turn. The margin now uses the wrapped phase.

Chain time-out
   The chain ran 800 us of whole-circuit transient (600 us since the start-up fix), and the sign-off runs its 16 corner and sensor cases beside the 192 mismatch runs of the other benches. Under that load the fast_hot run with 2 pF (the highest frequency, so the most time points) once passed the 10-minute limit set for the bench, while it had finished inside it in the two runs before. The bench's limit is now 30 minutes, the most that a run may take.

Harmonics bench after the identical damping cell
   The harmonics bench still placed ota_damp, which the core no longer has, so it did not run. Its probe source on the bench capacitor ran from the sensor node to the far side of Rx, so Rx was shorted. The bench now places ota_degen as the core does and has the probe in series with Rx and Cx. Its wiring capacitors are the extracted core's capacitors on each node less those of the cells' own extractions (72 fF on the sensor node, 26 fF on n2 and 28 fF on ref_lim, where the bench had 67, 40 and 30 fF). The cells come from their own extractions with fingers joined, so at typ with 3 pF the bench runs at 461.6 kHz and 70.1 mVpp against the chain's 458.4 kHz and 74.9 mVpp, and gives 0.38% second harmonic against the chain's 0.43%.

No operating point with KLU in one sample
   The dynamic bench found no operating point in sample 46 of 64 at slow_cold with 4 pF on the new core (singular matrix, then gmin and source stepping failed), so the row was not measured. The same deck converges on ngspice's own sparse solver and gives the nominal figure of the KLU run within 0.05%, and with more gmin steps it converged to a state with the bias off (-42.6%). The conductance and dynamic decks now switch to the sparse solver for their AC runs, while the chain keeps KLU for its transient.

Damping fault no longer seen by the model
   The planted fault that draws the damping cell's Rs with 48 segments was caught by the model_frequency row, because at a dynamic e near 90% the transistor oscillation ran 3 to 11% under the model's f0. On this revision the model follows it within 1.7% (frequency_error_pct 0.20 to 1.71% at the four corners in the sign-off's fault run, 2026-12-25), so the fault passed. The fault is now judged by dynamic_epsilon_high, which it takes to 93.4% at fast_hot with 2 pF against 10.5%.

Counter
-------

Change of k on a finishing edge
   The logic testbench's reference model sampled osc directly, two clocks ahead of the counter, which sees it through its synchroniser. Counts agreed, because they are differences of clock numbers, but a change of log2_periods could not be placed on the clock of the edge that ends a conversion in both at once, and the settings were driven on the rising clock edge, in a race with the counter's own sampling. The model now sees osc through the same two clocks of delay, and every setting is driven on the falling edge. The testbench changes log2_periods on the clock of a finishing edge and one clock before it, and a copy of the counter that gives out the new k fails it with 2 failures (Verilator, 2026-12-25).

Flow constraints after the clock tree
   The stock flow unsets SDC_FILE before clock tree synthesis, so the constraints could not be read again once the port delays had to follow the tree. flow/config.mk passes the path under a name of its own (COUNTER_SDC), and flow/post_cts.tcl sets ``::clock_tree_built``, reads the constraints again, repairs timing and legalises the placement.

Routing layer adjustment
   The flow's floorplan step sources MAKE_TRACKS and then FASTROUTE_TCL, and the platform's fastroute.tcl sets the layer adjustment to 0.05. FASTROUTE_TCL is left empty, ROUTING_LAYER_ADJUSTMENT is 0.3, and flow/tracks.tcl sets pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, which lie on the cells' grid.

Unconstrained synchroniser input
   With only a max delay from rst_n and osc, which have no clock of their own, check_setup reported the synchroniser's first D pin as unconstrained. Both ports now have an input delay of zero against clk, a max delay of a fifth of the period that ignores clock latency, and a hold false path. The max delay stands in for the recovery check on the reset pins, and the timing script fails when check_setup is not clean.

Layout
------

Estimated capacitors refused by LVS
   The schematics of the drawn blocks carried ideal capacitors for their wires and n-wells, which the sign-off's LVS refuses. They were taken out of ota_degen, ota_damp, ota_limiter, follower, core, bias and the bank's generator, so those blocks are simulated only from their extraction. The comparator, which is not drawn, keeps its estimates, now at the common 0.07 fF/um2 and 0.45 fF/um.

No n-well capacitance from Magic
   A PMOS tied to its own well extracted with 0.12 fF from source to vss, so Magic leaves out the well's junction. The layout scripts name each source-tied well on TEXT (63/0), and measure/extracted.py adds its capacitance from the drawn area and perimeter (33.7 fF for each OTA tail, 386.9 fF for sp2).

rppd arrays at the documented spacing
   Separate rppd segments 0.42 to 0.6 um apart gave Sal.b, EXTB.b, EXTB.c and pSD.b errors, because each PCell's SalBlock, EXTBlock and pSD edges then stand 0.02 um or so apart. The OTA scripts draw one merged box of each layer over an array, and the limiter and bias use a 0.35 or 0.36 um poly gap, where the layers merge.

Bank outputs at 375 fF
   The first bank ran every output across the whole array in every row, with a vdd shield track between outputs. Each output then carried about 375 fF and pbias 504 fF, against 7 to 21 fF estimated. On the tails of the degenerated pairs this put the integrator phase at +79.6 mrad at slow_cold with 2 pF (phase bench, with the core still a schematic), and the bias start-up rose from 2.4 to 11.1 us at slow_cold. Each output now has one short segment per unit row, on alternating Metal2 and Metal4 tracks, and one Metal5 trunk: 1.5 to 23.0 fF per output, at most 0.48 fF between the two tails of one pair, and 3.37 us of bias start-up at slow_cold.

Sensor and n2 side by side
   The core's channel first ran the sensor and n2 buses next to each other, 13.6 fF apart. That coupling gave int_b 4.8 mrad of lag and int_a as much lead at slow_cold with 2 pF. ref now runs between them, and the coupling is 1.8 fF.

Resistor bodies with no DC path
   Magic's extraction gives each rppd body a node of its own, which ``signoff extract`` ties to ground through 1e15 ohm. The core-alone bench then spent 4.5 minutes in gmin stepping at slow_cold, and the first 10 us of the chain at fast_hot with 2 pF took 96 s against 10 s with ties of 1e11 or 1e12 ohm (1e13 ohm took 97 s). With 1e11 ohm ties sample 58 of the dynamic bench at slow_cold then failed its operating point, which 1e13 ohm and joined segments both passed. measure/extracted.py ties those nodes through 1e11 ohm and joins series segments into devices of four.

One device for a whole resistor
   Joining all 24 segments of Rs into one device moved both integrator phases by about +8.7 mrad at fast_hot with 2 pF. The rppd model puts half of a device's body capacitance at each end, which for a resistor driven from both ends gives three times the current of its distributed capacitance. Four segments a device leave Rs as a ladder of six sections, within 0.15 mrad of the fully segmented netlist at every corner.

Bank spacing at the composite units
   The first drawing of the composite limiter units failed M2.b and M3.b in three places and M4.d once. A drain and the inner source of the next unit on the same track stand 0.6 um apart, so their 0.4 um via pads on Metal2 and Metal3 were 0.2 um apart. A pin 0.23 um from its trunk left a Metal4 segment of 0.127 um2. Pads closer than 1 um on one track are now joined, and every segment is at least 0.6 um long.

Bias diode dummies in LVS
   The dummy units at the ends of the diode row became two devices in series with a floating middle diffusion, which netgen cannot drop as shorted devices, so LVS found more devices and nets in the layout than in the schematic. The schematic now holds the dummy units.

Unequal tail capacitance in the bank
   With the units in the 8 by 9 array the six tails of the degenerated pairs carried 24.28, 20.93, 20.03, 25.57, 26.09 and 20.70 fF (ta_a, tb_a, ta_b, tb_b, ta_d, tb_d), because their segments to the trunks summed to between 94 and 175 um. A least-squares fit of those figures to segment and trunk length chose a trunk order with no pair's tails side by side, and a 12 um stub below ta_a's lowest row adds the rest. The tails now carry 23.71, 24.06, 24.11, 23.87, 24.02 and 24.19 fF.

Gate capacitance counted twice
   Magic's extraction counts gate poly over an n-well, channel included, as wiring capacitance to the well: 2.15 fF for one bank unit and 19.3 fF for one 40/4 um bias unit. pbias carries 175 fF of it to vdd, and gp 191 fF to sp2. The models count the same gate once more, so the extracted figures are pessimistic there. Nothing was changed, and the bias start-up still meets its row with room.


Frequency at its lower limit on the extracted core
   The drawn wiring adds about 120 fF to the sensor node and 55 fF to n2, and the chain at typ with 3 pF gave 451.0 kHz against the 450 kHz limit (sign-off run of 2026-12-24). C2 went from 41 to 40 um a side (2.52 to 2.40 pF), and the same chain gives 460.9 kHz, with the dynamic e at slow_cold with 4 pF 0.12 points lower (6.45%).

Follower offset on the extracted core
   The drawn follower has every finger and stack device as an instance of its own, so its mismatch samples differ from the schematic's. Its offset had a sigma of 0.69 mV over the 64 slow_hot samples, and sample 36 put ref_lim 2.16 mV (slow_cold) and 2.27 mV (slow_hot) off the sensor node, over the 2 mV at which the e benches refuse a figure. Zeroing the drawn mismatch of one device group at a time in sample 36 gave the quarter NMOS stack xm4 0.63 mV of the 2.27, the pair 0.41, the PMOS mirror 0.46, the other NMOS stacks 0.47 and the mismatch of the other blocks 0.30 mV. The NMOS stacks are now six devices of 10 um instead of three and the PMOS mirror's long devices are 2 um wide, with the upper devices resized to keep 60 times the lower w/l. The sigma is 0.61 mV and the worst sample 1.49 mV at slow_hot and 1.46 mV at slow_cold. The follower's phase margin fell from 81.6 to 74.5 degrees at fast_hot with almost the same unity frequency (15.05 against 14.81 kHz), because the larger mirror gates slow the pd path. Twice the area again in the xm4 and xm6 stacks would give about 0.53 mV, with 40 um more width.

Self-cascode tops wider than a model finger
   The upper NMOS of every self-cascode in ota_degen and ota_damp (xn1t to xn4t, 12u/0.4u) was one finger of 12 um, beyond the lv model's 10 um per finger. Each is now two fingers of 6 um with the drain on the middle strip and both sources strapped in the gap above the lower device, and out and dp leave the NMOS on Metal2. The shared drain strip has half the junction of the single finger, so the mirrors are faster and both extracted integrator phases moved towards lead by 0.6 to 1.8 mrad. The table gives the phase bench on the extracted core before and after the split (2026-12-24).

   =========  ====  ==============  ==============  ==============  ==============
   corner     Cx    int_a before    int_a after     int_b before    int_b after
   =========  ====  ==============  ==============  ==============  ==============
   typ        2 pF  -1.36 mrad      -0.56 mrad      -4.67 mrad      -3.89 mrad
   slow_cold  2 pF  +0.14 mrad      +0.98 mrad      -2.96 mrad      -2.15 mrad
   slow_cold  4 pF  +0.11 mrad      +0.75 mrad      -2.43 mrad      -1.81 mrad
   slow_hot   2 pF  -0.32 mrad      +1.11 mrad      -5.82 mrad      -4.07 mrad
   fast_hot   2 pF  -3.41 mrad      -2.64 mrad      -6.93 mrad      -6.17 mrad
   fast_hot   4 pF  -2.61 mrad      -2.01 mrad      -5.55 mrad      -4.97 mrad
   =========  ====  ==============  ==============  ==============  ==============

   int_b still lags more than 5 mrad at fast_hot with 2 and 3 pF (6.17 and 5.45 mrad). The new fingers are new instances, so every mismatch sample is drawn anew. On the extracted core the dynamic e at slow_cold with 4 pF is 3.58 to 8.11% with a sigma of 0.92 points, and 6.59 to 9.54% at fast_hot with 2 pF, and the DC e is 6.30 to 10.93% at slow_cold and 5.55 to 8.95% at slow_hot (64 samples each, 2026-12-24).

int_b lagging int_a from one cell
   One ota_degen cell drawn twice gave int_b about 3.5 mrad more lag than int_a on the extracted core (phase bench: -6.17 against -2.64 mrad at fast_hot with 2 pF, -2.15 against +0.98 at slow_cold). int_a is driven on its inp side, so its moving tail is tail_a (ta_a); int_b is driven on its inn side, so its moving tail is tail_b (tb_b). The table sets each node of the two instances side by side from the core's extraction, with the floating rppd bodies eliminated (their coupling folded into the nets around them): the node's capacitance, and its couplings to the driven input (n2 for int_a, sensor for int_b), to the held output (sensor, n2) and to ref. The bank's wiring on the tail ports is from its own extraction.

   =====================  ===================================  ===================================
   node                   int_a: total, to n2, to sensor, ref  int_b: total, to sensor, to n2, ref
   =====================  ===================================  ===================================
   tail_a                 57.51, 3.35, 0.18, 0.28 fF           57.54, 0.28, 0.18, 3.35 fF
   tail_b                 54.00, 0.75, 0.09, 3.13 fF           54.00, 3.13, 0.09, 0.75 fF
   da                     14.56, 0.81, 0.86, 0.10 fF           14.56, 0.10, 0.86, 0.81 fF
   db                     12.47, 0.05, 0.03, 0.79 fF           12.47, 0.79, 0.03, 0.05 fF
   dp                     7.66, 0.11, 1.58, 0.03 fF            7.66, 0.03, 1.58, 0.11 fF
   sd                     6.80, 0.14, 0, 0 fF                  6.80, 0, 0, 0.14 fF
   bank wiring, tails     ta_a 20.09, tb_a 23.05 fF            ta_b 22.80, tb_b 18.43 fF
   n2 to sensor           1.79 fF                              1.79 fF
   =====================  ===================================  ===================================

   The moving tail carried 57.51 + 20.09 fF for int_a and 54.00 + 18.43 fF for int_b, and every other internal node was the same in both instances. Each difference was then taken out of a copy of the extracted netlist by a capacitor added across it (negative where a coupling was removed) and run through the phase deck by hand. The shares of int_b's extra lag, at fast_hot 2 pF, slow_cold 2 pF and typ 3 pF:

   ==================================================================  ===================
   drawn difference                                                    mrad
   ==================================================================  ===================
   moving tail, cell wiring (tail_a 3.51 fF above tail_b)              1.00, 0.92, 0.82
   moving tail, bank wiring (ta_a 1.66 fF above tb_b)                  0.47, 0.44, 0.39
   n2 to sensor, 1.79 fF (a lead for int_a, a lag for int_b)           1.42, 1.30, 1.17
   n2 bus beside the ref_lim bus, 7.41 fF (a lead for int_a)           0.17, 0.12, 0.12
   sensor to ref, 12.18 fF (moves int_b's inp)                         0.14, 0.10, 0.13
   driven gate to still tail (inp to tail_b 0.75, inn to tail_a 0.28)  0.14, 0.13, 0.11
   still tail, cell and bank (int_b's ta_b 3.29 fF above tb_a)         0.10, 0.09, 0.08
   driven gate to the other internal nodes (sd, dp, pe, pf)            0.03, 0.03, 0.03
   ==================================================================  ===================

   So the drawing carried about 3.0 to 3.5 mrad of the difference, of which 0.4 to 0.5 mrad is the bank's. A moving tail leads about 0.25 to 0.29 mrad per fF to ground, 0.35 mrad per fF to the other side's drain, and the still tail lags 0.36 mrad per fF to the driven side's drain; the direct n2 to sensor coupling moves each integrator 0.4 mrad per fF. The rest is the circuit's own and is not drawn: on the schematic, with no wiring at all, int_b lags int_a by 0.65 to 0.76 mrad at fast_hot, typ and slow_cold and by 1.74 mrad at slow_hot. With ref held by 1 nF, 0.5 to 0.6 mrad of that goes: ref's 10 pF moves with the sensor drive through the pair devices' own capacitance, and ref is int_b's inp, while in int_a's run the damping cell's output cancels int_a's response to ref. The remainder comes from the two mirror paths of the current-mirror OTA (da through one mirror, db through two), which carry the driven side's tail current differently, and grows with the tail capacitance at slow_hot.

   The redraw removes the drawn part. ota_degen's A and B sides now mirror each other about the middle of the pair (the A gates, ties and inp line below it, the B ones above, four Metal2 bars across all four halves), the tails run as two straight Metal3 lines one rs pitch apart to the middle of Rs, which is two serpentines that end there, and the lead capacitance is two cmim of 2.92 um in anti-parallel, so that each tail carries one top and one bottom plate. int_b is placed as int_a's mirror image, the damping cell is the same cell, and n2 runs in a channel of its own under the row, with C2 under it, while sensor, ref_lim and vdd run above the row; ref and vss are in both. The NMOS row and r1 to r4 are drawn as mirror images, because the sources' stair to r1 to r4 then ran under the pair, where it took 0.14 fF from the inp line into sd (0.06 mrad of lead for int_a alone). The same table on the new core:

   =====================  ===================================  ===================================
   node                   int_a: total, to n2, to sensor, ref  int_b: total, to sensor, to n2, ref
   =====================  ===================================  ===================================
   tail_a                 52.85, 3.11, 0.06, 0.15 fF           52.87, 0.15, 0.07, 3.11 fF
   tail_b                 52.75, 0.18, 0.01, 3.15 fF           52.75, 3.15, 0.00, 0.18 fF
   da                     13.83, 1.18, 0.87, 0.07 fF           13.89, 0.07, 0.93, 1.18 fF
   db                     13.79, 0.08, 0.32, 1.18 fF           13.74, 1.17, 0.27, 0.08 fF
   dp                     4.74, 0, 0.13, 0.01 fF               4.73, 0, 0.13, 0 fF
   sd                     4.73, 0.01, 0, 0.01 fF               4.74, 0, 0.02, 0.01 fF
   n2 to sensor           0.03 fF                              0.03 fF
   =====================  ===================================  ===================================

   n2 to ref_lim is below 0.01 fF and sensor to ref 0.92 fF. The out drop crosses the drain line of the undriven side in both (int_a's sensor drop over db, int_b's n2 drop over da, 0.05 fF each). Giving int_b every remaining coupling of int_a in a netlist copy moves the difference by 0.05 to 0.06 mrad, so the core's drawing no longer matters. What remains is the bank, 0.38 to 0.47 mrad (ta_a 20.09 against tb_b 18.43 fF, and tb_a 23.05 against ta_b 22.80 fF), and the circuit's own share, 0.5 to 0.6 mrad of it through ref. The tails now carry 52.8 fF each in the cell, 4.7 fF less than tail_a before, and the NMOS source nodes about 5 fF less, so both integrators moved together as well. Phase bench on the extracted core, before and after (2026-12-25; the lead capacitance is the same 26.5 fF):

   =========  ====  ==============  ==============  ==============  ==============  ===========
   corner     Cx    int_a before    int_b before    int_a after     int_b after     a-b after
   =========  ====  ==============  ==============  ==============  ==============  ===========
   fast_hot   2 pF  -2.64 mrad      -6.17 mrad      -3.09 mrad      -4.40 mrad      1.31 mrad
   fast_hot   3 pF  -2.26 mrad      -5.45 mrad      -2.66 mrad      -3.90 mrad      1.24 mrad
   fast_hot   4 pF  -2.01 mrad      -4.97 mrad      -2.37 mrad      -3.57 mrad      1.20 mrad
   slow_cold  2 pF  +0.98 mrad      -2.15 mrad      +0.52 mrad      -0.61 mrad      1.12 mrad
   slow_cold  3 pF  +0.84 mrad      -1.94 mrad      +0.44 mrad      -0.60 mrad      1.04 mrad
   slow_cold  4 pF  +0.75 mrad      -1.81 mrad      +0.40 mrad      -0.59 mrad      0.99 mrad
   typ        2 pF  -0.56 mrad      -3.89 mrad      -1.01 mrad      -2.25 mrad      1.24 mrad
   typ        3 pF  -0.48 mrad      -3.47 mrad      -0.87 mrad      -2.03 mrad      1.16 mrad
   typ        4 pF  -0.42 mrad      -3.18 mrad      -0.77 mrad      -1.88 mrad      1.11 mrad
   slow_hot   2 pF  +1.11 mrad      -4.07 mrad      +0.62 mrad      -2.54 mrad      3.17 mrad
   slow_hot   3 pF  +0.97 mrad      -3.61 mrad      +0.56 mrad      -2.28 mrad      2.84 mrad
   slow_hot   4 pF  +0.88 mrad      -3.31 mrad      +0.51 mrad      -2.10 mrad      2.61 mrad
   =========  ====  ==============  ==============  ==============  ==============  ===========

   Both rows now hold at every corner and Cx. At the crossings int_b lags 5.60 mrad at ff_hot_low with 2 pF, and at most 4.35 mrad elsewhere. The damping cell is now ota_degen with the integrators' small bottoms; core_damping_match is 2.52 to 3.88% (2.13 to 5.59% with ota_damp), the model bench gives a dynamic e of 5.0 to 8.0% with no mismatch, and the spread of e over the mismatch samples has not been run with these bottoms. The drawing also passes DRC and LVS with ota_damp's 4u/2u and 1u/1u bottoms as its defaults.

   The netlist joiner had cut each 7-segment mirror resistor into sections of 4 and 3 from whichever end Magic listed first, which differs between a cell and its mirror image: with the larger bottoms int_b's sb node carried 1.2 fF less than int_a's (0.07 mrad). It now counts sections from the end whose name sorts first, which also moved the bias's and the limiter's sections and both integrator phases by about -0.05 mrad.

Sign-off time
-------------

Sign-off longer than the half hour
   The clean-clone run of commit f27c2fb spent 3019 s in the sabcap configuration alone, against half an hour for the whole of ``make check`` on 8 cores. The chain's 15 transients of 600 us took 15,000 core-seconds and the trip bench's 64 samples 6,000. Four changes cut the run, and none of them changes a circuit:

   * ngspice's KLU solver in place of its default sparse solver halves the chain's time on the extracted blocks. The chain at typ with 3 pF gave the same figures to 0.1%. The phase, stability, conductance and dynamic benches gave the same figures to 0.01% at each corner and sample that was run (the nominal corners and samples 1 to 4), and the bias start-up moved by up to 1.6% (3.68 against 3.74 us at typ), in runs of 2026-12-24.
   * The chain runs 280 us. Its slowest start-up, at slow_hot with 4 pF, reaches 90% of its swing at 170 us, and the last 20 periods then start at 222 us. At slow_hot with 4 pF the 280 us run gave 58.19 cycles, 69.96 mVpp and 0.482% THD, against 58.19 cycles, 69.99 mVpp and 0.483% at 600 us. The mismatch and crossing records still run 800 and 600 us.
   * Most of a trip run was its two operating points. With itl2 at 2000, every failed gmin step cost 2000 iterations, and one operating point took 24 s and 9,600 iterations. Gmin now falls by 3 a step instead of 10 (11 s), and one sweep makes both passes, up and then down, by turning the shift's sign between them, so the way down continues from the way up with no second operating point. The sweep keeps its steps of 0.05 mV, which cost little beside an operating point. An itl2 of 100 lost 16 of the 64 samples at slow_cold. With gmin by 3, steps of 0.2 mV lost 1 of the 64 samples past a trip point (sample 21), and steps of 0.05 mV lost 6 in the sign-off run below, so the finer step did not help.

   The clean-clone run of commit 7b1778d spent 2014 s in the sabcap configuration and 2177 s in ``make check``, still over the half hour. Its trip samples took 60 to 90 s each under the full load, against 37 s for the 0.2 mV sweep.

Trip operating point with the larger follower
   With the follower's six-high NMOS stacks, the trip bench's first operating point at slow_cold found a singular matrix at a node inside an xm6 stack, where both neighbouring devices are off in Newton's first iterations. Gmin stepping by a factor of 2 then failed in sample 10, and by the default factor of 10 in sample 26, while a factor of 3 solved both operating points. The bench steps gmin by 3. Past a trip point samples 21 and 26 still lose a sweep point, because Newton misses the latch's new state within 2000 iterations and the fallback's gmin stepping then meets a singular matrix at the damping cell's self-cascode node. That row is pending with its attempts.

Trip points from a transient
   The trip bench's DC sweep runs into the latch's fold at each trip point, where the old state ends and no nearby solution exists, and with the drawn follower 6 of 64 samples at slow_cold lost a point there whatever the sweep step or gmin factor. The bench now takes both trip points from one transient. A 1 uF sensor puts the oscillator's growth time at seconds, so n2 stays at its operating level while every block keeps its own bias. A source in series with the comparator input takes the shift from 0 to -20 mV in 20 us, which leaves the latch low, then to +20 mV and back to -20 mV in 250 us each. The rising trip is the first rise of the output on the way up and the falling trip the first fall on the way down. At a quarter of that rate the trips of samples 1 and 2 at slow_cold lay 0.15 mV nearer n2's mean, so the figure errs outward by about that much.

   Second-order gear with steps of 0.2 to 2 us stopped with a timestep too small in 4 to 48 of the 64 samples at slow_cold, each time just as the latch began to move. The method's damping holds the latch on its old state, which is unstable there, past the fold. Trapezoidal integration leaves that state unstable, as it is, but with 0.2 us steps it still lost 1 of the 64 samples in the same way, and 2 of them (samples 13 and 34) with a gmin of 1e-10 once the drawn follower had redrawn the samples. With 0.1 us steps both gave their trips, the same to 0.1 uV with and without that gmin. The bench integrates with trap and 0.1 us steps, and the clean-clone sign-off run of commit 344b4bb gives all 64 samples, 2.07 to 7.88 mV against the 12 mV limit, in 40.8 CPU minutes against 197 for the DC sweeps.

Chain time steps
   A chain run at typ with 3 pF spent 138,400 Newton iterations over 30,750 accepted and 9,344 rejected time points, most of them at the comparator edges, where steps fell to 10 to 40 ps. ngspice cuts the truncation-error tolerance trtol from 7 to 1 whenever the circuit holds an XSPICE device (the counter, its clock and bridges), and ``set xtrtol=7`` sets it back, which took the run to 99,900 iterations with the same figures. Longer steps for the sinusoid were tried against a run with 10 ns steps and a reltol of 1e-5 (43.23 cycles, 74.39 mVpp, 0.866% THD, 461.17 kHz):

   ============================  ==========  ======  ======  ======  =======
   integration                   iterations  cycles  mVpp    THD %   kHz
   ============================  ==========  ======  ======  ======  =======
   gear, 20 ns, trtol 1          138,414     43.22   74.29   0.856   460.85
   gear, 20 ns, trtol 7          99,888      43.22   74.24   0.856   460.81
   gear, 40 ns, trtol 7          88,839      44.18   73.40   0.808   459.58
   gear, 50 ns, trtol 1          126,234     44.16   73.58   0.782   459.11
   trap, 50 ns, trtol 7          68,466      43.21   74.14   0.849   460.58
   ============================  ==========  ======  ======  ======  =======

   Gear's damping at 40 and 50 ns costs about 1% of swing, a cycle of start-up and 0.07 points of THD, which would move the THD stretch row across its limit, while trap at 50 ns stays within 0.34% of the reference swing in half the iterations. At slow_hot with 4 pF, the slowest start-up, the reference gives 61.21 cycles, 67.19 mVpp, 0.449% and 343.05 kHz, and trap at 50 ns 61.20 cycles, 66.82 mVpp, 0.439% and 342.80 kHz. The chain integrates with trap, 50 ns steps and trtol 7 (runs of 2026-12-24 with the drawn core before its two-finger tops). In the clean-clone sign-off run of commit 344b4bb the chain's 15 runs took 61.7 CPU minutes, against 235 before, and ``make check`` took 1357 s on 8 cores.

Joined fingers in the core
   Magic gives every finger of the core a device of its own, 268 transistors against 88 with each transistor's fingers joined, and the bias 99 against 22. With both joined, a chain at typ with 3 pF ran 2.7 times faster, but gave 45.13 cycles, 71.56 mVpp, 0.800% THD and 462.67 kHz, against 43.21 cycles, 74.14 mVpp, 0.849% and 460.58 kHz with one device a finger. A 3.5% lower swing is a 7% lower dynamic e, more than the runs' own accuracy, and its cause was not found, so the core and the bias keep one device a finger.

Sign-off over the half hour with the larger bias and bank
   The clean-clone run of commit ad9853b spent 4097 s in ``make check`` on 8 cores, 3082 s of it in the sabcap spec rows. Against the run of ce0c043 every transistor bench runs three to four times as long per simulation: the chain 8.8 CPU minutes against 2.8, a dynamic-e sample 40 s against 10, a conductance sample 19 s against 4.3. The simulated netlists grew from 441 to 741 devices with the K = 24 bias and the stacked bank, which alone does not explain a factor of three to four. A bias netlist with its parallel fingers joined (41 devices against 241) made one dynamic-e sample run by hand no faster, and 261 AC points in place of 1301 saved under a tenth, so most of the time is in the operating point and the transient steps, whose cause is not found. The sign-off time is on signoff/pending.

Identical damping cell
   Two more attempts put one cell in all three places, with mirror bottoms between the integrators' and the damping cell's and the lead capacitor re-sized. With 2u/1u NMOS and 0.7u/0.7u PMOS bottoms and a 4.9 um lead capacitor, sigma(e) was 0.92 points at slow_cold, but the dynamic e at slow_cold with 4 pF fell to 2.00 to 5.86%, with 24 of 64 samples under 3.5%. With 3u/1.5u and 1u/1u bottoms and a 5.7 um lead capacitor, sigma(e) was 0.83 points and the dynamic e -0.74 to 2.92%. The integrators' larger bottoms raise the sensor node's conductance from 8.85 to 9.04 uS through int_a's output, which costs about 2.2 points of DC e, and the lead that int_b needs at fast_hot puts int_a into a lead at slow_cold that costs the rest. These were schematic runs of the phase, conductance and dynamic benches (2026-12-24). The schematic has no drawn tail wells, so its integrator phases (-5.6 to -12.9 mrad for the kept cells) cannot judge the phase rows, and the drawn phases of the two attempts are estimates from their change on the schematic. The damping cell stayed ota_damp then, and is now ota_degen (see Margin on e).
