=================================================================
Register margin at the slow corners, attempt 3: split flop output
=================================================================

1. Change
=========

The flop's output was split on a scratch copy so that the q which feeds
the next flop carries only that flop's master gate and 4 fF of wire. A
second inverter on the slave node (2 um NMOS, two 1 um PMOS) drove the
output driver and the 10 fF of wire to it. The q inverter took 1.5 and
2.5 um NMOS with four PMOS of 0.5 to 0.8 um, the slave gate 2.2 and 3.2 um
NMOS, and the master inverter 1.5 and 2.5 um NMOS, in 20 combinations.

2. Run
======

The scratch core deck of attempt 1 at ss_hot and 3.22 GHz, with the target
loads.

3. Figures
==========

No combination ran. Two of the twenty gave LO phases at all, with duties of
36 to 78% and no whole correct cycle, and the others lost the token within
three register edges. The slave node now carries two inverter gates. At
ss_hot it did not finish its swing in the half period, so q fell only to
about 0.4 V before the slave gate closed and then fell in a second step,
and the next master missed it.

4. Result
=========

Not kept. The slave node, with the output buffer's gate and the junctions
of the slave gate, sets the register's speed at the slow corners, and
neither sizing nor a split output moves it far enough. Together with
attempts 1 and 2 this leaves the register margin at the slow corners, and
the extracted rows that depend on it, open with their best figures.
