Failures
========

These are the attempts that did not work, with what we measured and what replaced them.

Bias core
---------

The figures in this section come from ngspice runs of the bias core with stand-in replica loads, made while it
was sized, before the stages existed.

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

Signal chain
------------

The figures in this section come from ngspice runs at tt made while the chain was tuned, with the decks of the
time, not from a signoff run.

Oscillation at 6.5 GHz through the rail
   The first tuning coupled the first three stages through 1.8 to 2 pF capacitors and fed them through
   400 pH chokes from one rail node. S21 and mu of the whole amplifier looked clean, but a -30 dBm tone
   grew into a 6.5 GHz oscillation within 2 ns, strongest at the third collector. The loop closed through
   the shared rail and the first stage's feedback. The interstage capacitors are now 220 to 250 fF, and the
   tuning holds the gain of every partial chain below -5 dB under 35 GHz.

Stages unstable on their own below 40 GHz
   With a 1 pF feedback capacitor each stage alone had mu down to 0.5 at 1 GHz, and with an inductive
   collector load (the bond wire behind the feed) its input resistance went negative near 2 GHz. The
   feedback capacitor's reactance times gm times the load reactance exceeded the feedback resistor. The
   feedback capacitors are now 4 pF, the output and third stages have 105 ohm of feedback, and the output
   stage's series base resistors went from 8 to 12 ohm a cell. Each stage alone now has mu of at least
   1.05 at tt. Each collector feed also got 5 pF behind 25 ohm, so the rail a stage sees is resistive at a
   few GHz.

Tuning on a model of the matches missed by 2 dB
   Matches tuned on a Python model of the lines and capacitors, with ideal grounds under each feed, gave
   18.0 to 18.7 dB. The same values in ngspice gave 18.5 to 21 dB, because the four feeds share one rail
   node and the stage files carry their own wire loads. The matches were then tuned on ngspice itself.

Tuning on ngspice moved the output load line
   Tuning S21 alone on ngspice let the output match drift to a load near twice the 7.5 ohm target. The
   output stage then swung 0.5 V at P1dB drive and reached 1.64 V peak Vce at tt. The output match is now
   held at its load-line design, and only the other four networks are tuned for gain and flatness.

Mirror fingers against replica ratios
   The bias core's first output fingers assumed a ratio of 8 in every stage. Self-heating lifts the ratios
   to 8.5 (7.4 in the second stage, whose replica is 1:7), so the stages ran at 13.9, 14.9, 20.3 and
   24.6 mA. The fingers are now 306, 431, 446 and 538.

Measurement
-----------

The figures in this section come from runs of the p1db and dc benches made while they were written, on a
stand-in chain and on the first top level.

P1dB levels that moved with the time step
   On a stand-in chain of the same topology, a level near P1dB read 1.41, 1.48, 1.83 and 2.10 dBm at maximum steps of 1, 0.5, 0.25 and 0.125 ps, and its DC power rose from 95.6 to 101.7 mW. No parasitic tone was in the record, and the base bias had moved by about 1 mV. The tolerance error of each time point adds up over the 10^5 points of a level. Each level deck now sets reltol to 1e-5, where 0.5 and 0.25 ps agree within 0.01 dB (1.438 and 1.436 dBm). At 0.125 ps it still read 0.05 dB high, so the step stays at 0.25 ps.

A dc run that printed zeros after an abort
   When the transient stopped with "timestep too small", ngspice went on through the control section, every average over the missing window read 0, and the deck printed power_mw = 0. The deck now checks the last time point before it prints, and writes an error line when the run stopped short or the rail current still moves.

A level taken as settled on a crest of its ringing
   At tt on the first top level, the 0 dBm level met the settle rule at 3 ns (windows 2 and 3 within 0.017 dB and 0.4 mV). Run on to 30 ns, its output fell by 0.6 dB in the next window and came to rest at 13.84 dBm, not 14.01 dBm, with a peak Vce of 1.925 V, not 2.023 V. After the drive starts, the envelope rings with a period of a few nanoseconds, and two windows astride a crest agree. Levels near P1dB (-12 and -9.5 dBm) were judged at 6 ns and read 0.03 to 0.04 dB below their 30 ns values, which is a slow thermal tail. This is not mended. The rule is kept as specified, and Psat and the driver back-offs, which rest on the 0 dBm level, carry the error. Three agreeing windows in a row, or no judgement before the envelope's ring has decayed, would catch it.

Open at the corners
-------------------

These failures showed in the first signoff run over all corners, and the CI run whose table the README gives
printed the same figures. They are not mended yet. Each stands in ``signoff/pending``.

Gain spread over the corners
   S21 runs from 10.3 dB at slow to 24.5 dB at fast against 17.7 to 18.6 dB at tt. The wcs corner of the
   npn13G2 raises tf by 11% and its junction capacitances by 13 to 17%, and 85 C adds to it, in each of four
   stages. The feedback resistors track the core's rppd, but at 60 GHz the gain is set more by fT than by
   gm times R.

First stage alone at fast_hot
   The first stage alone reaches mu of 0.972 at fast_hot, where its current and fT are highest.

Replica ratio over temperature
   The ratio of stage to mirror current moves about 4.5% each way between -20 and 85 C. Two causes are likely
   and have not been told apart yet: the stage runs at 1.2 V of collector voltage and its replica at 0.85 V,
   so self-heating sets them at different temperatures, and the rsil ballasts (3100 ppm/K) drift against the
   rppd series resistors (170 ppm/K).

Output-stage peak Vce at fast_hot
   The bias core gives 1.43 times its typical current at fast_hot, and the output stage reaches 1.71 V at P1dB
   drive there.

Tools
-----

Complex vectors in wrdata
   ``wrdata`` of complex S-parameters writes the real and imaginary parts under the same name, so the
   stage_mu bench reads its 8-port record with its own reader, which checks the header.

An operating point does not prove the start-up
   ngspice found the conducting state even with the start-up device removed, with and without a nodeset on the zero-current state, and also when the supply was swept up from 0 V. The bench's operating-point check therefore shows that the core conducts, but not that the start-up is why. To check the start-up, we held XM1's gate at 0 V with a source. XSS then drew 38 to 110 uA from the gate line at tt, slow_cold, fast_hot and fast, so the zero-current state is not a DC solution.

CPU time in the ngspice log
   ``rusage cputime`` prints nothing in ngspice-45. ``rusage time`` prints the total analysis time, which is what the benches record.

Width expressions
   In a scratch deck, ``w={4*5}u`` was read as 20 m instead of 20 um, because the unit after the braces is dropped. The mirror sweeps were wrong until the widths were written out as numbers.
