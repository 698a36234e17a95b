Parallel runs losing the kit's models
=====================================

In a clean-clone sign-off run the model and loop benches stopped at fast: their run of line
band 1 ended in "Unknown model type psp103va" and "Unable to find definition of model". The
four band runs of a corner start together in one folder, and each copied the kit's .spiceinit
into it before starting ngspice. A copy truncates the file first, so an ngspice starting at that
moment read an empty .spiceinit and ran without the OSDI models.

The .spiceinit is now copied to a file of its own and renamed into place, which a reader sees
whole or not at all.
