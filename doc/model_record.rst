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
     - 0.0251
     - 500
     - 0.0169
     - 10
     - 0.0441
     - 500
   * - 0.75
     - 0.0249
     - 500
     - 0.0122
     - 500
     - 0.0438
     - 500
   * - 0.80
     - 0.0246
     - 500
     - 0.0119
     - 500
     - 0.0434
     - 500
   * - 0.85
     - 0.0244
     - 500
     - 0.0117
     - 500
     - 0.0431
     - 500
   * - 0.90
     - 0.0273
     - 10
     - 0.0165
     - 10
     - 0.0427
     - 500
   * - 0.95
     - 0.0353
     - 10
     - 0.0248
     - 10
     - 0.0424
     - 500
   * - 1.00
     - 0.0433
     - 10
     - 0.0332
     - 10
     - 0.0482
     - 10
   * - every Z
     - 0.0433
     - 10 at 1.00 V
     - 0.0332
     - 10 at 1.00 V
     - 0.0482
     - 10 at 1.00 V
   * - model bench's 18 points
     - 0.0434
     -
     - 0.0326
     -
     - 0.0483
     -

Z was within 9.8 uV of its wanted voltage at every point.

Step response
-------------

The photocurrent steps through 10, 50, 200, 500, 10 and 500 uA with 100 ns edges
and 5 us at each level, and the load returns Z to 1.0 V. Settling is the time
from the start of an edge until Iz stays within 1 % of its final value, the mean
over the last 1 us of the level. Overshoot is the peak of Iz beyond that final
value, in % of the step. The model has no X shunt and no large-signal limits, so
these figures are the response of its two small-signal poles alone.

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
     - 128
     - 0.003
     - 122
     - 0.000
     - 132
     - 0.021
   * - 50 to 200
     - 114
     - 0.117
     - 109
     - 0.245
     - 119
     - 0.054
   * - 200 to 500
     - 108
     - 0.233
     - 105
     - 0.491
     - 113
     - 0.075
   * - 500 to 10
     - 225
     - 0.000
     - 227
     - 0.000
     - 201
     - 0.001
   * - 10 to 500
     - 110
     - 0.236
     - 106
     - 0.496
     - 115
     - 0.076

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
     - -3.56988
     - -3.73573
     - -3.73583
   * - ``rx10``
     - X-port resistance at 10 uA
     - Ohm
     - 31.5921
     - 25.7165
     - 43.711
   * - ``rx500``
     - X-port resistance at 500 uA
     - Ohm
     - 6.1554
     - 4.89348
     - 7.93284
   * - ``iy``
     - current into Y
     - nA
     - -16.6071
     - 29.7514
     - -57.0036
   * - ``gain``
     - current gain dIz/dIx
     -
     - 0.999747
     - 0.999879
     - 0.999555
   * - ``ioff``
     - Iz extrapolated to Ix = 0
     - nA
     - 4.52215
     - 2.05422
     - 6.87477
   * - ``rz10``
     - Z-port resistance at 10 uA
     - MOhm
     - 61.8948
     - 59.2934
     - 59.3632
   * - ``rz500``
     - Z-port resistance at 500 uA
     - MOhm
     - 40.0667
     - 47.0417
     - 28.913
   * - ``fn10``
     - natural frequency of the pole pair at 10 uA
     - MHz
     - 12.8785
     - 16.1874
     - 10.9996
   * - ``q10``
     - quality factor of the pole pair at 10 uA
     -
     - 0.464314
     - 0.400093
     - 0.522698
   * - ``fn500``
     - natural frequency of the pole pair at 500 uA
     - MHz
     - 32.4065
     - 41.1207
     - 26.9289
   * - ``q500``
     - quality factor of the pole pair at 500 uA
     -
     - 0.641815
     - 0.748373
     - 0.581605
   * - ``idd``
     - supply current, bias only
     - mA
     - 0.320652
     - 0.311596
     - 0.323762
   * - ``rbias``
     - IBIAS pin voltage over its current
     - kOhm
     - 37.9586
     - 40.7006
     - 36.136
