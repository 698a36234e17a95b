Loop decks on KLU
=================

With ``.option klu`` an eight-cycle loop deck at tt cost 85 s of CPU against 138 s with the
default solver, so the preset and loop decks were given klu. In the clean-clone sign-off run the
preset run at every corner then stopped the loop bench: KLU printed "singular matrix" while the
operating point stepped gmin, which the benches' log check takes as a failed run. The interpolator
bench had met the same warnings on the whole top, and a "Timestep too small" on its tt and fast
search runs.

The loop decks went back to the default solver. A KLU run that retries on the default solver, as
the interpolator bench does, would recover the saving.

KLU saved nothing on the model bench's line characterisation deck at tt (306 against 310 s
of CPU), so that deck keeps the default solver too.
