Failures
========

These are the attempts that did not work, with what we measured and what replaced them.

Bias core
---------

Output gates on the core diode
   The first bias core drove the four output mirrors straight from the core's PMOS diode. The output gates come to about 290 pF, and the core's loop restores that node with a net conductance near 0.25 mS, so the time constant was close to 1 us. With a start-up that let go at 40% of the final current, the rail took 1.16 us at tt to settle within 5%. We now copy the core current eight times into a separate diode (XPD, 160 uA, gm of 1.8 mS), which settles the gate line with a time constant near 160 ns.

Copying the core through XM1
   The first copy was an NMOS at XM1's gate with eight times its width. XM1, as a diode, has 0.21 V of drain and the copy had 0.7 V, and in weak inversion the copy carried 43% too much at tt (27% at slow_cold, 55% at fast_hot). Longer channels did not cure it: at L = 8u the error was still 27%. Each copy now repeats the whole XM2 group with its own rppd, and XPD has the density of XP2, so the copy's drain sits at the voltage of XM2's drain (within 0.1 mV).

Start-up that watched the core
   A start-up device that fed current into XM1 and was switched off by a device on XM1's gate turned itself off, because its own current lifted XM1's gate before the output gate line had moved. We now sense the gate line with one output finger (XSP).

Start-up comparator with short channels
   With XSN and XSK at 2:1 and L = 1u, the start node stayed at 0.23 V at slow_cold and 0.44 V at fast (ff, -20 C, 1.32 V). At fast, XSS was then partly on, and the gate line sat 1 mV off the core's diode voltage, which moved the outputs by 1.3%. Drain-voltage error in the short channels had weakened XSK. At L = 4u and 4:3, the start node stays below 75 mV at every corner, well under the source of XSS.

Output mirror length
   At L = 1u the outputs ran 6% low at slow_cold, where they have only 0.19 V of source-drain voltage against about 0.53 V in the diode. At L = 2u the error is -3.4% there.

Measurement
-----------

P1dB levels that moved with the time step
   On a stand-in chain of the same topology, a level near P1dB read 1.41, 1.48, 1.83 and 2.10 dBm at maximum steps of 1, 0.5, 0.25 and 0.125 ps, and its DC power rose from 95.6 to 101.7 mW. No parasitic tone was in the record, and the base bias had moved by about 1 mV. The tolerance error of each time point adds up over the 10^5 points of a level. Each level deck now sets reltol to 1e-5, where 0.5 and 0.25 ps agree within 0.01 dB (1.438 and 1.436 dBm). At 0.125 ps it still read 0.05 dB high, so the step stays at 0.25 ps.

A dc run that printed zeros after an abort
   When the transient stopped with "timestep too small", ngspice went on through the control section, every average over the missing window read 0, and the deck printed power_mw = 0. The deck now checks the last time point before it prints, and writes an error line when the run stopped short or the rail current still moves.

A level taken as settled on a crest of its ringing
   At tt on the first top level, the 0 dBm level met the settle rule at 3 ns (windows 2 and 3 within 0.017 dB and 0.4 mV). Run on to 30 ns, its output fell by 0.6 dB in the next window and came to rest at 13.84 dBm, not 14.01 dBm, with a peak Vce of 1.925 V, not 2.023 V. After the drive starts, the envelope rings with a period of a few nanoseconds, and two windows astride a crest agree. Levels near P1dB (-12 and -9.5 dBm) were judged at 6 ns and read 0.03 to 0.04 dB below their 30 ns values, which is a slow thermal tail. This is not mended. The rule is kept as specified, and Psat and the driver back-offs, which rest on the 0 dBm level, carry the error. Three agreeing windows in a row, or no judgement before the envelope's ring has decayed, would catch it.

Tools
-----

An operating point does not prove the start-up
   ngspice found the conducting state even with the start-up device removed, with and without a nodeset on the zero-current state, and also when the supply was swept up from 0 V. The bench's operating-point check therefore shows that the core conducts, but not that the start-up is why. To check the start-up, we held XM1's gate at 0 V with a source. XSS then drew 38 to 110 uA from the gate line at tt, slow_cold, fast_hot and fast, so the zero-current state is not a DC solution.

CPU time in the ngspice log
   ``rusage cputime`` prints nothing in ngspice-45. ``rusage time`` prints the total analysis time, which is what the benches record.

Width expressions
   In a scratch deck, ``w={4*5}u`` was read as 20 m instead of 20 um, because the unit after the braces is dropped. The mirror sweeps were wrong until the widths were written out as numbers.
