interp bench: KLU on the assembled top
======================================

The interpolator bench simulates the whole top, about 1,730 MOS with the extracted line. With
the default sparse solver a reference cycle at T/200 cost about 12 s of CPU at tt, and with
``.option klu`` about 6 s, because KLU cuts the matrix factor time from 43 s to 2 s over eight
cycles. The bench therefore runs every deck with KLU first.

Two things went wrong with KLU on this top. Its operating point printed "Warning: singular
matrix" in the first Newton attempt and during gmin and source stepping (check node
xdut.xline.xrl_mid, xdut.xsel.carry_b and others), where the sparse solver printed none, and
the stepping still completed. The bench's failure check takes any singular matrix as a failed
run, so the first runs stopped there. After the select retiming and the clkout-side dummies were
added to the top, the tt and fast search runs ended in "Timestep too small ... trouble with node
sup_l" at 11.9 ns and 131.9 ns, while the same tt deck ran through 20 ns with the sparse solver.

KLU has no absolute pivot tolerance, and the new dummies and retiming hold nodes that are joined
only through devices that are off, so a pivot can fall to zero where the sparse solver's
tolerance keeps it. The bench now passes singular-matrix warnings only ahead of an
operating-point stepping that completed, and fails on one anywhere after it. When KLU stops a
transient with "Timestep too small", the deck is run again with the default solver, and every
later deck of that bench run uses the default solver too.
