Model records
=============

These tables are written by ``make model-records`` from the model bench's block runs at each corner, and are kept out of the sign-off. The jitter is an estimate from small-signal .noise densities, as in the model bench.

Runs: ``signoff sim signoff/sabcap.toml model --corner typ,slow_hot,slow_cold,fast_hot -j 4 --out build/model-records``.

Frequency and count
-------------------

The count is that of 2^9 periods of the 16 MHz clock. Amplitude and THD are the model's, the THD with its correction to the chain at typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cx (pF)
     - Frequency (kHz)
     - Count
     - Dynamic e (%)
     - Amplitude (mVpp)
     - THD (%)
   * - typ
     - 2
     - 535.0
     - 15311
     - 6.98
     - 72.2
     - 1.02
   * - typ
     - 2.5
     - 492.5
     - 16635
     - 6.95
     - 72.0
     - 0.91
   * - typ
     - 3
     - 458.8
     - 17856
     - 6.89
     - 71.5
     - 0.82
   * - typ
     - 3.5
     - 431.2
     - 18998
     - 6.79
     - 70.9
     - 0.75
   * - typ
     - 4
     - 408.1
     - 20076
     - 6.67
     - 70.2
     - 0.69
   * - slow_hot
     - 2
     - 451.3
     - 18151
     - 4.14
     - 65.7
     - 0.64
   * - slow_hot
     - 2.5
     - 415.4
     - 19720
     - 4.08
     - 65.1
     - 0.56
   * - slow_hot
     - 3
     - 387.0
     - 21169
     - 3.98
     - 64.2
     - 0.50
   * - slow_hot
     - 3.5
     - 363.6
     - 22528
     - 3.86
     - 63.0
     - 0.45
   * - slow_hot
     - 4
     - 344.1
     - 23806
     - 3.72
     - 61.7
     - 0.40
   * - slow_cold
     - 2
     - 473.2
     - 17312
     - 5.82
     - 50.2
     - 0.87
   * - slow_cold
     - 2.5
     - 435.5
     - 18810
     - 5.85
     - 50.3
     - 0.79
   * - slow_cold
     - 3
     - 405.6
     - 20197
     - 5.83
     - 50.2
     - 0.71
   * - slow_cold
     - 3.5
     - 381.2
     - 21492
     - 5.79
     - 49.9
     - 0.66
   * - slow_cold
     - 4
     - 360.7
     - 22713
     - 5.73
     - 49.6
     - 0.61
   * - fast_hot
     - 2
     - 610.2
     - 13426
     - 7.65
     - 92.6
     - 1.09
   * - fast_hot
     - 2.5
     - 562.0
     - 14576
     - 7.58
     - 92.0
     - 0.96
   * - fast_hot
     - 3
     - 523.6
     - 15645
     - 7.45
     - 91.1
     - 0.86
   * - fast_hot
     - 3.5
     - 492.2
     - 16642
     - 7.30
     - 89.9
     - 0.78
   * - fast_hot
     - 4
     - 465.8
     - 17586
     - 7.12
     - 88.6
     - 0.71

Capacitance noise against conversion length
--------------------------------------------

At 3 pF. The count of 2^k periods must fit 21 bits, and a longer conversion overflows, which the table marks.

.. list-table::
   :header-rows: 1

   * - k
     - typ (fF)
     - slow_hot (fF)
     - slow_cold (fF)
     - fast_hot (fF)
   * - 5
     - 4.92
     - 5.56
     - 5.67
     - 4.72
   * - 6
     - 3.19
     - 3.75
     - 3.82
     - 2.94
   * - 7
     - 2.15
     - 2.59
     - 2.63
     - 1.92
   * - 8
     - 1.48
     - 1.81
     - 1.84
     - 1.3
   * - 9
     - 1.03
     - 1.27
     - 1.29
     - 0.897
   * - 10
     - 0.726
     - 0.897
     - 0.91
     - 0.627
   * - 11
     - 0.513
     - 0.635
     - 0.644
     - 0.441
   * - 12
     - 0.363
     - 0.451
     - 0.457
     - 0.312
   * - 13
     - 0.259
     - 0.323
     - 0.326
     - 0.222
   * - 14
     - 0.186
     - 0.234
     - 0.235
     - 0.159
   * - 15
     - 0.136
     - 0.173
     - 0.172
     - 0.115

Parts inside the amplitude and THD limits
------------------------------------------

The dynamic e of a part is taken as normal about the model's nominal value, with the sigma of 1.13 points that the dynamic bench measured over its slow_cold samples with 4 pF. The window runs from the e that gives 30 mVpp to the first e that gives 2% THD or 200 mVpp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cx (pF)
     - Nominal e (%)
     - Lowest e (%)
     - Highest e (%)
     - Inside (%)
   * - typ
     - 2
     - 6.98
     - 1.35
     - 13.59
     - 100.00
   * - typ
     - 3
     - 6.89
     - 1.35
     - 16.65
     - 100.00
   * - typ
     - 4
     - 6.67
     - 1.36
     - 19.26
     - 100.00
   * - slow_hot
     - 2
     - 4.14
     - 0.97
     - 12.93
     - 99.75
   * - slow_hot
     - 3
     - 3.98
     - 0.98
     - 15.84
     - 99.61
   * - slow_hot
     - 4
     - 3.72
     - 0.98
     - 18.31
     - 99.22
   * - slow_cold
     - 2
     - 5.82
     - 2.13
     - 13.24
     - 99.95
   * - slow_cold
     - 3
     - 5.83
     - 2.13
     - 16.21
     - 99.95
   * - slow_cold
     - 4
     - 5.73
     - 2.14
     - 18.74
     - 99.92
   * - fast_hot
     - 2
     - 7.65
     - 0.92
     - 14.01
     - 100.00
   * - fast_hot
     - 3
     - 7.45
     - 0.92
     - 17.19
     - 100.00
   * - fast_hot
     - 4
     - 7.12
     - 0.93
     - 19.89
     - 100.00
