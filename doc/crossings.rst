Crossings
=========

The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with high supply and best-case passives. The crossings are the other combinations that the specification's ranges (1.08 to 1.32 V, -40 to 85 C) allow: slow transistors at -40 C, fast transistors at 85 C on a 1.08 V supply, slow transistors with best-case passives and fast transistors with worst-case passives, and the skewed processes sf and fs at 1.08 V at both temperature ends. They are defined as corners in bench/crossings.toml, which includes the sign-off configuration and is kept out of signoff/ so that the sign-off never runs them. ``make crossings`` runs the conductance, trip, bias, phase and stability benches once at each crossing, nominal with no mismatch, the phase and stability benches at 2 and 4 pF. ``make crossings-chain`` runs the chain at each crossing with 2 and 4 pF. Every run is written to build/crossings/CROSSING/. Runs are recorded below with their date, and a failure is recorded as well as a pass.

.. list-table::
   :header-rows: 1
   :widths: 15 15 30 15 25

   * - Bench
     - Crossing
     - Figure
     - Result
     - Action
