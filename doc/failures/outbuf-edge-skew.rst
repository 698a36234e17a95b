outbuf: skewed delay and slow near-end rise
===========================================

With every stage at the drive ratio (PMOS 2.03 times the NMOS) the falling output came 55 ps later than the rising one at tt, and the near-end rise took 90 ps against the 100 ps limit. The minimum first stage and the 5 fF wire on each node give the early stages an effective fanout near 9, where the slow pull-up of the first stage sets the falling delay. The PMOS was widened to 3, 2.75, 2.3 and 2.3 times the NMOS, which brought the skew to 31 ps and the near-end rise to 82 ps.
