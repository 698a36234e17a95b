DAC reference current following the supply
==========================================

The first replacement for the rppd reference was a plain constant-gm core: an NMOS
diode and a four times wider twin on an rppd resistor, with a PMOS mirror on top. At
12.5 uA it gave 1.11 times the tt current at slow and 0.95 at fast, but the current
still moved by 0.26 to 0.32 % per 10 mV of supply at tt. In that core the twin's
drain and the mirror's output drain both follow vdd, and the drop across the
resistor is only about 60 mV, so a fraction of a millivolt of drain-induced shift
in either device is already a large share of it. Narrower devices with a larger
drop left the core out of saturation within 1.2 V and made the corner spread worse
(0.71 at slow, 1.34 at fast).

An amplifier now holds the drain of the twin at the diode's voltage and drives the
PMOS gates, so both mirror halves see the same drains at any supply. The core
current then moves by 0.02 % per 10 mV (operating points at tt, 1.17 to 1.23 V).

The cells were the next limit. With their drains on ibias, which follows vdd, the
DAC output still moved by 0.22 % per 10 mV. Each cell now sits under a cascode
biased from a replica, which holds the cell drain at 0.12 V at tt, and the fixed
part's cascode is 2 um long because it carries two thirds of the current. The
output then moves by 0.09 % per 10 mV at tt and 0.10 % at fast (code 128, dac
bench operating points on the assembled line).

At slow it still moves by 0.24 % per 10 mV. There the line's diode leaves ibias at
only 0.30 V at code 255 (operating point with the diode alone as the load),
because the current is 29 % higher than at tt and the PMOS is weak at 125 C, and
the cascodes of the fixed part run out of saturation already near mid-scale. With
the cell drain at 0.10 V instead, slow reached 0.20 % but tt rose to 0.11 %,
because the cells then leave saturation themselves (operating points with the
diode alone as the load). A wider diode in the line would give the headroom back.
