Crossings
=========

The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with high supply and best-case passives. The crossings are the other combinations that the specification's ranges (1.08 to 1.32 V, -40 to 85 C) allow, listed in the table below. They are defined as corners in bench/crossings.toml, which includes the sign-off configuration and is kept out of signoff/ so that the sign-off never runs them. ``make crossings`` runs the conductance, trip, bias, phase and stability benches once at each crossing, nominal with no mismatch, the phase and stability benches at 2 and 4 pF. ``make crossings-chain`` runs the chain at each crossing with 2 and 4 pF. Every run is written to build/crossings/CROSSING/. Rows whose sign-off figure needs mismatch samples (e and the trip distance) print the nominal figure only, with no verdict. Runs are recorded under Runs with their date, and a failure is recorded as well as a pass. The runs recorded here were made with the trip bench's earlier DC sweep, the chain's earlier gear integration at 20 ns and the self-cascode tops in one finger, and have not been repeated since those changes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - Supply (V)
     - Temperature (C)
   * - ss_cold
     - ss
     - typical
     - 1.08
     - -40
   * - ff_hot_low
     - ff
     - bcs
     - 1.08
     - 85
   * - ss_bcs
     - ss
     - bcs
     - 1.08
     - -40
   * - ff_wcs
     - ff
     - wcs
     - 1.32
     - 85
   * - sf_cold, sf_hot
     - sf
     - typical
     - 1.08
     - -40, 85
   * - fs_cold, fs_hot
     - fs
     - typical
     - 1.08
     - -40, 85

Fast transistors at 1.32 V and -40 C are in neither this list nor the sign-off corners, and were not run.

Runs
----

On this revision (ota_degen in all three places with 12u/0.8u tops and a 3.84 um lead pair, the K = 24 bias, the stacked bank and ref at 0.44 V) only the phase bench was run at the crossings (``signoff sim bench/crossings.toml phase`` with 2 and 4 pF, extracted core, 2026-12-25). int_b lags 5.41 mrad at ff_hot_low with 2 pF, over the 5 mrad of the integrator phase rows, and 4.37 mrad with 4 pF. Every other crossing lies within 4.85 mrad (int_b at fs_hot with 2 pF), with the highest lead at ff_wcs (3.67 mrad) and ss_cold (1.46 mrad). ff_hot_low stays on signoff/pending.

.. list-table::
   :header-rows: 1

   * - Crossing
     - int_a, 2 pF
     - int_b, 2 pF
     - int_a, 4 pF
     - int_b, 4 pF
   * - ss_cold
     - +1.05 mrad
     - +1.46 mrad
     - +0.81 mrad
     - +0.97 mrad
   * - ff_hot_low
     - -4.63 mrad
     - -5.41 mrad
     - -3.53 mrad
     - -4.37 mrad
   * - ss_bcs
     - -2.40 mrad
     - -2.06 mrad
     - -1.84 mrad
     - -1.77 mrad
   * - ff_wcs
     - +3.16 mrad
     - +3.67 mrad
     - +2.43 mrad
     - +2.69 mrad
   * - sf_cold
     - -0.33 mrad
     - +0.19 mrad
     - -0.24 mrad
     - -0.01 mrad
   * - sf_hot
     - -0.81 mrad
     - -1.52 mrad
     - -0.60 mrad
     - -1.34 mrad
   * - fs_cold
     - +0.64 mrad
     - +1.08 mrad
     - +0.50 mrad
     - +0.67 mrad
   * - fs_hot
     - -1.50 mrad
     - -4.85 mrad
     - -1.10 mrad
     - -3.96 mrad

``make crossings`` and ``make crossings-chain`` were not run through on this revision. The larger bias and bank made each transistor run three to four times slower (see Sign-off time in the README), a chain at a crossing now takes about 20 CPU minutes, and the runs were stopped to leave the machine to the clean-clone sign-off. The table that follows is the record of the earlier design and has not been repeated.

