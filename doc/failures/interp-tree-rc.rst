interp: slow and non-monotonic with unit cells on the mux trees
===============================================================

The first version drove the eight unit inverters straight from the two transmission-gate trees through 2:1 fine multiplexers, with 5 fF on every tree and multiplexer node. The tree output carried the unit gates, three multiplexer nodes and their wires, about 40 fF behind three switches in series, so its edge took most of a nanosecond. The tap to output delay was about 1.5 ns at tt and the fine sweep was not monotonic. The cells were moved off the tree outputs (see interp-fine-load), which leaves only the unit gates and one wire on each tree output.
