Loop bench: out-of-range line reported as a crash
=================================================

At the slow corner the loop bench was meant to print locked = 0 when no band reaches 400 MHz, but it exited with a traceback. The bench runs as ``python3 -m betdll.loopbench``, so its own module is ``__main__``, while the behavioural run imports ``betdll.loopbench`` a second time. The exception raised from the second copy was a different class from the one that main caught.

The exception now lives in betdll/spice.py, which is imported once, and a test runs the bench as a module with an out-of-range line.
