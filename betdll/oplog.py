"""The operating-point stepping in an ngspice log."""
import re

STEPPING_COMPLETED = re.compile(r"^Note: (?:Dynamic gmin|True gmin|Source) stepping completed$", re.MULTILINE)
SINGULAR = re.compile(r"^Warning: singular matrix:.*$", re.MULTILINE)


def stepping_cleared(log):
    """The log without the singular-pivot warnings ahead of its last completed operating-point stepping.

    Both of ngspice's solvers report singular pivots on the way through gmin or source stepping, and a
    stepping that completes ends in a converged point; a singular matrix after it, in the transient,
    stays in.
    """
    completed = list(STEPPING_COMPLETED.finditer(log))
    if not completed:
        return log
    end = completed[-1].end()
    return SINGULAR.sub("", log[:end]) + log[end:]
