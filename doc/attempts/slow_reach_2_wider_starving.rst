==========================================================
Slow-corner trim reach, attempt 2: wider starving devices
==========================================================

1. Change
=========

The starving devices of the ring were widened from eight to twelve times the
inverter width, to bring the fully-on ring closer to the plain inverter ring
and so lower the intrinsic part b of each stage delay at the slow corners.

2. Run
======

The ``ring_sweep`` bench, on a scratch copy of the ring, at ss_hot and
ff_cold (first build). The figures of the ring as built were
run again on the first build's ring with the same bench at ss_hot.

3. Figures
==========

The figures of the run are listed below against the ring as built.

.. list-table::
   :header-rows: 1

   * - Ring
     - Fully-on frequency, ss_hot
     - Frequency at 70 uA, ss_hot
   * - starving devices 8x (as built)
     - 4.02 GHz
     - 3.28 GHz
   * - starving devices 12x (attempt)
     - 4.14 GHz
     - 3.49 GHz

The current needed for 3.6 GHz at ss_hot stayed about 4.7 times the current
needed at ff_cold. The wider starving devices add load to the bias lines and
gain at the fast corners by the same factor as at the slow ones.

4. Result
=========

Not kept. The slow corners stay out of reach.
