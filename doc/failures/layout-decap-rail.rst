Decoupling devices against the rail
===================================

The first DRC run of the whole line (the kit's KLayout deck) found ten Metal1 spacing errors
(M1.b) and ten pSD spacing errors (pSD.j) at the nbias decoupling device below the vss rail, and
one well enclosure error (NW.e) at the row's end. The decoupling device's drain fingers ended
0.1 um below the rail, under the 0.18 um that M1.b needs, and its active area came within 0.25 um
of the substrate tie's pSD, under pSD.j's 0.3 um. The last well tie ended 0.15 um inside the cell
edge, where the well stopped.

The device now sits 0.2 um lower, so its fingers end 0.3 um from the rail and its active area
0.45 um from the tie's pSD, and the well runs 0.5 um past the row's end. The next run had no error.
