Failures
========

These are the attempts that did not work, with what we measured and what replaced them.

Measurement
-----------

P1dB levels that moved with the time step
   On a stand-in chain of the same topology, a level near P1dB read 1.41, 1.48, 1.83 and 2.10 dBm at maximum steps of 1, 0.5, 0.25 and 0.125 ps, and its DC power rose from 95.6 to 101.7 mW. No parasitic tone was in the record, and the base bias had moved by about 1 mV. The tolerance error of each time point adds up over the 10^5 points of a level. Each level deck now sets reltol to 1e-5, where 0.5 and 0.25 ps agree within 0.01 dB (1.438 and 1.436 dBm). At 0.125 ps it still read 0.05 dB high, so the step stays at 0.25 ps.

A dc run that printed zeros after an abort
   When the transient stopped with "timestep too small", ngspice went on through the control section, every average over the missing window read 0, and the deck printed power_mw = 0. The deck now checks the last time point before it prints, and writes an error line when the run stopped short or the rail current still moves.
