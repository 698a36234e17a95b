Top level: sampler clock buffer slower than the tap buffers
===========================================================

The sampler clock buffer drives the clock inputs of all eight samplers, while each tap buffer drives one sampler's small input inverter. With identical buffers the clock edge reached the samplers about 80 ps later than a tap would, by estimate, which the loop turns straight into static phase error.

Each tap buffer now carries a dummy load of MOS gates standing for seven samplers' clock inputs. Sized in a 14-cycle run of the assembled top at tt, the tap buffer delay is 184.9 ps against the clock buffer's 184.1 ps, and the two replica stages differ by 0.6 ps.
