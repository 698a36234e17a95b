interp: code-dependent load on the early and late edges
=======================================================

With an inverter buffer after each tree and the fine bits steering the unit inputs between the two buffered edges, the early edge moved 80 ps earlier from fine 0 to fine 7 at tt. The unit gates and the 5 fF multiplexer node wires move from one buffer to the other as the code changes, so each edge is delayed in proportion to the code and the output picks up a quadratic error. The steps ran from 12 to 58 ps against a mean of 41 ps. The selection was moved to the output side. Each switched group now has an early and a late branch, both always on the two edges, and the fine bit enables one of them with series devices next to the integrating node. The load on each edge no longer depends on the code, the buffers were dropped and the rising-edge INL fell to about 2 ps at tt.
