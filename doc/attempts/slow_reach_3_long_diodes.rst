============================================================
Slow-corner trim reach, attempt 3: long-length output diodes
============================================================

1. Change
=========

The PMOS output diode and its NMOS replica in the bias block were drawn at a
long length, so that the replica's current no longer rises with its larger
Vds at the fast corners and falls at the slow ones. This moves current from
the fast corners to the slow ones within the same trim law.

2. Run
======

The ``trim`` bench at tt, ff_hot and ss_hot (first build), all 32 codes.

3. Figures
==========

The figures of the run are listed below against the bias as built.

.. list-table::
   :header-rows: 1

   * - Bias
     - ss_hot, codes 0 to 31
     - ff_hot, code 0 against 3.6 GHz
     - tt, code nearest 3.6 GHz
   * - short output diodes (as built)
     - 2.06 to 2.76 GHz
     - 12.6% fast
     - 26
   * - long output diodes (attempt)
     - 1.93 to 2.71 GHz
     - 6.2% fast
     - 30

ss_hot stayed 24.6% short of 3.6 GHz at the top code. By the a and b fits of
the same runs, steps under 2% at ff_hot code 0 need a base leg N of at least
29 LSB, which caps the top current near 46 uA, or 2.92 GHz at ss_hot.
Reaching ss_hot would need N of 8 or less and steps of about 7%.

4. Result
=========

Not kept, because tt moved to the top codes. The slow corners stay out of
reach of a current-starved three-stage ring with a 5-bit binary trim and 2%
steps: a plain unloaded three-inverter ring runs at only 4.63 GHz at ss_hot
and 4.65 GHz at ss_cold, so the starved part of the period there is at most
about 22%, and those corners need about 4.5 times the current of ff_hot.
