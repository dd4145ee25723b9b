Crossings
=========

The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with high supply and best-case passives. The crossings are the other combinations that the specification's ranges (1.08 to 1.32 V, -40 to 85 C) allow, listed in the table below. They are defined as corners in bench/crossings.toml, which includes the sign-off configuration and is kept out of signoff/ so that the sign-off never runs them. ``make crossings`` runs the conductance, trip, bias, phase and stability benches once at each crossing, nominal with no mismatch, the phase and stability benches at 2 and 4 pF. ``make crossings-chain`` runs the chain at each crossing with 2 and 4 pF. Every run is written to build/crossings/CROSSING/. Rows whose sign-off figure needs mismatch samples (e and the trip distance) print the nominal figure only, with no verdict. Runs are recorded under Runs with their date, and a failure is recorded as well as a pass. Only the stability bench at sf_cold has been run so far.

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

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 30 15 25

   * - Bench
     - Crossing
     - Figure
     - Result
     - Action
   * - stability
     - sf_cold
     - damping loop phase margin at 2 and 4 pF, 2026-12-24
     - 91.5 and 91.7 deg, met (at least 60)
     - none
   * - stability
     - sf_cold
     - follower phase margin at 2 and 4 pF, 2026-12-24
     - 84.5 deg at both, met (at least 60)
     - none