Every crossing was run once on 2026-12-24 with ``make crossings`` and ``make -k -j4 crossings-chain`` on the schematic, nominal with no mismatch. The chain ran at each crossing's own supply and temperature. The table below is written by scripts/crossings_table.py from the sign-off tables of those runs, and from the run logs for the two rows that need mismatch samples. The frequency, supply_current and thd_typical rows hold at their own conditions only, so their status at a crossing means nothing. int_b's net lag passes the 5 mrad of the integrator phase rows at two hot crossings with 2 pF (6.05 mrad at ff_hot_low and 5.09 mrad at fs_hot). A lag adds to the dynamic e, and the chain at those crossings gives a THD of 0.90% and 0.82% with 2 pF. A larger lead capacitor across Rs would move slow_cold, where int_a sits at -0.01 mrad, into a lead, which costs dynamic e where it is smallest, so both cases are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 15 12 25 33 15

   * - Bench
     - Crossing
     - Figure
     - Result
     - Action
   * - bias
     - ss_cold
     - bias_start, at most 10, 2026-12-24
     - 2.8426 us at ss_cold ramp=10u (0 to 2.8426), met on the schematic
     - none
   * - conductance
     - ss_cold
     - epsilon (epsilon_pct), 2026-12-24
     - 9.49183 %, nominal
     - none, nominal only, the row holds over 64 samples at the slow corners
   * - trip
     - ss_cold
     - comparator_trip (trip_distance_mv), 2026-12-24
     - 3.27778 mV, nominal
     - none, nominal only, the row holds over 64 samples at slow_cold
   * - stability
     - ss_cold
     - damping_stability, at least 60, 2026-12-24
     - 91.341 deg at ss_cold cx=2p (91.341 to 91.938), met on the schematic
     - none
   * - stability
     - ss_cold
     - follower_stability, at least 60, 2026-12-24
     - 83.222 deg at ss_cold cx=2p (83.222 to 83.222), met on the schematic
     - none
   * - phase
     - ss_cold
     - integrator_a_phase, at most 5, 2026-12-24
     - 1.7443 mrad at ss_cold cx=2p (1.3152 to 1.7443), met on the schematic
     - none
   * - phase
     - ss_cold
     - integrator_b_phase, at most 5, 2026-12-24
     - 2.5919 mrad at ss_cold cx=2p (2.1019 to 2.5919), met on the schematic
     - none
   * - chain
     - ss_cold
     - startup, at most 300, 2026-12-24
     - 49.901 cycles at ss_cold cx=4p temp=-40.0 vdd=1.08 (47.215 to 49.901), met on the schematic
     - none
   * - chain
     - ss_cold
     - amplitude, at least 30, at most 200, 2026-12-24
     - 53.849 mVpp at ss_cold cx=4p temp=-40.0 vdd=1.08 (53.849 to 54.711), met on the schematic
     - none
   * - chain
     - ss_cold
     - thd, at most 2, 2026-12-24
     - 0.95278 % at ss_cold cx=2p temp=-40.0 vdd=1.08 (0.67411 to 0.95278), met on the schematic
     - none
   * - chain
     - ss_cold
     - thd_typical, at most 0.8, 2026-12-24
     - 0.95278 % at ss_cold cx=2p temp=-40.0 vdd=1.08 (0.67411 to 0.95278), missed on the schematic (stretch)
     - none, the stretch goal holds at typ only
   * - chain
     - ss_cold
     - supply_current, at most 50, 2026-12-24
     - 24.894 uA at ss_cold cx=4p temp=-40.0 vdd=1.08 (24.881 to 24.894), met on the schematic
     - none, the row holds at 1.2 V and 27 C only
   * - chain
     - ss_cold
     - frequency, at least 450, at most 550, 2026-12-24
     - 417.22 kHz at ss_cold cx=4p temp=-40.0 vdd=1.08 (417.22 to 552.47), missed on the schematic
     - none, the row holds at typ with 3 pF only
   * - chain
     - ss_cold
     - count, at most 1, 2026-12-24
     - 0.795 LSB at ss_cold cx=4p temp=-40.0 vdd=1.08 (0.31126 to 0.795), met on the schematic
     - none
   * - chain
     - ss_cold
     - ref_lim_lag, at most 13, 2026-12-24
     - 0.40592 mV at ss_cold cx=2p temp=-40.0 vdd=1.08 (0.37556 to 0.40592), met on the schematic
     - none
   * - bias
     - ff_hot_low
     - bias_start, at most 10, 2026-12-24
     - 4.5584 us at ff_hot_low ramp=10u (0 to 4.5584), met on the schematic
     - none
   * - conductance
     - ff_hot_low
     - epsilon (epsilon_pct), 2026-12-24
     - 9.5531 %, nominal
     - none, nominal only, the row holds over 64 samples at the slow corners
   * - trip
     - ff_hot_low
     - comparator_trip (trip_distance_mv), 2026-12-24
     - 1.52778 mV, nominal
     - none, nominal only, the row holds over 64 samples at slow_cold
   * - stability
     - ff_hot_low
     - damping_stability, at least 60, 2026-12-24
     - 91.163 deg at ff_hot_low cx=2p (91.163 to 91.888), met on the schematic
     - none
   * - stability
     - ff_hot_low
     - follower_stability, at least 60, 2026-12-24
     - 81.677 deg at ff_hot_low cx=2p (81.677 to 81.677), met on the schematic
     - none
   * - phase
     - ff_hot_low
     - integrator_a_phase, at most 5, 2026-12-24
     - 4.4962 mrad at ff_hot_low cx=2p (3.3948 to 4.4962), met on the schematic
     - none
   * - phase
     - ff_hot_low
     - integrator_b_phase, at most 5, 2026-12-24
     - 6.0531 mrad at ff_hot_low cx=2p (4.7741 to 6.0531), missed on the schematic
     - listed in signoff/pending
   * - chain
     - ff_hot_low
     - startup, at most 300, 2026-12-24
     - 41.795 cycles at ff_hot_low cx=4p temp=85.0 vdd=1.08 (37.846 to 41.795), met on the schematic
     - none
   * - chain
     - ff_hot_low
     - amplitude, at least 30, at most 200, 2026-12-24
     - 81.292 mVpp at ff_hot_low cx=4p temp=85.0 vdd=1.08 (81.292 to 85.439), met on the schematic
     - none
   * - chain
     - ff_hot_low
     - thd, at most 2, 2026-12-24
     - 0.89756 % at ff_hot_low cx=2p temp=85.0 vdd=1.08 (0.60402 to 0.89756), met on the schematic
     - none
   * - chain
     - ff_hot_low
     - thd_typical, at most 0.8, 2026-12-24
     - 0.89756 % at ff_hot_low cx=2p temp=85.0 vdd=1.08 (0.60402 to 0.89756), missed on the schematic (stretch)
     - none, the stretch goal holds at typ only
   * - chain
     - ff_hot_low
     - supply_current, at most 50, 2026-12-24
     - 43.389 uA at ff_hot_low cx=2p temp=85.0 vdd=1.08 (43.375 to 43.389), met on the schematic
     - none, the row holds at 1.2 V and 27 C only
   * - chain
     - ff_hot_low
     - frequency, at least 450, at most 550, 2026-12-24
     - 616.12 kHz at ff_hot_low cx=2p temp=85.0 vdd=1.08 (465.86 to 616.12), missed on the schematic
     - none, the row holds at typ with 3 pF only
   * - chain
     - ff_hot_low
     - count, at most 1, 2026-12-24
     - 0.76095 LSB at ff_hot_low cx=4p temp=85.0 vdd=1.08 (0.24745 to 0.76095), met on the schematic
     - none
   * - chain
     - ff_hot_low
     - ref_lim_lag, at most 13, 2026-12-24
     - 2.6279 mV at ff_hot_low cx=4p temp=85.0 vdd=1.08 (2.2578 to 2.6279), met on the schematic
     - none
   * - bias
     - ss_bcs
     - bias_start, at most 10, 2026-12-24
     - 2.5313 us at ss_bcs ramp=10u (0 to 2.5313), met on the schematic
     - none
   * - conductance
     - ss_bcs
     - epsilon (epsilon_pct), 2026-12-24
     - 10.3147 %, nominal
     - none, nominal only, the row holds over 64 samples at the slow corners
   * - trip
     - ss_bcs
     - comparator_trip (trip_distance_mv), 2026-12-24
     - 3.27778 mV, nominal
     - none, nominal only, the row holds over 64 samples at slow_cold
   * - stability
     - ss_bcs
     - damping_stability, at least 60, 2026-12-24
     - 91.219 deg at ss_bcs cx=2p (91.219 to 91.885), met on the schematic
     - none
   * - stability
     - ss_bcs
     - follower_stability, at least 60, 2026-12-24
     - 82.2 deg at ss_bcs cx=2p (82.2 to 82.2), met on the schematic
     - none
   * - phase
     - ss_bcs
     - integrator_a_phase, at most 5, 2026-12-24
     - 3.7349 mrad at ss_bcs cx=2p (2.8226 to 3.7349), met on the schematic
     - none
   * - phase
     - ss_bcs
     - integrator_b_phase, at most 5, 2026-12-24
     - 4.6882 mrad at ss_bcs cx=2p (3.7219 to 4.6882), met on the schematic
     - none
   * - chain
     - ss_bcs
     - startup, at most 300, 2026-12-24
     - 48.519 cycles at ss_bcs cx=4p temp=-40.0 vdd=1.08 (45.699 to 48.519), met on the schematic
     - none
   * - chain
     - ss_bcs
     - amplitude, at least 30, at most 200, 2026-12-24
     - 57.057 mVpp at ss_bcs cx=4p temp=-40.0 vdd=1.08 (57.057 to 58.379), met on the schematic
     - none
   * - chain
     - ss_bcs
     - thd, at most 2, 2026-12-24
     - 0.99814 % at ss_bcs cx=2p temp=-40.0 vdd=1.08 (0.70016 to 0.99814), met on the schematic
     - none
   * - chain
     - ss_bcs
     - thd_typical, at most 0.8, 2026-12-24
     - 0.99814 % at ss_bcs cx=2p temp=-40.0 vdd=1.08 (0.70016 to 0.99814), missed on the schematic (stretch)
     - none, the stretch goal holds at typ only
   * - chain
     - ss_bcs
     - supply_current, at most 50, 2026-12-24
     - 28.022 uA at ss_bcs cx=4p temp=-40.0 vdd=1.08 (28.007 to 28.022), met on the schematic
     - none, the row holds at 1.2 V and 27 C only
   * - chain
     - ss_bcs
     - frequency, at least 450, at most 550, 2026-12-24
     - 641.84 kHz at ss_bcs cx=2p temp=-40.0 vdd=1.08 (484.88 to 641.84), missed on the schematic
     - none, the row holds at typ with 3 pF only
   * - chain
     - ss_bcs
     - count, at most 1, 2026-12-24
     - 0.57419 LSB at ss_bcs cx=2p temp=-40.0 vdd=1.08 (0.015253 to 0.57419), met on the schematic
     - none
   * - chain
     - ss_bcs
     - ref_lim_lag, at most 13, 2026-12-24
     - 0.43961 mV at ss_bcs cx=2p temp=-40.0 vdd=1.08 (0.41389 to 0.43961), met on the schematic
     - none
   * - bias
     - ff_wcs
     - bias_start, at most 10, 2026-12-24
     - 4.4605 us at ff_wcs ramp=10u (0 to 4.4605), met on the schematic
     - none
   * - conductance
     - ff_wcs
     - epsilon (epsilon_pct), 2026-12-24
     - 10.6392 %, nominal
     - none, nominal only, the row holds over 64 samples at the slow corners
   * - trip
     - ff_wcs
     - comparator_trip (trip_distance_mv), 2026-12-24
     - 1.57273 mV, nominal
     - none, nominal only, the row holds over 64 samples at slow_cold
   * - stability
     - ff_wcs
     - damping_stability, at least 60, 2026-12-24
     - 91.221 deg at ff_wcs cx=2p (91.221 to 91.767), met on the schematic
     - none
   * - stability
     - ff_wcs
     - follower_stability, at least 60, 2026-12-24
     - 83.588 deg at ff_wcs cx=2p (83.588 to 83.588), met on the schematic
     - none
   * - phase
     - ff_wcs
     - integrator_a_phase, at most 5, 2026-12-24
     - 0.0025439 mrad at ff_wcs cx=4p (0.00020528 to 0.0025439), met on the schematic
     - none
   * - phase
     - ff_wcs
     - integrator_b_phase, at most 5, 2026-12-24
     - 0.65704 mrad at ff_wcs cx=2p (0.61243 to 0.65704), met on the schematic
     - none
   * - chain
     - ff_wcs
     - startup, at most 300, 2026-12-24
     - 40.566 cycles at ff_wcs cx=4p temp=85.0 vdd=1.32 (36.936 to 40.566), met on the schematic
     - none
   * - chain
     - ff_wcs
     - amplitude, at least 30, at most 200, 2026-12-24
     - 89.573 mVpp at ff_wcs cx=4p temp=85.0 vdd=1.32 (89.573 to 91.48), met on the schematic
     - none
   * - chain
     - ff_wcs
     - thd, at most 2, 2026-12-24
     - 1.1385 % at ff_wcs cx=2p temp=85.0 vdd=1.32 (0.82423 to 1.1385), met on the schematic
     - none
   * - chain
     - ff_wcs
     - thd_typical, at most 0.8, 2026-12-24
     - 1.1385 % at ff_wcs cx=2p temp=85.0 vdd=1.32 (0.82423 to 1.1385), missed on the schematic (stretch)
     - none, the stretch goal holds at typ only
   * - chain
     - ff_wcs
     - supply_current, at most 50, 2026-12-24
     - 35.832 uA at ff_wcs cx=2p temp=85.0 vdd=1.32 (35.786 to 35.832), met on the schematic
     - none, the row holds at 1.2 V and 27 C only
   * - chain
     - ff_wcs
     - frequency, at least 450, at most 550, 2026-12-24
     - 354.39 kHz at ff_wcs cx=4p temp=85.0 vdd=1.32 (354.39 to 469.11), missed on the schematic
     - none, the row holds at typ with 3 pF only
   * - chain
     - ff_wcs
     - count, at most 1, 2026-12-24
     - 0.85985 LSB at ff_wcs cx=2p temp=85.0 vdd=1.32 (0.1797 to 0.85985), met on the schematic
     - none
   * - chain
     - ff_wcs
     - ref_lim_lag, at most 13, 2026-12-24
     - 0.73036 mV at ff_wcs cx=2p temp=85.0 vdd=1.32 (0.68452 to 0.73036), met on the schematic
     - none
   * - bias
     - sf_cold
     - bias_start, at most 10, 2026-12-24
     - 2.3314 us at sf_cold ramp=10u (0 to 2.3314), met on the schematic
     - none
   * - conductance
     - sf_cold
     - epsilon (epsilon_pct), 2026-12-24
     - 10.6862 %, nominal
     - none, nominal only, the row holds over 64 samples at the slow corners
   * - trip
     - sf_cold
     - comparator_trip (trip_distance_mv), 2026-12-24
     - 3.02778 mV, nominal
     - none, nominal only, the row holds over 64 samples at slow_cold
   * - stability
     - sf_cold
     - damping_stability, at least 60, 2026-12-24
     - 91.189 deg at sf_cold cx=2p (91.189 to 91.811), met on the schematic
     - none
   * - stability
     - sf_cold
     - follower_stability, at least 60, 2026-12-24
     - 83.09 deg at sf_cold cx=2p (83.09 to 83.09), met on the schematic
     - none
   * - phase
     - sf_cold
     - integrator_a_phase, at most 5, 2026-12-24
     - 3.4904 mrad at sf_cold cx=2p (2.6397 to 3.4904), met on the schematic
     - none
   * - phase
     - sf_cold
     - integrator_b_phase, at most 5, 2026-12-24
     - 4.1078 mrad at sf_cold cx=2p (3.2593 to 4.1078), met on the schematic
     - none
   * - chain
     - sf_cold
     - startup, at most 300, 2026-12-24
     - 42.588 cycles at sf_cold cx=4p temp=-40.0 vdd=1.08 (41.367 to 42.588), met on the schematic
     - none
   * - chain
     - sf_cold
     - amplitude, at least 30, at most 200, 2026-12-24
     - 60.297 mVpp at sf_cold cx=4p temp=-40.0 vdd=1.08 (60.297 to 61.21), met on the schematic
     - none
   * - chain
     - sf_cold
     - thd, at most 2, 2026-12-24
     - 1.4161 % at sf_cold cx=4p temp=-40.0 vdd=1.08 (1.4021 to 1.4161), met on the schematic
     - none
   * - chain
     - sf_cold
     - thd_typical, at most 0.8, 2026-12-24
     - 1.4161 % at sf_cold cx=4p temp=-40.0 vdd=1.08 (1.4021 to 1.4161), missed on the schematic (stretch)
     - none, the stretch goal holds at typ only
   * - chain
     - sf_cold
     - supply_current, at most 50, 2026-12-24
     - 25.212 uA at sf_cold cx=4p temp=-40.0 vdd=1.08 (25.203 to 25.212), met on the schematic
     - none, the row holds at 1.2 V and 27 C only
   * - chain
     - sf_cold
     - frequency, at least 450, at most 550, 2026-12-24
     - 401.75 kHz at sf_cold cx=4p temp=-40.0 vdd=1.08 (401.75 to 533.14), missed on the schematic
     - none, the row holds at typ with 3 pF only
   * - chain
     - sf_cold
     - count, at most 1, 2026-12-24
     - 0.39136 LSB at sf_cold cx=4p temp=-40.0 vdd=1.08 (0.086495 to 0.39136), met on the schematic
     - none
   * - chain
     - sf_cold
     - ref_lim_lag, at most 13, 2026-12-24
     - 0.55557 mV at sf_cold cx=2p temp=-40.0 vdd=1.08 (0.49576 to 0.55557), met on the schematic
     - none
   * - bias
     - sf_hot
     - bias_start, at most 10, 2026-12-24
     - 8.7758 us at sf_hot ramp=10u (0 to 8.7758), met on the schematic
     - none
   * - conductance
     - sf_hot
     - epsilon (epsilon_pct), 2026-12-24
     - 8.47103 %, nominal
     - none, nominal only, the row holds over 64 samples at the slow corners
   * - trip
     - sf_hot
     - comparator_trip (trip_distance_mv), 2026-12-24
     - 2.82778 mV, nominal
     - none, nominal only, the row holds over 64 samples at slow_cold
   * - stability
     - sf_hot
     - damping_stability, at least 60, 2026-12-24
     - 91.56 deg at sf_hot cx=2p (91.56 to 92.203), met on the schematic
     - none
   * - stability
     - sf_hot
     - follower_stability, at least 60, 2026-12-24
     - 82.76 deg at sf_hot cx=2p (82.76 to 82.76), met on the schematic
     - none
   * - phase
     - sf_hot
     - integrator_a_phase, at most 5, 2026-12-24
     - 2.777 mrad at sf_hot cx=2p (2.0885 to 2.777), met on the schematic
     - none
   * - phase
     - sf_hot
     - integrator_b_phase, at most 5, 2026-12-24
     - 4.236 mrad at sf_hot cx=2p (3.3603 to 4.236), met on the schematic
     - none
   * - chain
     - sf_hot
     - startup, at most 300, 2026-12-24
     - 47.557 cycles at sf_hot cx=4p temp=85.0 vdd=1.08 (43.334 to 47.557), met on the schematic
     - none
   * - chain
     - sf_hot
     - amplitude, at least 30, at most 200, 2026-12-24
     - 75.404 mVpp at sf_hot cx=4p temp=85.0 vdd=1.08 (75.404 to 78.48), met on the schematic
     - none
   * - chain
     - sf_hot
     - thd, at most 2, 2026-12-24
     - 0.99038 % at sf_hot cx=2p temp=85.0 vdd=1.08 (0.90769 to 0.99038), met on the schematic
     - none
   * - chain
     - sf_hot
     - thd_typical, at most 0.8, 2026-12-24
     - 0.99038 % at sf_hot cx=2p temp=85.0 vdd=1.08 (0.90769 to 0.99038), missed on the schematic (stretch)
     - none, the stretch goal holds at typ only
   * - chain
     - sf_hot
     - supply_current, at most 50, 2026-12-24
     - 38.373 uA at sf_hot cx=2p temp=85.0 vdd=1.08 (38.373 to 38.373), met on the schematic
     - none, the row holds at 1.2 V and 27 C only
   * - chain
     - sf_hot
     - frequency, at least 450, at most 550, 2026-12-24
     - 391.18 kHz at sf_hot cx=4p temp=85.0 vdd=1.08 (391.18 to 518.16), missed on the schematic
     - none, the row holds at typ with 3 pF only
   * - chain
     - sf_hot
     - count, at most 1, 2026-12-24
     - 0.78855 LSB at sf_hot cx=4p temp=85.0 vdd=1.08 (0.025641 to 0.78855), met on the schematic
     - none
   * - chain
     - sf_hot
     - ref_lim_lag, at most 13, 2026-12-24
     - 1.6014 mV at sf_hot cx=4p temp=85.0 vdd=1.08 (1.2817 to 1.6014), met on the schematic
     - none
   * - bias
     - fs_cold
     - bias_start, at most 10, 2026-12-24
     - 2.8766 us at fs_cold ramp=10u (0 to 2.8766), met on the schematic
     - none
   * - conductance
     - fs_cold
     - epsilon (epsilon_pct), 2026-12-24
     - 10.5968 %, nominal
     - none, nominal only, the row holds over 64 samples at the slow corners
   * - trip
     - fs_cold
     - comparator_trip (trip_distance_mv), 2026-12-24
     - 2.62778 mV, nominal
     - none, nominal only, the row holds over 64 samples at slow_cold
   * - stability
     - fs_cold
     - damping_stability, at least 60, 2026-12-24
     - 90.998 deg at fs_cold cx=2p (90.998 to 91.599), met on the schematic
     - none
   * - stability
     - fs_cold
     - follower_stability, at least 60, 2026-12-24
     - 83.122 deg at fs_cold cx=2p (83.122 to 83.122), met on the schematic
     - none
   * - phase
     - fs_cold
     - integrator_a_phase, at most 5, 2026-12-24
     - 1.8671 mrad at fs_cold cx=2p (1.41 to 1.8671), met on the schematic
     - none
   * - phase
     - fs_cold
     - integrator_b_phase, at most 5, 2026-12-24
     - 2.7138 mrad at fs_cold cx=2p (2.1964 to 2.7138), met on the schematic
     - none
   * - chain
     - fs_cold
     - startup, at most 300, 2026-12-24
     - 44.186 cycles at fs_cold cx=4p temp=-40.0 vdd=1.08 (41.925 to 44.186), met on the schematic
     - none
   * - chain
     - fs_cold
     - amplitude, at least 30, at most 200, 2026-12-24
     - 58.279 mVpp at fs_cold cx=4p temp=-40.0 vdd=1.08 (58.279 to 59.17), met on the schematic
     - none
   * - chain
     - fs_cold
     - thd, at most 2, 2026-12-24
     - 1.0819 % at fs_cold cx=2p temp=-40.0 vdd=1.08 (0.75527 to 1.0819), met on the schematic
     - none
   * - chain
     - fs_cold
     - thd_typical, at most 0.8, 2026-12-24
     - 1.0819 % at fs_cold cx=2p temp=-40.0 vdd=1.08 (0.75527 to 1.0819), missed on the schematic (stretch)
     - none, the stretch goal holds at typ only
   * - chain
     - fs_cold
     - supply_current, at most 50, 2026-12-24
     - 25.168 uA at fs_cold cx=4p temp=-40.0 vdd=1.08 (25.161 to 25.168), met on the schematic
     - none, the row holds at 1.2 V and 27 C only
   * - chain
     - fs_cold
     - frequency, at least 450, at most 550, 2026-12-24
     - 419.59 kHz at fs_cold cx=4p temp=-40.0 vdd=1.08 (419.59 to 555.4), missed on the schematic
     - none, the row holds at typ with 3 pF only
   * - chain
     - fs_cold
     - count, at most 1, 2026-12-24
     - 0.53595 LSB at fs_cold cx=2p temp=-40.0 vdd=1.08 (0.060802 to 0.53595), met on the schematic
     - none
   * - chain
     - fs_cold
     - ref_lim_lag, at most 13, 2026-12-24
     - 0.45404 mV at fs_cold cx=2p temp=-40.0 vdd=1.08 (0.37266 to 0.45404), met on the schematic
     - none
   * - bias
     - fs_hot
     - bias_start, at most 10, 2026-12-24
     - 6.6768 us at fs_hot ramp=10u (0 to 6.6768), met on the schematic
     - none
   * - conductance
     - fs_hot
     - epsilon (epsilon_pct), 2026-12-24
     - 8.88726 %, nominal
     - none, nominal only, the row holds over 64 samples at the slow corners
   * - trip
     - fs_hot
     - comparator_trip (trip_distance_mv), 2026-12-24
     - 2.07778 mV, nominal
     - none, nominal only, the row holds over 64 samples at slow_cold
   * - stability
     - fs_hot
     - damping_stability, at least 60, 2026-12-24
     - 91.363 deg at fs_hot cx=2p (91.363 to 92.01), met on the schematic
     - none
   * - stability
     - fs_hot
     - follower_stability, at least 60, 2026-12-24
     - 82.834 deg at fs_hot cx=2p (82.834 to 82.834), met on the schematic
     - none
   * - phase
     - fs_hot
     - integrator_a_phase, at most 5, 2026-12-24
     - 2.2003 mrad at fs_hot cx=2p (1.6388 to 2.2003), met on the schematic
     - none
   * - phase
     - fs_hot
     - integrator_b_phase, at most 5, 2026-12-24
     - 5.0948 mrad at fs_hot cx=2p (4.0251 to 5.0948), missed on the schematic
     - listed in signoff/pending
   * - chain
     - fs_hot
     - startup, at most 300, 2026-12-24
     - 43.516 cycles at fs_hot cx=4p temp=85.0 vdd=1.08 (39.905 to 43.516), met on the schematic
     - none
   * - chain
     - fs_hot
     - amplitude, at least 30, at most 200, 2026-12-24
     - 80.129 mVpp at fs_hot cx=4p temp=85.0 vdd=1.08 (80.129 to 83.491), met on the schematic
     - none
   * - chain
     - fs_hot
     - thd, at most 2, 2026-12-24
     - 0.82215 % at fs_hot cx=2p temp=85.0 vdd=1.08 (0.61362 to 0.82215), met on the schematic
     - none
   * - chain
     - fs_hot
     - thd_typical, at most 0.8, 2026-12-24
     - 0.82215 % at fs_hot cx=2p temp=85.0 vdd=1.08 (0.61362 to 0.82215), missed on the schematic (stretch)
     - none, the stretch goal holds at typ only
   * - chain
     - fs_hot
     - supply_current, at most 50, 2026-12-24
     - 38.355 uA at fs_hot cx=2p temp=85.0 vdd=1.08 (38.354 to 38.355), met on the schematic
     - none, the row holds at 1.2 V and 27 C only
   * - chain
     - fs_hot
     - frequency, at least 450, at most 550, 2026-12-24
     - 398.34 kHz at fs_hot cx=4p temp=85.0 vdd=1.08 (398.34 to 527.62), missed on the schematic
     - none, the row holds at typ with 3 pF only
   * - chain
     - fs_hot
     - count, at most 1, 2026-12-24
     - 0.66968 LSB at fs_hot cx=4p temp=85.0 vdd=1.08 (0.40101 to 0.66968), met on the schematic
     - none
   * - chain
     - fs_hot
     - ref_lim_lag, at most 13, 2026-12-24
     - 1.5309 mV at fs_hot cx=4p temp=85.0 vdd=1.08 (1.3576 to 1.5309), met on the schematic
     - none
