interp: slow select trees shorten the fine range
================================================

On buffered taps at 400 MHz (interp bench, schematic, own tap buffers for
each interpolator) the interpolator with 0.6 um NMOS and 0.9 um PMOS
transmission gates had a rising INL of 14.9 ps at the slow corner over the
eight fine codes and the step to the next tap. Its steps grew from 31 to
41 ps across the fine codes and the step from fine 7 to the next tap was
55 ps, so the fine range was 18 ps short of the tap spacing.

The unit inputs sit behind three transmission gates in series and carry
eight unit gates and three wires. At slow this node took most of a tap
spacing to rise, so the late units were still turning on when the
integrating node crossed the squarer threshold, and their share of the
charge fell short of f/8.

Doubling the gates gave 6.4 ps and 7.8 ps of range error, and three times
the gates gave 3.0 ps and 2.5 ps at slow, which was kept. A larger
integrating capacitor (9 um side) with the wide gates made slow worse
(7.4 ps) and helped the fast corner only a little. With the select
complements widened as well (see interp-select-settling) the interpolator
reads 5.5 ps rising INL, 7.7 ps falling INL and 6.7 ps of range error at
slow, and 4.2, 17.7 and 7.5 ps at tt.

At the fast corner the wide gates raise the rising INL from 8.9 to 12.9 ps
and the fine range comes out 21.2 ps long, with steps of 35 to 50 ps in
the middle codes and 31 ps at the ends. The units are strongest there and
the integrating node crosses the threshold early in the tap spacing. The
falling INL at fast stays between 21 and 30 ps in every variant tried. This
is not fixed. Units starved from the line's own bias, so that the ramp
tracks the tap spacing over the corners, would need pbias and nbias on the
interpolator.
