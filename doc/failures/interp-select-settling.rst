interp: late first edge after a select change
=============================================

With the wide tree switches on the 0.15 um select complements, the first
rising strobe edge after sel went from 2 to 3 came 69 ps later than the
settled edges at the slow corner (12 ps at tt), although sel changed while
the taps involved were all low (interp bench, schematic). Each sel0
complement drives sixteen tree gates, and at slow it was still moving when
the next tap edge arrived.

The complement inverters were widened to 0.45 um NMOS and 0.9 um PMOS. The
first edge after the change is now 10 ps late at slow. A select written
through the retiming that loads it while the old and new taps are low still
needs this settling inside that window.
