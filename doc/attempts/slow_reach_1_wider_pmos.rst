======================================================
Slow-corner trim reach, attempt 1: wider inverter PMOS
======================================================

1. Change
=========

The ring inverters were 2/4 um (NMOS/PMOS) with starving devices eight times
as wide. The PMOS of each inverter was widened to 3 um at the same NMOS, a
P/N ratio of 1.5 in place of 2, to cut the intrinsic delay b at the slow
corners. The starving devices and the bias were left as they were.

2. Run
======

The ``ring_sweep`` bench, on a scratch copy of the ring, at ss_hot and
ff_cold (first build). The figures of the ring as built were
run again on the first build's ring with the same bench at ss_hot. The
bench drives the ring from stand-in mirror diodes at 30, 45 and 70 uA and
reads a fully-on copy of the ring.

3. Figures
==========

The figures of the run are listed below against the ring as built.

.. list-table::
   :header-rows: 1

   * - Ring
     - Fully-on frequency, ss_hot
     - Frequency at 70 uA, ss_hot
   * - 2/4 um inverters (as built)
     - 4.02 GHz
     - 3.28 GHz
   * - 2/3 um inverters (attempt)
     - 4.08 GHz
     - 3.29 GHz

The current needed for 3.6 GHz at ss_hot stayed about 4.7 times the current
needed at ff_cold, because the wider PMOS speeds the fast corners by the same
factor as the slow ones. A 5-bit binary trim with steps under 2% spans about
1.9:1 in current.

4. Result
=========

Not kept. The slow corners stay out of reach.
