selret: Gray-coded trees still leave two windows at fine 0
==========================================================

The scheme studied replaces the early and late trees by two trees, A and B,
each of which can pass any tap and takes its select in Gray code. For even
sel, tree A holds tap sel and tree B tap sel + 1, and for odd sel the roles
swap, so the early tap of the pair alternates between the trees and no unit
has to move when the position crosses a tap. The unit enables become fine
xor sel0, and the fixed unit is switched by sel0 like the others. With the
controller's Gray position g, the unit enables are the binary value of
g[2:0] and the fixed unit's enable is g5 xor g4 xor g3. At fine 0 both trees
hold tap sel, so that either neighbour is one tree step away. Every move then
changes unit enables and at most one tree bit, and each net changes between
two adjacent taps:

=========================  ===========================================  ===============
move                       nets that change                             taps held low
=========================  ===========================================  ===============
(s, f) to (s, f + 1)       unit enables                                 s, s + 1
(s, 7) to (s + 1, 0)       fixed unit, one bit of a tree from s to s+1  s, s + 1
(s, 0) to (s, 1)           unit 0, one bit of a tree from s to s + 1    s, s + 1
(s, 0) to (s - 1, 7)       fixed unit, one bit of a tree from s to s-1  s - 1, s
=========================  ===========================================  ===============

The interpolator was built as a variant outside the repository and measured
in a unit testbench (the variant and its output buffer on tap buffers driven
by ideal taps, 8 fF of pick load on each tap, select pins driven by ideal
sources with 60 ps edges, schematic). No retiming for it was built, and the
circuits stay as they were.

Linearity at slow and 400 MHz, positions 16 to 32:

=====================================================  ==========  ==========
interpolator                                           INL 16-24   INL 24-32
=====================================================  ==========  ==========
current interp                                         9.5 ps      11.3 ps
Gray trees, both trees on one tap buffer               167.1 ps    167.6 ps
Gray trees, a tap buffer for each tree at every tap    5.6 ps      7.9 ps
=====================================================  ==========  ==========

With one buffer per tap, the edge at fine 0 came about 160 ps late, because
the buffer of tap sel then drives both trees. The scheme therefore needs a
second set of eight tap buffers for each interpolator in the top, which is
more than a change of the select wiring.

The moves from fine 0 need two launches. The move up must change while taps
s and s + 1 are low, from the fall of tap s + 1, and the move down while
taps s - 1 and s are low, from the fall of tap s. The two windows share only
a quarter period, which is the window that fails now. The nets of the two
moves differ, so each could have its own three-eighths window, but only if
the retiming has a second launch on tap(sel + 4) rising besides the one on
tap(sel + 5) rising, and at fine 0 the slaves of the fixed unit and of one
tree bit take the earlier one. The decoder's word reaches bank B's masters
only about 100 ps before the launching tap at slow (selret: four gates after
the tap do not fit a quarter period at slow), so the earlier launch would
also need its own bank A, decoder and masters, in effect a second retiming.

The window of taps held low is not, on its own, a safe time to switch at
slow and 533 MHz. The move from 32 to 31 and back was swept with every net
of the move switched at once, at 24 phases of the period in each direction.
The mix node was still ramping towards mid-rail through most of the window
in which taps 3 and 4 were both low, and crossed it about 680 ps after tap 4
fell. The last of the 48 moves is left out, because the run ends inside it.

=========================  =================================  =======================
interpolator               worst strobe edge off the old and  phases clean within 7 ps
                           new position                       in both directions
=========================  =================================  =======================
current interp             387 ps                             none
Gray trees, own buffers    51 ps                              4, from 1851 to 210 ps
                                                              after tap0 rises
=========================  =================================  =======================

In the Gray variant, changes while taps 3 and 4 were both low (buffered taps,
182 to 887 ps after tap0 rises) moved the next strobe edges by 6 to 51 ps,
and by more than T/64 (29 ps) at every phase from 444 to 913 ps. The clean
phases lie where tap 4 is still high and the mix node has already crossed.
In the current interpolator a change inside the window of taps 3 to 5 moved
edges by up to 169 ps, most likely because the binary selects pass through
other codes whose taps are high at that time (not traced further).
A select that settles inside the tap window can therefore still give strobe
periods off by more than T/64 in the margin runs.

Not fixed. A select scheme with a window per net needs, besides the Gray
trees, a tap buffer per tree at every tap, two launches with their own bank
A, decoder and masters, and a window for each net that is set by the mix
node's ramp at slow rather than by the taps alone.
