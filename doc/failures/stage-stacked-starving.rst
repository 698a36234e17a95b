Stage: starving devices next to the output
==========================================

One trial placed the starving devices between the inverter devices and the
stage node (vdd, switch pmos, starving pmos, mid, starving nmos, switch nmos,
vss), so that the charge held on the virtual rails would drain to the supplies
instead of into mid. On the assembled line at tt, band 0, code 255, a stage took
560 to 660 ps instead of about 170 ps, and the line lost edges at code 0.

The off-side starving device sits in triode with its source floating behind the
open switch device, so its whole channel (8 um2 of gate at 0.5 um to 1 um
length) moves with mid. Mid then carries several times its own capacitance.

The starving devices are back at the rails. The rail charge is kept small
against mid by the minimum starving length of 0.5 um, and the rising edge is
made by the nmos side, whose rail needs to stay below about 0.25 V only.
