======================================================================
Register margin at the slow corners, attempt 1: flop output and master
======================================================================

1. Change
=========

The core carried the wire targets of the compact layout as estimated loads:
2 fF on each flop's master, masterb and slave nodes, 20 fF on each register
clock, 10 fF on each q and 15 fF on each lo net. The flop's output buffer
and master inverter were resized on a scratch copy. The Q pull-down took
2.0, 2.6, 3.0 and 3.4 um, the four split Q pull-ups 0.9 to 2.0 um each,
and the master inverter 1.5 to 4.5 um NMOS, its PMOS at 3 um or at twice the
NMOS.

2. Run
======

A scratch deck of the core alone from one sg13g2_inv_16 driven by a 20 ps
source, as the core_phase bench drives it, at ss_hot with the bench clock
at 3.22 GHz (1.15 times the top ring frequency there), and at 2.8 and
3.0 GHz for the sizes that failed. Good cycles, duty and gap were taken
from the last six LO cycles with the project's measurement package.

3. Figures
==========

The figures of the run are listed below.

.. list-table::
   :header-rows: 1

   * - Flop
     - 3.22 GHz, ss_hot
     - 2.8 GHz, ss_hot
   * - As built before, Q 3.4 um and 4 x 0.9 um
     - token lost
     - 5 of 5 cycles, duty 22.65%
   * - Q 3.0 um and 4 x 0.9 um
     - token lost
     - 5 of 5, duty 23.29%
   * - Q 3.4 um and 4 x 1.05 um
     - token lost
     - 5 of 5, duty 23.69%
   * - Q 3.0 or 3.4 um and 4 x 1.5 um
     - token lost
     - 5 of 5, overlap 11 to 22 ps
   * - Q 3.0 or 3.4 um and 4 x 1.8 um
     - token lost
     - token lost
   * - master inverter 2.5 um, any Q above
     - token lost
     - not run
   * - master inverter 4.5 um
     - token lost, master reaches 0.7 V
     - not run

With the old estimated loads (8 fF clocks, 4 fF q, no storage-node wire)
the same bench ran at 3.22 GHz, and 2 fF on the storage nodes alone was
enough to lose the token there. A strong Q pull-up speeds the token's
rising edge but slows its falling one, because the slave node then carries
more gate, and a wide master inverter loads the master node as much as it
speeds the slave.

4. Result
=========

Not kept for the margin. The Q pull-ups went from 0.9 to 1.0 um, which
holds the duty at 2.8 GHz at ss_hot with the target loads. The register
keeps a margin of under 7% at the slow corners.
