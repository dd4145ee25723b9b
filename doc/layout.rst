Layout
======

The core, the bias and the mirror bank are drawn on SG13G2 by one klayout.db script each in layout/, which places the kit's PCells (nmos, pmos, rppd, cmim, ntap1, ptap1) and wires them with straight metal. The core's script places the cells of three more scripts: ota_degen (int_a, int_b and the damping cell), ota_limiter and follower. ``make layout`` writes every GDS into build/layout/, and no GDS is committed. Each script's ``draw`` returns its cell, its ports and a point in each n-well that is tied to a source, and ``kit.write_block`` labels the ports on metal and names those wells on TEXT (63/0).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Arrangement
   * - core
     - 303.1 x 247.5
     - int_a, int_b as its mirror image, the damping cell as int_a, then the limiter, in one row; two channels of Metal5 buses: above the row sensor, ref_lim and vdd with ref and vss (outwards: ref, vss, sensor, vdd, ref_lim), the follower above them; under the row n2 with ref and vss (outwards: vss, ref, n2), C2 (36 um square) under them. n2 is in no channel with sensor or ref_lim, and no drop of one crosses a bus of the other. ref and vss join their two buses on Metal4 at the left end of the row
   * - ota_degen
     - 78.4 x 95.9
     - input pair as ABBA halves of 24 um, each half in its own n-well tied to its source, with end dummies, drawn so that the A side (inp, tail_a, da) and the B side (inn, tail_b, db) mirror each other about the middle of the active: the A gates, ties and inp line below the pair, the B ones above it, and four Metal2 bars across the whole pair (da, tail_a, tail_b, db from the bottom); two straight Metal3 tail lines one rs pitch apart on the pair's right, through the lead capacitance and up to Rs; the lead capacitance as two cap_cmim halves in anti-parallel, one above the other between the tail lines, so that each tail carries one top and one bottom plate; Rs of 24 rppd segments of 27.76 um as two serpentines of 12 that end side by side over the tail lines, their outer ends joined on Metal2 under the array, with a dummy at each end; the mirror resistors in interleaved arrays of 7 segments of 27.7 um; the four NMOS self-cascodes (1.4/1 um bottoms under 12/0.8 um tops in two fingers) in one row in a ptap ring sized in whole contact pitches, with the PMOS mirror in a vdd well above it; the NMOS row and the r1 to r4 array placed as mirror images, so that the sources' stair to r1 to r4 stays under the NMOS; the NMOS and PMOS bottoms are the draw parameters nmos_bottom and pmos_bottom (NMOS_BOTTOM, PMOS_BOTTOM), the NMOS top the constant NMOS_TOP, and the side of each lead half the parameter lead (LEAD, 3.84 um, the schematic's lead)
   * - ota_limiter
     - 46.8 x 95.2
     - input pair interdigitated finger by finger (ABBA) in its tail well with a dummy finger at each end; NMOS row symmetric about its centre in a ptap ring; six 524 um resistors as interleaved segments of 65.5 um
   * - follower
     - 221.1 x 98.0
     - input pair AABBBBAA with end dummies in a vdd well; matched NMOS stacks side by side in a ptap ring; the two 62 um cap_cmim loads to one side
   * - bias
     - 210.5 x 147.3
     - the 25 40/4 um PMOS units in a 5 by 5 common centroid with xp1 in its own vdd well in a hole of the sp2 well; Rb of 17 segments of 25.93 um; the four degeneration resistors of 21 segments interleaved ABCDDCBA with dummies; the four NMOS mirror stacks of four 8/8 um devices in two rows, each row mirrored about its centre so that every stack has its centroid in the middle; one row of eight diode bank units with a dummy unit at each end
   * - mirror_bank
     - 106.1 x 103.9
     - the generator's 8 by 9 common-centroid placement (scripts/gen_mirror_bank.py) inside a ring of dummy units, one vdd n-well; every unit is two 1.5/4 um devices in series on one active, and each of the limiter's three units is two units in parallel over two in series; each output has one short segment per unit row and one Metal5 trunk, on alternating Metal2 and Metal4 tracks; the trunk order, and a 12 um stub below ta_a's lowest row, put the six tails of the degenerated pairs within 0.5 fF of each other; pbias on Metal3 over the channels

Rs (core) is 24 segments of 27.76 um and Rb (bias) 17 segments of 25.93 um, every bias resistor sharing that length. Each segment's contact and end resistance, about 1% of it, then differs between the two by 0.06% of the ratio Rs/Rb that sets e. The two resistors are in different blocks and cannot be interleaved, so their ratio rests on the unit segment and the die-level gradient between the blocks.

.. image:: layout_core.png
.. image:: layout_bias.png
.. image:: layout_mirror_bank.png

The images are written by scripts/layout_png.py from the GDS of the same run.

Checks
------

Each drawn block has a configuration of kind analog in signoff/ (core, bias, mirror_bank). ``signoff run`` on it runs the kit's KLayout DRC (both decks), Magic's extraction and netgen's LVS against circuit/, and one row on that block alone:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Bench
   * - core
     - core_damping_match, the damping side's conductance against int_a's transconductance at 10 Hz with ideal tails, within 8%
     - bench/core_alone.sp
   * - bias
     - bias_alone_start, the start-up of the bias alone from a 10 us supply ramp, at most 10 us
     - bench/bias_alone.sp
   * - mirror_bank
     - bank_unit_error, each output's current per unit against the mean unit current, at most 0.5%
     - bench/bank.sp

``make rules`` runs measure/rules.py on the three blocks. It measures two of the kit's rules on the flattened GDS: every part of an N+ active area outside an n-well lies within 20 um of a substrate tie (LU.b), and the space beside a wide line (0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um, over a run above 1 um; 0.6 um where width and run pass 10 um; 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um). A missing or unreadable file, a missing cell or a cell with no active area is an error, never a pass.

A planted layout fault (tests/faults/bank_trunk_x.patch) gives one bank trunk the x of another. The mirror bank's configuration lists it, and LVS must fail on it.

Simulated netlists
------------------

Every sign-off simulation of a drawn block uses build/netlists/BLOCK.spice, which ``make netlists`` writes from Magic's extraction with measure/extracted.py:

- Magic extracts no n-well capacitance. Each well named on TEXT (63/0) gets C = 0.07013 fF/um2 x area + 0.4713 fF/um x perimeter, the zero-bias values of the kit's n-well diode (ddnwpsub). The drawn wells give 33.7 fF for each OTA tail (two wells of 45.8 um2), 49.5 fF for the limiter's tail and 919.4 fF for the bias's sp2 well.
- Magic gives each rppd body a node of its own with no DC path, and ``signoff extract`` ties each to ground through 1e15 ohm. Those ties are 1e11 ohm here, because with 1e15 ohm the first 10 us of the chain at fast_hot with 2 pF took 96 s against 10 s (ngspice run by hand on 2026-12-24), and 1e13 ohm took 97 s.
- Series rppd segments are joined into devices of up to four segments, counted from the end whose name sorts first (a drawn name before Magic's net_X_Y), so that a cell and its mirror image get the same sections whatever order Magic lists their segments in. Each joint adds 0.269 um of length for its two contact ends, and each capacitor on a joined node is split between the device's ends. The model puts half of a device's body capacitance at each end, so Rs stays a ladder of six sections: one device for all of Rs gave three times the lead of its distributed capacitance.
- Shorted dummy devices are dropped, and the bank's untied substrate goes to ground.

The core's three cells (ota_degen, ota_limiter and follower) get netlists of their own in the same way, for the benches that place a cell outside the core: the stability bench places all three, and the top level, the bias bench and the trip bench place the comparator's follower. Inside the core, the core's flat extraction holds them with the core's wiring. The follower's input pair sits in a vdd well, so it gets no well capacitor. In these three netlists the parallel fingers of each transistor are joined into one device of ng fingers with the summed junction areas, as in the schematic. The follower's 162 finger devices made the chain at typ 36% slower per microsecond than its 38 schematic devices, and the joined netlist is no slower than the schematic. The core keeps one device a finger, so that its mismatch draws stay those of the recorded runs.

The core's and bias's configurations and signoff/sabcap.toml name these files with ``extracted``, and signoff checks that each still matches its schematic and holds at least half of Magic's capacitance. signoff/sabcap.toml is of kind models, which runs no DRC, so the DRC and LVS of the three cells are those of the core's configuration, which lists them. A cell that is simulated as a schematic brings its children in as schematics too, even where they are drawn, so a deck places drawn cells directly or through the core, never through a listed parent that has no layout.
