Behavioural loop: early votes far from lock
===========================================

The first behavioural settling run gave early votes with the line 10 ps slow. The reference reaches the Verilog through an adc_bridge, which places each edge on the analog time grid, so edges moved by up to one time step (T/50, 50 ps). The vote compares an edge with the one a period later, so the grid error went straight into the vote.

The behavioural deck now runs at T/1000 steps, which costs seconds because it holds no transistors.
