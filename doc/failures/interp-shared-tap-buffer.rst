interp: clkout moved by the strobe select through shared tap buffers
=====================================================================

With the strobe and clkout interpolators on one tap buffer per tap, the step
from (sel 2, fine 7) to (sel 3, fine 0) at the slow corner was 16 ps against
a tap spacing of 315 ps, and the nine-point rising INL read 10.7 ps (interp
bench, schematic). The clkout edge itself had moved 37 ps later, relative to
tap0, when the strobe select changed.

Each sel0 value connects a different first-level tree node to each tap, and
sel1 extends some of those branches one level further. When sel went from 2
to 3, tap8 picked up the strobe's late67 and late47 nodes, and its buffer
also drives the clkout interpolator's early tree, so clkout slowed down.

Each interpolator now has its own eight tap buffers, and each tap drives
three buffers (sampler, strobe and clkout). The step to the next tap then
matched the line's spacing within 4 ps at slow (308.2 against 311.6 ps).
