Model records
=============

These tables are written by ``make model-records`` from the model bench's block runs at each corner, and are kept out of the sign-off. The jitter is an estimate from small-signal .noise densities, as in the model bench.

Runs: ``signoff sim signoff/sabcap.toml model --corner typ,slow_hot,slow_cold,fast_hot -j 2 --out build/model-records``.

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
     - 536.8
     - 15262
     - 7.27
     - 73.9
     - 1.06
   * - typ
     - 2.5
     - 494.2
     - 16577
     - 7.28
     - 73.9
     - 0.95
   * - typ
     - 3
     - 460.3
     - 17796
     - 7.23
     - 73.5
     - 0.86
   * - typ
     - 3.5
     - 432.7
     - 18933
     - 7.16
     - 73.0
     - 0.79
   * - typ
     - 4
     - 409.5
     - 20007
     - 7.07
     - 72.5
     - 0.73
   * - slow_hot
     - 2
     - 451.0
     - 18165
     - 4.46
     - 68.4
     - 0.69
   * - slow_hot
     - 2.5
     - 415.2
     - 19732
     - 4.42
     - 68.1
     - 0.61
   * - slow_hot
     - 3
     - 386.7
     - 21184
     - 4.35
     - 67.4
     - 0.55
   * - slow_hot
     - 3.5
     - 363.4
     - 22543
     - 4.25
     - 66.5
     - 0.49
   * - slow_hot
     - 4
     - 343.9
     - 23822
     - 4.13
     - 65.4
     - 0.45
   * - slow_cold
     - 2
     - 474.6
     - 17262
     - 5.81
     - 50.2
     - 0.87
   * - slow_cold
     - 2.5
     - 436.8
     - 18754
     - 5.84
     - 50.4
     - 0.78
   * - slow_cold
     - 3
     - 406.8
     - 20137
     - 5.84
     - 50.3
     - 0.71
   * - slow_cold
     - 3.5
     - 382.3
     - 21428
     - 5.81
     - 50.1
     - 0.66
   * - slow_cold
     - 4
     - 361.7
     - 22646
     - 5.76
     - 49.8
     - 0.61
   * - fast_hot
     - 2
     - 612.2
     - 13381
     - 8.12
     - 95.7
     - 1.15
   * - fast_hot
     - 2.5
     - 564.0
     - 14525
     - 8.08
     - 95.3
     - 1.02
   * - fast_hot
     - 3
     - 525.5
     - 15590
     - 7.99
     - 94.6
     - 0.92
   * - fast_hot
     - 3.5
     - 494.0
     - 16585
     - 7.86
     - 93.7
     - 0.84
   * - fast_hot
     - 4
     - 467.5
     - 17524
     - 7.72
     - 92.6
     - 0.77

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
     - 4.84
     - 5.35
     - 5.67
     - 4.64
   * - 6
     - 3.13
     - 3.6
     - 3.82
     - 2.87
   * - 7
     - 2.1
     - 2.48
     - 2.63
     - 1.86
   * - 8
     - 1.44
     - 1.73
     - 1.84
     - 1.26
   * - 9
     - 1.01
     - 1.21
     - 1.29
     - 0.866
   * - 10
     - 0.707
     - 0.858
     - 0.91
     - 0.605
   * - 11
     - 0.499
     - 0.608
     - 0.644
     - 0.426
   * - 12
     - 0.354
     - 0.434
     - 0.457
     - 0.301
   * - 13
     - 0.253
     - 0.312
     - 0.326
     - 0.214
   * - 14
     - 0.182
     - 0.229
     - 0.235
     - 0.154
   * - 15
     - 0.133
     - 0.172
     - 0.172
     - 0.112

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
     - 7.27
     - 1.35
     - 13.65
     - 100.00
   * - typ
     - 3
     - 7.23
     - 1.35
     - 16.72
     - 100.00
   * - typ
     - 4
     - 7.07
     - 1.35
     - 19.34
     - 100.00
   * - slow_hot
     - 2
     - 4.46
     - 0.97
     - 12.92
     - 99.90
   * - slow_hot
     - 3
     - 4.35
     - 0.97
     - 15.82
     - 99.86
   * - slow_hot
     - 4
     - 4.13
     - 0.98
     - 18.29
     - 99.74
   * - slow_cold
     - 2
     - 5.81
     - 2.12
     - 13.27
     - 99.94
   * - slow_cold
     - 3
     - 5.84
     - 2.13
     - 16.24
     - 99.95
   * - slow_cold
     - 4
     - 5.76
     - 2.14
     - 18.77
     - 99.93
   * - fast_hot
     - 2
     - 8.12
     - 0.92
     - 14.09
     - 100.00
   * - fast_hot
     - 3
     - 7.99
     - 0.92
     - 17.28
     - 100.00
   * - fast_hot
     - 4
     - 7.72
     - 0.92
     - 20.00
     - 100.00
