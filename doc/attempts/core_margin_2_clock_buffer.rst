====================================================================
Register margin at the slow corners, attempt 2: register clock edges
====================================================================

1. Change
=========

With the target loads of attempt 1 in place, the last stage of both clock
buffer branches was widened by 1.5, 2 and 3 times and the middle stage by
1 and 1.5 times, on a scratch copy, to sharpen the register clock edges.

2. Run
======

The scratch core deck of attempt 1 at ss_hot and 3.22 GHz. The clock edges
were read from clk_reg and clkb_reg at the flops.

3. Figures
==========

The figures of the run are listed below.

.. list-table::
   :header-rows: 1

   * - Clock buffer
     - clk_reg rise and fall
     - clkb_reg rise and fall
     - 3.22 GHz, ss_hot
   * - As built
     - 73.3 and 65.5 ps
     - 77.5 and 71.3 ps
     - token lost
   * - Last stage 3 times, middle 1.5 times
     - 56.6 and 55.2 ps
     - 56.1 and 50.6 ps
     - token lost
   * - Last stage 1.5 or 2 times, middle 1 or 1.5 times
     - not read
     - not read
     - token lost

The token was lost at the same flop in every case. Its master node reached
only 0.9 V and its masterb 0.2 V before the slave opened, because the q
that feeds it rises late. Sharper clock edges give each latch about 10 ps
more, which is not enough.

4. Result
=========

Not kept. The clock buffer is unchanged.
