Output budget timed against the wrong edge
==========================================

The first constraints of the controller's flow gave every output an output delay of 240 ns against the
rising edge and 115 ns against the falling edge, so that each output had to settle within 10 ns of the
edge that moves it. OpenSTA timed SAMP_A from late_a, which the falling edge launches, against the next
rising edge, which asked for the output 10 ns after the rising edge before its launch. The routed block
showed a setup slack of -116.5 ns at the slow corner.

An output delay sets one capture edge for a path, so it cannot express a budget that counts from
whichever edge launched the path. The outputs are now bounded by set_max_delay, which counts from the
launching edge, at 5 ns. The routed block then met setup with 3.84 ns of slack (window_a to SAMP_A at the
slow corner).
