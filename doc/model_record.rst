Behavioural model over the range
================================

Written by ``records/model_record.py`` (``make model-record``), and must not be
edited. Every figure below is the behavioural model's and none is the
transistors'. The model is ``sawlume_ccii`` with the parameters that the model
bench fitted from the capacitance-only extraction of the drawn core beside the
buffer's schematic at the same corner, simulated alone in ngspice on the bench's
photodiode, Y source, IBIAS source and res_high_po load, with 1 pF on Z as on
the model bench. The corners are tt (1.8 V, 27 C, passives typical), ss (1.62 V,
-40 C, resistors and capacitors high), ff (1.98 V, 85 C, resistors and
capacitors low). The decks are written into each corner's folder from
``records/model_transfer.sp`` and ``records/model_steps.sp``.

Commands::

   signoff sim signoff/sawlume.toml model --corner tt,ss,ff -j 2 --out build/model_record/params
   cd build/model_record/tt && ngspice -b model_transfer.sp
   cd build/model_record/tt && ngspice -b model_steps.sp
   cd build/model_record/ss && ngspice -b model_transfer.sp
   cd build/model_record/ss && ngspice -b model_steps.sp
   cd build/model_record/ff && ngspice -b model_transfer.sp
   cd build/model_record/ff && ngspice -b model_steps.sp

Transfer
--------

The photocurrent takes 200 values, spaced logarithmically from 10 to 500 uA, at
each Z voltage from 0.70 to 1.00 V in 0.05 V steps. The load's reference is set
from a twin of the load and then corrected once from the Z voltage of the first
solution. Ix is measured entering X, so it includes the photodiode shunt's
current. Each row gives the largest magnitude of Iz/Ix - 1 and the photocurrent
at which it lies. The last row is the model bench's own figure
(``xfer_err_pct``, six currents at 0.7, 0.85 and 1.0 V, printed to six digits)
from the same run.

.. list-table::
   :header-rows: 1

   * - Z (V)
     - tt worst (%)
     - tt at Iph (uA)
     - ss worst (%)
     - ss at Iph (uA)
     - ff worst (%)
     - ff at Iph (uA)
   * - 0.70
     - 0.0245
     - 500
     - 0.0114
     - 219
     - 0.0435
     - 500
   * - 0.75
     - 0.0243
     - 500
     - 0.0113
     - 500
     - 0.0432
     - 500
   * - 0.80
     - 0.0241
     - 500
     - 0.0112
     - 500
     - 0.0429
     - 500
   * - 0.85
     - 0.0239
     - 500
     - 0.0111
     - 500
     - 0.0427
     - 500
   * - 0.90
     - 0.0238
     - 500
     - 0.0109
     - 500
     - 0.0424
     - 500
   * - 0.95
     - 0.0236
     - 500
     - 0.0118
     - 10
     - 0.0421
     - 500
   * - 1.00
     - 0.0267
     - 10
     - 0.0159
     - 10
     - 0.0418
     - 500
   * - every Z
     - 0.0267
     - 10 at 1.00 V
     - 0.0159
     - 10 at 1.00 V
     - 0.0435
     - 500 at 0.70 V
   * - model bench's 18 points
     - 0.0276
     -
     - 0.0158
     -
     - 0.0436
     -

Z was within 9.8 uV of its wanted voltage at every point.

Step response
-------------

The photocurrent steps through 10, 50, 200, 500, 10 and 500 uA with 100 ns edges
and 5 us at each level, and the load returns Z to 1.0 V. Settling is the time
from the start of an edge until Iz stays within 1 % of its final value, the mean
over the last 1 us of the level. Overshoot is the peak of Iz beyond that final
value, in % of the step. The model has no slew boost and no large-signal limits,
so these figures are the response of its two small-signal poles alone.

.. list-table::
   :header-rows: 1

   * - Step (uA)
     - tt settling (ns)
     - tt overshoot (%)
     - ss settling (ns)
     - ss overshoot (%)
     - ff settling (ns)
     - ff overshoot (%)
   * - 10 to 50
     - 130
     - 0.000
     - 124
     - 0.000
     - 134
     - 0.000
   * - 50 to 200
     - 114
     - 0.014
     - 109
     - 0.098
     - 118
     - 0.000
   * - 200 to 500
     - 107
     - 0.100
     - 104
     - 0.385
     - 111
     - 0.004
   * - 500 to 10
     - 249
     - 0.000
     - 245
     - 0.000
     - 241
     - 0.000
   * - 10 to 500
     - 109
     - 0.101
     - 105
     - 0.389
     - 113
     - 0.004

Parameters
----------

The parameters as the model bench wrote them into each corner's model card.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - tt
     - ss
     - ff
   * - ``vos``
     - X - Y with no photocurrent
     - mV
     - -4.02162
     - -4.18658
     - -4.28978
   * - ``rx10``
     - X-port resistance at 10 uA
     - Ohm
     - 33.7383
     - 26.5903
     - 50.4418
   * - ``rx500``
     - X-port resistance at 500 uA
     - Ohm
     - 6.21257
     - 4.94861
     - 7.99608
   * - ``iy``
     - current into Y
     - nA
     - -18.9586
     - 23.9397
     - -57.0489
   * - ``gain``
     - current gain dIz/dIx
     -
     - 0.999753
     - 0.999886
     - 0.99956
   * - ``ioff``
     - Iz extrapolated to Ix = 0
     - nA
     - 3.82604
     - 1.51412
     - 6.92274
   * - ``rz10``
     - Z-port resistance at 10 uA
     - MOhm
     - 108.381
     - 121.037
     - 85.0186
   * - ``rz500``
     - Z-port resistance at 500 uA
     - MOhm
     - 55.4048
     - 82.2986
     - 33.8501
   * - ``fn10``
     - natural frequency of the pole pair at 10 uA
     - MHz
     - 14.1462
     - 18.8764
     - 11.7336
   * - ``q10``
     - quality factor of the pole pair at 10 uA
     -
     - 0.400919
     - 0.327156
     - 0.461667
   * - ``fn500``
     - natural frequency of the pole pair at 500 uA
     - MHz
     - 37.7099
     - 44.701
     - 34.0827
   * - ``q500``
     - quality factor of the pole pair at 500 uA
     -
     - 0.603981
     - 0.724295
     - 0.53726
   * - ``idd``
     - supply current, bias only
     - mA
     - 0.242132
     - 0.238383
     - 0.243881
   * - ``rbias``
     - IBIAS pin voltage over its current
     - kOhm
     - 37.4969
     - 39.4988
     - 35.7706
