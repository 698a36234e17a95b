Loop preset from the line table
===============================

A transistor run at tt was preset to band 2, code 29, the code at which the line bench's table gave D = T + 50 ps (2.551 ns). On the assembled top the same band and code gave D = T - 60 ps, so the run started early instead of late and took 68 updates to walk the code down. The table and the run had been made on two versions of the stage, but nothing in the bench would have noticed a real difference between the line bench's load and the top's either.

The loop bench now measures the top's own delay in the preset run that writes the node voltages. Where it lies more than 10 ps from T + 50 ps, the code is moved by the table's slope near it and the preset run is made once more. The run prints the code it used and its preset error (preset_error_ps).
