Model bench: clock skew of a short replay against the whole band run
=====================================================================

The model bench replays the line bench's band runs only up to the holds it needs (band 0 to code
16, band 3 to code 16), and compared the clock skew of that replay with the parameter file's skew,
which the line bench takes over every edge of the whole band run (codes 16, 0, 48, 128 and 255).
The skew depends on the code, so the two were not the same measurement. In the first clean-clone
CI run on the line with the 17 fF band 3 capacitor, model.params_drift_ps read 1.40 ps at fast,
all of it band 3's clock skew, against the row's 1 ps (0.77 and 0.44 ps at tt and slow, also the
clock skew).

Fix
---

A band measured over fewer codes than the file's run is not compared on its clock skew; its tap
errors at the measured codes still are. The line bench's row line_params_drift_ps holds every
band's clock skew to the file over the same runs.
