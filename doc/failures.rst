Failures
========

These are the attempts that did not work, with what we measured and what replaced them.

Bias core, first cut
--------------------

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

Bias core, trimmed
------------------

The figures in this section come from scratch decks with the corner headers of the sign-off command and the whole
amplifier around the core, with ammeters on IB1 to IB4 and the trim pins strapped, and from ``signoff sim`` runs of
the startup, startup_slow, supply and kick benches at the five corners, unless a run is named.

Equal drain voltages on the pair
   XM1 at an inversion coefficient of 0.1 or less has only 2.5 to 3.4 UT of drain at fast_hot. With the wide
   device's drain tied to XM1's, the core resistor carried 0.91 times VT ln 8 there against 1.07 at tt (0.80 with
   1u-long units), because part of XM1's current flows in reverse. The pair is now held at equal drain-source
   voltage through XRA, a copy of the core resistor, so the wide device's drain sits one resistor drop (40 to
   74 mV) above XM1's.

One cascode level
   With one NMOS cascode level (L of 2u to 8u), XM2's drain and the copies' drains moved 5 to 7 mV over the supply
   range and the outputs moved 2.3 to 2.9%. A second level (XMC2B, XMCE and XRC) holds them within a millivolt.

Core mirror without a cascode
   XP1 sat at 0.27 V of drain at slow_cold, in its knee, and the XP1 to XP2 ratio moved 1.4% over the supply
   range, so the outputs moved 2.5%. The core mirror is now a self-biased cascode (XPC1, XPC2) with the bulks on
   the sources.

Core branch over 0.95 V
   With XP1 and XP2 at 80u/4u (inversion coefficient near 5), the branch needed 1.02 V at slow and slow_cold:
   0.53 V of PMOS diode, two cascode levels at 4 kT/q and the wide device's drain (startup bench, corner runs of
   commit 949ddc2). At 160u/1u (near 0.6) it needs 0.889 V at slow and 0.929 V at slow_cold, with start-up within
   0.64 us and the outputs within 1.38% over the supply range.

Large cascodes
   At 320u/4u the gates on vc charged through XRA and XM1 for over 400 ns, and tt settled in 1.15 us. The
   cascodes are 80u/0.5u and the PTAT units 0.5u long.

Start-up strength
   XSS at 1u/2u overshot the rail 1.95 times. At 0.5u/4u, slow on code 7 settled in 0.93 us. 1u/4u is between.

Short pass devices
   The n pass devices of the trim segments at 0.13u stayed in weak inversion at slow_cold (5 against 67 uS/um at
   0.5u), the segment gates lagged the gate line by 17 to 52 mV at 600 ns, and slow_cold on code 7 took 0.90 us.
   At 0.5u long and 0.1 um a finger they take 0.75 us. A kick on the gate line did not help (0.885 us).

A core that made every transient seven times slower
   The first drawing-ready core had 336 devices: 32 distribution chains and a switch set for each of the 28
   segments. A 1 ns level of the p1db bench took 70 s of CPU against 14.4 s with the first cut's core, at the same
   number of iterations, so the cost was device evaluation (scratch decks of the tt level at -22 dBm). The
   segments of the four outputs that turn on at the same code now share one gate line and one switch set, and the
   distribution is four chains of eight units, drawn as units: 37.7 s for the same record. KLU instead of
   SPARSE gave 34.6 s. Merging the eight XM2 units and dropping the PMOS pass devices gave no more (35.8 to
   38.3 s), so the remaining PSP devices set the cost.

An operating point lost at slow_cold
   With the distribution as one chain 32 units wide, the operating point at slow_cold on code 0 failed gmin and
   source stepping, and ngspice's fallback left the core off, which the start-up bench reported. More iterations,
   more steps, a larger gmin, rshunt and nodesets on the core and on the replica nodes did not help. The core
   alone converged, and so did either merge on its own. Four chains of eight units converge at every corner and
   code that the benches run.

Start-up device sourced on vn
   With XSS's source on vn, its gate-source voltage in the operating point read -0.0808 V at fast_hot against the
   -0.1 V of row startup_off_hot (CI run of 069370d, extracted view, and the schematic CI runs before it), and
   -0.080 V at the crossing fast_hot_low: vn, XM1's gate, sits near 80 mV at 85 C, and su sits at ground once
   the start-up has released. XSS now pulls vpc into va, which carries vn plus XRA's drop and equals vn while the
   core is off, so the kick is unchanged. ``signoff sim`` of the startup bench at the five corners on the
   extracted view then read -0.154 V at fast_hot and -0.213 to -0.306 V at fast and slow_cold, with every code
   settled within 0.715 us (slow_cold); the bias core's own configuration passed drc, lvs and pex on the redrawn
   core.

Signal chain, first cut
-----------------------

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

Rail, returns and stages
------------------------

The stage figures in this section come from a scratch harness: one stage between 50 ohm bias tees, fed by an
ideal current into IB, with its emitter return, at the corner headers of the sign-off command. The chain figures
come from ``signoff sim`` runs of the sparam and stage_mu benches, or from a numpy cascade of the matches around
measured stage 2-ports, which agreed with ngspice within 0.1 dB.

Emitter returns and rail lines on the first cut
   With emitter-return estimates of 2.5 to 3.5 pH and the rail drawn as lines with an RF short at every feed, the
   first cut's chain fell from 17.65 to 18.59 dB at tt to 8.46 to 11.30 dB (sparam at tt on the first cut's stages
   and matches with the returns, feeds and rail added, before b3e221b). The returns alone took the top of the band to 11.87 dB.

Bypass units above resonance
   Four 250 fF units with 10.8 pH leads gave 1.3 to 1.8 ohm from 57 to 66 GHz. Five 0.5 pF plates, each with the
   cap_rfcmim lead of an 18 um plate fed across its width (fitted as 9.05 pH and 0.14 ohm, within 0.08 ohm of
   cap_rfcmim from 50 to 70 GHz), on one 1 pH via stack, resonate near 62 GHz and stay below 0.225, 0.30 and
   0.29 ohm at the typical, wcs and bcs cap corners. With them, 10 pH more in every rail segment moves S21 by
   0.04 dB at most.

Series base resistors lossy across the band
   The first cut's stages gave 5.2 to 6.6 dB of maximum available gain at 60 GHz with their returns, against
   about 12 dB for the bare devices. A capacitor across each series base resistor, lighter feedback through
   larger capacitors and 300 ohm ballasts gave back 2 to 3 dB a stage. The largest bypass tried (0.35 pF on
   S1 to S3) gave 1 dB more, but mu fell to 0.98 near 40 GHz at slow_cold with a 1.5 pH return, so the bypass is
   0.2 pF (0.3 pF on S4). With 4 pF of feedback capacitance, mu fell to 0.97 to 0.99 at 1 GHz at fast_hot on the
   highest trim current, so the drivers have 6 and 8 pF and S4 12 pF.

Replica bypass returned to E
   With the replica-node bypass on E, every stage alone fell to mu 0.83 to 0.90 near 100 GHz in the stage_mu
   bench at tt. The bias core's output capacitance to the rail, in parallel with the bypass, shorted the emitter
   return. In the harness, 10 pF from IB to ground took stage1 from 1.12 to 0.72. The bypass now returns to the
   ground mesh, and the stage no longer depends on how IB is terminated.

One row of cells
   The first drawing put the gain cells in one row with the replicas between them, 40 to 65 um from the ground
   point, and gave 4.5 to 7.8 pH of drawn return. Each pH costs a stage 0.4 to 0.8 dB of gain. The cells now face
   each other across a channel, with the ground point between them: 2.2 to 2.9 pH with the replicas between the
   cells.

Matches tuned for gain starved the third stage
   The gain-optimal interstage put 6.3 ohm at the third stage's devices. At tt (p1db bench, first-cut core) S3
   backed off only 2.25 dB from its own compression at the chain's P1dB. 15% more S3 current gave 2.50 dB. With
   the load held at 15 to 20 ohm, at no cost in gain, S3 backs off 6.55 dB, OP1dB rose from 3.56 to 4.73 dBm,
   and the drivers take none of the chain's gain drop.

Matches flat at every cap corner
   Tuning the matches for 1 dB of flatness at the typical and both cap corners cost about 4 dB of gain against
   a typical-only tune. Since the trim sets the level at the lower band edge, the corners now need only that the
   band maximum stay within 2 dB of that edge and that no dip lie inside the band.

Trim
----

The search read one band edge
   ngspice returns a single point for ``ac lin 2 57g 66g`` (and for ``sp lin 2``), so the first search compared
   only 57 GHz. Slow parts, whose 66 GHz edge is the lower one, took code 5, and the slow corner's lowest S21 was
   15.07 dB (sparam at the five corners on the trimmed core with the retuned segments, before 24bcc35). The search now runs three points, uses
   the two ends and fails on any other count: slow takes code 6 and its lowest S21 is 16.30 dB.

Ties between codes
   The first search stored its best error as printed text, so equal codes were compared after rounding, and the
   p1db bench at fast_hot took code 7 from eight equal codes. A higher code must now be better by 1 mdB.

One-factor runs at slow
   S21 of the slow process on code 5, from ``signoff sim`` of the sparam bench on scratch corners (the same
   state, with the one-point search):

   .. list-table::
      :header-rows: 1

      * - Condition
        - 57 GHz
        - 60 GHz
        - 66 GHz
      * - ss, wcs, 27 C, 1.2 V
        - 18.47
        - 18.32
        - 16.62
      * - 85 C
        - 17.27
        - 17.11
        - 15.38
      * - 1.08 V
        - 18.19
        - 18.02
        - 16.32
      * - 85 C and 1.08 V (slow)
        - 16.98
        - 16.81
        - 15.07
      * - slow with the cap corner typical
        - 16.44
        - 16.69
        - 15.62

   Temperature and supply take about 1.5 dB off the band at slow, and the cap wcs corner tilts it by 1.9 dB
   towards 57 GHz.

Replica ratio
-------------

The ratio of a stage's collector current to its mirror current must stay within 3% of its value at tt on the same
code. It does not yet, and the row stays open. The figures come from ``signoff sim`` of the stage_mu bench at the
five corners and on scratch corners that change one factor from tt, on commits fd98e8b (one-factor runs and the
300 ohm design) and on scratch clones of it for the replica ballasts.

   .. list-table:: Output stage's ratio, one factor at a time from tt (8.363 on code 3)
      :header-rows: 1

      * - Factor
        - Low side
        - High side
      * - Supply, 1.08 and 1.32 V
        - 8.241 (-1.5%)
        - 8.508 (+1.7%)
      * - Temperature, 85 and -20 C
        - 8.238 (-1.5%)
        - 8.462 (+1.2%)
      * - npn13G2 wcs (code 6) and bcs (code 0)
        - 8.103 (-3.1%)
        - 8.542 (+2.1%)
      * - Resistor wcs and bcs
        - 8.352 (-0.1%)
        - 8.375 (+0.1%)
      * - MOS ss and ff
        - 8.363
        - 8.363

   The terms add up to the corners: the output stage runs 5.4% low at slow and 5.9% high at fast against the tt
   ratio on the same code. Beta of the output cells runs from about 300 at slow to 1200 at fast against 600 at tt,
   so the base-current share of the mirror current, (K + 1)/beta, explains about -1.4 and +0.8% of it. The rest
   follows the power that each emitter dissipates: the stage's emitters sit at the rail, 1.08 to 1.32 V, and the
   replicas at about 0.9 V, so the stage runs hotter than its replica by an amount that moves with the supply, the
   temperature and the code. The 1.08 V rail leaves no room to raise the replicas' collectors.

300 ohm ballasts
   The stiffer ballasts (first cut: 30 ohm) degenerate the self-heating by about a third at tt but less at fast,
   where beta is high. First cut: about 4.5% each way. Now -5.4 to +5.9% on the output stage.

Replica ballasts 3% over the matched value
   A replica ballast larger than matched should make the replica's base-current drop grow as beta falls and so
   cancel the base-current share. It moved every corner up instead: +3.1 to +6.1% at fast, -1.8 to -2.3% at
   slow_cold, +0.2 to +0.5% at tt, and the operating point at slow failed.

Replica ballasts 6% over the matched value
   +3.2 to +6.3% at fast, -1.3 to -2.0% at slow_cold, +0.4 to +1.1% at tt, and the slow run did not finish within
   30 minutes. The ballasts stay matched.

Output stage
------------

The figures in this section come from ``signoff sim`` runs of the p1db bench at the corner named, at 0.5 ps and
reltol 1e-4, on scratch clones of 72cf920 with the change described, unless a run is named.

Peak Vce at fast_hot
   The first CI run over the trimmed core (72cf920) read 1.672 V at fast_hot on the found code 1 and 1.683 V on
   code 0, against 1.6 V, with an OP1dB of 6.80 dBm. S4 drew 27.1 mA at small signal and 38.5 mA at the chain's
   P1dB, 46% more. At 1.32 V and 85 C the stage's current grows with drive and holds its gain up to a large swing.
   The trim cannot lower S4's current on fast parts alone: the code is chosen by S21 and the ladder only adds
   fingers upwards, so a part that loses S4 gain on its code moves to a higher one. A 600 ohm ballast, tried at tt
   on the first top level, cut the rise from 28.5 to 25.2% but cost 0.38 dB of OP1dB there, and it acts least
   where beta is highest. We put 2.5 ohm of rsil in S4's collector feed, behind its RF short. At fast_hot code 1
   then compresses at 4.89 dBm with 1.502 V (code 0 at 1.505 V), and the current rises by 25%. Slow compresses at
   4.13 dBm with 1.174 V.

Output P1dB at slow_cold and tt
   With the feed resistor slow_cold (code 6) compressed at 2.59 dBm, below the 3 dBm that a cold headset on a
   sagging battery needs, with 20.9 mA in S4 at small signal. The PTAT core gives 0.71 times its 85 C current at
   -20 C. tt read 3.48 dBm, inside the row but short of its 0.5 dB margin. The output stage is current-limited
   at both (its swing at P1dB is about its DC current times the 8 ohm load line), so S4's map was raised on the
   codes that tt and slow parts take: code 3 from 2.86 to 2.98 mA of mirror current (24 to 25 mA in the stage),
   codes 5, 6 and 7 to 3.34, 3.81 and 3.94 mA. The codes of fast parts (0 to 2) are unchanged.
   On 9a52c1d tt compresses at 3.75 dBm, its S4 current rising by 18.7%, and slow_cold at 3.28 dBm (17.0%).

Drawn blocks in the amplifier
-----------------------------

The figures in this section come from ``signoff sim`` of the sparam bench at tt on scratch configurations of
commit 4c90a16 of the drawing work, with the schematics, with each block's Magic extraction merged by
``layout/reduce.py``, and with one kind of extracted capacitance taken out at a time.

Three decibels lost on the extracted stages
   With the five drawn blocks extracted between the line models, S21 at the lower band edge falls by 2.4 to
   3.3 dB on every code (17.44 against 14.43 dB on code 3), so tt finds code 6 and slow parts would run out of
   codes. The core is not the cause: with the core extracted and the stages on their schematics, code 3 gives
   17.41 dB, and with the stages extracted and the core on its schematic 14.38 dB. Taking the 40 fF from each
   stage's feedback node f to ground out of the extracted stages brings 1.5 dB back (15.95 dB), and taking the
   base nodes' capacitance to GND and E out brings 1.4 dB (15.76 dB). At 60 GHz the 6 to 12 pF feedback plates tie
   f to IN, so the substrate capacitance of their bottom plates loads the input, against what the stage schematics
   assumed when they put the bottom plate on f. The whole amplifier's benches therefore still simulate the schematics,
   and the drawn blocks are checked in their own configurations only. The matches must be tuned again on the
   extracted stages before the amplifier can take them.

The notes below come from the work that put the extracted blocks into the amplifier's benches: ``signoff sim``
runs of the sparam bench at tt and fast (named build/s_tt and build/s_fast while the work was done), and scratch
decks made from that run's netlist with the sign-off command's corner headers, the extracted cells and the trim
code strapped, which reproduce the bench's S21 within 0.01 dB.

Coupling plates fed from one corner
   The matches' series and coupling plates were modelled with the kit's 2 um feed, while the drawn plates are fed
   across their width as the RF-short plates are. By the kit's cap_rfcmim expressions the wide feed has 3.0 to
   3.6 pH and about 0.4 ohm less lead. With the leads corrected and the input shunt, the three interstage feeds
   and couplings tuned again on the extracted stages, tt took code 3 with 17.48 to 18.82 dB (build/s_tt), against
   14.43 dB at the lower edge before. ``copperband/rfcmim.py`` now gives these plates the wide feed as well.

A mode of the rail ladder at 29.5 GHz
   An earlier retune on the extracted stages, without damping at the feed taps, read mu of 0.671 at 29.5 GHz at
   fast in a signoff run whose folder was not kept. In scratch decks of the final matches with the damping arms
   taken out, fast on code 3 reads mu of -0.839 at 29.5 GHz, and tt on code 3 1.025 at 27.5 GHz. Earlier scratch
   runs moved the mode away with 1 pH rail segments and to 24.5 GHz with 20 pH more in each, so it is a resonance
   of the rail's line ladder with the feeds' RF shorts. 5 ohm in series with 1 pF and its lead, from each feed tap
   to the ground mesh, brings the lowest mu where S21 is above -20 dB to 1.240 at fast on code 3 and 1.411 at tt,
   for 0.01 dB of S21 at tt (same scratch decks).

The band tilted by the cap corner at fast
   With the leads corrected, fast still took code 3 and read 19.69 to 22.77 dB, with its highest point at 63.5
   GHz (build/s_fast), and its mismatch samples reached 23.12 dB. One factor at a time from tt on code 3, in
   scratch decks:

   .. list-table::
      :header-rows: 1

      * - Condition
        - 57 GHz
        - 60 GHz
        - 66 GHz
        - Highest
      * - tt
        - 17.48
        - 18.75
        - 17.75
        - 18.82 at 61.0 GHz
      * - process ff
        - 17.64
        - 18.90
        - 17.89
        - 18.97 at 61.0 GHz
      * - res bcs
        - 17.99
        - 19.11
        - 18.13
        - 19.17 at 61.0 GHz
      * - cap bcs
        - 13.78
        - 16.35
        - 16.79
        - 17.10 at 63.5 GHz
      * - hbt bcs
        - 21.31
        - 22.70
        - 21.78
        - 22.79 at 61.0 GHz
      * - -20 C
        - 18.33
        - 19.62
        - 18.62
        - 19.69 at 61.0 GHz
      * - 1.32 V
        - 17.78
        - 19.06
        - 18.08
        - 19.14 at 61.0 GHz
      * - fast (all of them)
        - 19.69
        - 22.06
        - 22.49
        - 22.77 at 63.5 GHz

   Only the cap corner tilts the band. Taking 10% off the area of one group of plates at a time, at tt: the five
   coupling and series plates take 1.94 dB off S21 at 57 GHz, the stages' own plates 0.95 dB, the RF shorts 0.73
   dB, and the damping and bypass plates nothing; all of them together 3.72 dB, as the cap corner does. The trim
   sets the lower edge near 17.9 dB at 27 C and 1.2 V, and the run at -20 C and 1.32 V then lies 1.2 dB higher,
   so the highest point at fast must stay within about 3.45 dB of the searched edge, half a code step below
   the 4.1 dB to 22 dB. At slow_cold the larger cap corner tilts the band the other way. Scaling every feed by 6%
   brought fast to 20.87 dB on code 1 but slow_cold to 21.61 dB, so the two corners pull against each other.
   A coordinate search over the three interstage feeds, couplings and series lines and the output feed, on
   the worst of the five corners' predicted extremes, set larger coupling plates in the first two matches
   (421 fF) and a smaller one in the third (356 fF). In scratch decks with the search of the bench, fast took code
   1 with 18.48 to 20.66 dB (code 2: 21.69 dB), slow_cold code 6 with 18.43 to 20.96 dB, and the band's highest
   point lay 3.36 and 3.17 dB above the searched edge at fast and slow_cold.

Drawn core that can be built
----------------------------

The second drawing of the stages puts every replica unit in a row with the cells, carries each collector on its
own stack to a TopMetal2 strap and takes the emitter bands out to E bars at both edges of the block. The figures
below come from ``make layout`` (the drawing's own summary and current table), from ``signoff sim`` of the
sparam bench at the five corners with ``--samples 0``, and from the p1db bench at tt and slow_cold, on scratch
clones of 73e002a to 9bf51f2 with one change at a time. The CI run of 9bf51f2 gave the rest.

No-fill on the device layers
   The kit's NoFillerStack cell draws datatype 23 of Activ and GatPoly as well as of every metal. With all nine
   over a stage, Magic read the Activ and GatPoly shapes as obstructions and extracted no device under them, so
   lvs failed on every stage. Only Metal1 to TopMetal2 no-fill is drawn. Activ and GatPoly fill can still land in
   the open parts of the stages, where it sits below Metal1 and couples the plates to nothing but the substrate.

Resistor bodies folded away
   On the redrawn stages pex failed (stage4's reduced netlist held 153.3 fF of wiring against the 459.9 fF that
   Magic found) and every bench refused the netlists. Each of stage4's five replica ballasts is a bent rsil whose
   body carries about 60 fF to the substrate, and the star-mesh fold of a body that only capacitors touch left
   about 1 fF of it between IB and GND. A body is not floating metal but the resistor itself, so
   ``layout/reduce.py`` now reads Magic's .ext record of each resistor and its raw netlist, and splits the
   body's capacitors half to each end of the resistor. All 74 bodies of the five blocks are split, none is
   folded, and every block passes pex again.

Emitter returns
   The returns are now the drawn paths from the cells along the bands to both bars, with 0.3 pH and 7 mohm for
   the entry into the mesh there. The drawing estimates each band as 0.5 um filaments with their mutual
   inductance and fails when ``circuits/emitter_return.spice`` differs from the estimate.

   .. list-table::
      :header-rows: 1

      * - Stage
        - First drawing (pH, mohm)
        - Drawn bands to both bars (pH, mohm)
      * - stage1
        - 3.20, 33
        - 1.47, 22.4
      * - stage2
        - 2.66, 28
        - 1.55, 21.9
      * - stage3
        - 2.80, 29
        - 1.66, 22.6
      * - stage4
        - 2.49, 26
        - 2.00, 24.7

Replicas beside the cells
   The drawing prints a point-source estimate of each device's rise from the other gain cells, per mW a cell.
   The replica units now sit between the cells and read 0.14 to 0.22 K against 0.13 to 0.15 K for the cells, so
   they run slightly warmer instead of 1 to 2 K cooler. At stage4's design current (50 mA at 1.32 V, 16.5 mW a
   cell) the difference is 0.2 to 0.8 K. At the npn13G2's 1.15 mV/K near 20 uA that is 0.2 to 0.9 mV of Vbe,
   which lowers the stage current by at most 3.6% without the ballasts and less with them.

The band moved up on the redrawn stages
   With the matches of e4fca51, the redrawn stages put S21 at 18.54 to 20.13 dB at tt on code 2, and fast read
   18.79 to 22.76 dB on code 0 with S11 at -5.87 dB. The old emitter returns on the new stages changed little
   (fast 19.59 to 23.13 dB on code 2), so the returns are not the cause. The new stages carry far less wiring
   capacitance: stage4's IN about 13 fF against 60 fF and its OUT about 9 fF against 32 fF, stage1's OUT 5 fF
   against 33 fF. The old extraction of any one stage in place of the new brought fast's highest S21 to 22.0 to
   23.0 dB, so every stage shares the shift.

   One factor at a time from tt, with the trim search of the bench:

   .. list-table::
      :header-rows: 1

      * - Condition
        - Code
        - 57 GHz
        - 60 GHz
        - 66 GHz
        - S11 (dB)
      * - tt
        - 2
        - 18.54
        - 20.01
        - 19.35
        - -8.63
      * - process ff
        - 1
        - 17.39
        - 19.02
        - 18.48
        - -8.25
      * - res bcs
        - 1
        - 17.96
        - 19.34
        - 18.76
        - -8.99
      * - cap bcs
        - 4
        - 18.40
        - 20.59
        - 20.88
        - -7.45
      * - hbt bcs
        - 0
        - 19.96
        - 22.11
        - 21.74
        - -6.93
      * - 1.32 V
        - 2
        - 18.88
        - 20.35
        - 19.71
        - -8.63
      * - -20 C
        - 2
        - 19.51
        - 21.00
        - 20.32
        - -8.57

   The hbt corner puts fast on its lowest code with 2 dB to spare, and the cap corner tilts the band up. We then
   changed one thing at a time, at the five corners:

   .. list-table::
      :header-rows: 1

      * - Change
        - Lowest S21 (dB)
        - Highest S21 (dB)
      * - matches of e4fca51
        - 16.06 at slow
        - 22.76 at fast
      * - interstage and output feeds 6% longer
        - 16.00 at slow
        - 22.99 at fast (code 0)
      * - feedback of every stage 0.7 of its rppd length
        - 15.86 at slow
        - 22.49 at fast
      * - both
        - 15.86 at slow
        - 21.62 at fast
      * - feeds 10% longer, feedback 0.6
        - 16.70 at slow
        - 21.08 at slow_cold
      * - feeds 8% longer, feedback 0.57 in stage1 and 0.6 in the others
        - 16.58 at fast_hot
        - 20.91 at slow_cold

   On the redrawn blocks the last change put fast on code 2 (the search gave 17.210 dB on code 1 and 18.563 dB
   on code 2, 0.03 dB nearer 17.9 dB), where fast read 21.70 dB. The trim's steps are 1.1 to 1.6 dB, so a part
   near a boundary can take either code, and the target decides which corner sits near one. At 17.7 dB fast took
   code 1, but in the CI run of 9bf51f2 13 of the 30 mismatch samples at slow took code 5, and the model's OP1dB
   on them fell to 2.55 to 4.10 dBm (2.55 dBm on sample 4), against 3.85 to 5.21 dBm on code 6. At 17.8 dB (CI
   run of 574f0e9) fast took code 1 and the five corners read 16.58 to 20.95 dB, but 8 samples at slow still took
   code 5 and sample 4 still read 2.55 dBm. Fast's boundary between codes 1 and 2 lies at 17.903 dB and sample 4's
   between codes 5 and 6 at 17.911 dB, so no target serves both. The target is 17.95 dB, which puts sample 4 on
   code 6 (3.504 dBm, ``signoff sim`` of the model bench at slow with four samples) and fast and fast_hot on code
   2, where fast reads 19.92 to 21.72 dB. That is inside the 22 dB limit but only 0.28 dB inside it, against the
   1 dB that we aim for, and the samples at slow whose boundary lies above 17.95 dB keep code 5, where the model read 3.44 to 4.10
   dBm (see Slow parts on code 5 for the transistors). The trim's step and its boundaries are left open.

Output power on the redrawn stages
   With every stage's feedback at 0.6 of its length, stage4's 76 ohm cost OP1dB: 3.005 dBm at tt against 3.91 dBm
   on the first drawing. With stage4 back at 105 ohm and the drivers at 96 ohm, tt read 3.348 dBm and slow_cold
   2.759 dBm, against 3.29 dBm on the first drawing. These were the attempts on slow_cold, p1db bench:

   .. list-table::
      :header-rows: 1

      * - Change from the drivers at 96 ohm
        - OP1dB at tt (dBm)
        - OP1dB at slow_cold (dBm)
        - Highest S21 at slow_cold (dB)
      * - none
        - 3.348
        - 2.759
        - 20.95
      * - output feed 4% longer
        - 3.337
        -
        - 20.96
      * - output feed 8% longer
        - 3.326
        -
        - 20.96
      * - third match's feed at its first length
        - 3.122
        -
        - 20.64
      * - third match's feed 6% longer
        - 3.491
        -
        - 21.14
      * - third match's feed 12% longer
        - 3.613
        -
        - 21.29
      * - third match's series line 30% longer
        -
        - 2.906
        - 21.21
      * - both, feed 6% and series line 30% longer
        -
        - 3.005
        - 21.37

   The old extraction of stage4 alone, with its old return, gave 3.564 dBm at tt, so the new stage4 accounts for
   about 0.2 dB and the third match's transformation into the output stage's smaller input capacitance for the
   rest. Every change that lifts OP1dB at slow_cold also lifts S21 there past 21 dB, so op1db_cold stays in
   ``signoff/pending`` with 2.76 dBm. The output stage's current at cold is the lever left (about 15% below its
   27 C value on the PTAT core).

Time step too small in the model bench
   In the CI run of 9bf51f2 the model bench's output-stage run stopped with "Timestep too small" at fast_hot
   on mismatch sample 7 (at 1.52 ns, on a node of the bias core's trim logic) and in the planted fault's copy at
   fast_hot (at 5.6 fs, on the output stage's rail). Gear integration got through both. With the bias core
   drawn again for the code-5 currents (see Slow parts on code 5) every sample draws another mismatch, and the
   CI run of 266fd63 stopped the same way at fast_hot samples 3 and 20 and slow sample 11 with gear as well, within
   the first 5 fs on nodes of the trim logic (t1, t6, vg) and an output-stage emitter. With ``rshunt=1e12`` (1e12
   ohm from every node to ground) the trapezoidal rule got through all three and slow sample 15, which gear had
   rescued. On fast_hot sample 1, which runs without it, the option moved the stage's output by 0.0015 dB and its
   collector peak by 0.5 mV at the top level. The bench now repeats a run that stops this way first with
   ``rshunt=1e12`` and then with ``method=gear``, keeps each stopped log beside it and prints what it did. Gear at
   0.5 ps read the tone bench 0.17 dB low (see Measurement), so a repeated run is named in the bench's output.

Slow parts on code 5
--------------------

The figures in this section come from ``signoff sim`` runs of the held bench (the p1db command with
``--held-code 5``, every level above the small-signal one judged from 8 ns on) at slow without samples, on
scratch clones of 1fa507f with the held bench added, and on a scratch corner set that changes one factor from tt.
The mismatch runs are ``signoff sim signoff/copper_band.toml held --corner slow --samples 10``.

Output P1dB below 3 dBm on code 5
   The nominal slow part finds code 6, whose lower band edge at 27 C and 1.2 V is 18.47 dB, against 16.81 dB on
   code 5, so a slow part about 0.3 dB faster than nominal is written code 5. On code 5 the output stage's mirror
   carried 3.34 mA against 3.81 mA on code 6, and the nominal slow part held on code 5 compressed at 2.896 dBm.
   The p1db bench's rule, which stops at the first three agreeing windows (4 to 5 ns), read 3.064 dBm on the same
   part, so the cells' temperature tail is worth 0.17 dB there, and the mismatch samples on code 5 had run only
   on the model, which reads about 0.5 dB above the transistors at slow. The figures that *Drawn core that can
   be built* gives for the code-5 samples (3.44 to 4.10 dBm) are the model's.

   Held on code 5, one factor at a time from tt:

   .. list-table::
      :header-rows: 1

      * - Condition
        - Code found
        - Gain on code 5 (dB)
        - S4 current at -40 dBm (mA)
        - OP1dB on code 5 (dBm)
      * - tt
        - 3
        - 21.70
        - 27.88
        - 4.393
      * - process ss
        - 3
        - 21.43
        - 27.11
        - 4.165
      * - res wcs
        - 3
        - 21.47
        - 25.30
        - 3.534
      * - cap wcs
        - 3
        - 22.94
        - 27.88
        - 4.536
      * - hbt wcs
        - 6
        - 17.54
        - 27.11
        - 3.376
      * - 1.08 V
        - 3
        - 21.38
        - 27.28
        - 4.153
      * - 85 C
        - 3
        - 20.46
        - 32.30
        - 5.020
      * - slow
        - 6
        - 16.69
        - 27.34
        - 2.896

   The hbt corner takes 1.0 dB and the resistor corner 0.86 dB, the latter through 9% less PTAT current in the
   output stage. The output stage is current-limited at P1dB, so its mirror current on code 5 is the lever.

   .. list-table::
      :header-rows: 1

      * - Output stage's mirror, codes 4, 5 and 6 (mA)
        - OP1dB held on code 5 at slow (dBm)
        - Gain on code 5 (dB)
        - Lower band edge on code 5, 27 C (dB)
      * - 3.10, 3.34, 3.81
        - 2.896
        - 16.69
        - 16.81
      * - 3.10, 3.60, 3.81
        - 3.352
        - 16.85
        -
      * - 3.30, 3.70, 3.81
        - 3.516
        - 16.91
        - 16.99

   The segments of codes 4 to 6 now carry 3.30, 3.70 and 3.81 mA, with the fingers moved from code 6's segment
   to those of codes 4 and 5, so codes 0 to 3, 6 and 7 keep their currents and every corner keeps its code (the
   sparam bench at the five corners printed the same figures as before). Code 4 was raised with code 5 so that no
   step of the output stage's mirror from code 3 up exceeds 12%. The gain on code 5 rose by 0.2 dB, so the
   nominal slow part still finds code 6 (18.47 against 16.99 dB).

   Ten mismatch samples at slow, each held on code 5 whatever code it finds, then read 3.474 to 3.996 dBm
   (sample 9, written code 5, lowest; samples 2, 3, 6, 8 and 9 find code 5). On the old map a scratch run of
   8 ns levels, read over their last nanosecond, had given sample 9 2.834 dBm on code 5. A slow part on either side of the boundary between codes 5 and 6 now keeps 0.47 dB or more above
   3 dBm, and more on code 6, which carries more current. The peak Vce at P1dB stayed at 1.126 to 1.131 V.

   These runs swept six fine levels. The held bench now sweeps four, centred on the same estimate, and read the
   same 3.5157 dBm on the nominal slow part, since the same two levels bracket its P1dB.

Copies merged in the extracted netlists
---------------------------------------

``layout/reduce.py`` of 3cfe599 merged the fingers of each MOS device into one device with ng, and equal resistors,
MIM capacitors and npn13G2 through m. The kit draws local mismatch once an instance, so we compared the spread of
separate copies with that of the merged device in scratch decks on ngspice-45, one thread, with the kit's typical
mismatch sections and seed 7. Each deck held 200 groups, and each group held the copies as Magic writes them beside
the device that ``layout/reduce.py`` made of them, so every group drew its own sample. The figure is the relative
standard deviation of each group's total: drain or collector current, conductance at 1 V, or capacitance from the
ac current at 1 MHz. With 200 groups the ratio of two spreads is known to about 7% (one standard error).

.. list-table::
   :header-rows: 1

   * - Device
     - Copies
     - Condition
     - Separate (%)
     - Merged (%)
     - Merged over separate
   * - rppd, w=2u l=22.8u
     - 4
     - 1 V
     - 0.119
     - 0.129
     - 1.09
   * - rsil, w=0.5u l=27.664u b=31
     - 5
     - 1 V
     - 0.037
     - 0.037
     - 0.99
   * - sg13_lv_nmos, w=10u l=0.5u a finger
     - 20
     - VGS 0.35 V, VDS 0.6 V
     - 0.522
     - 0.506
     - 0.97
   * - sg13_lv_nmos, the same
     - 20
     - VGS 0.7 V, VDS 0.6 V
     - 0.173
     - 0.294
     - 1.70
   * - sg13_lv_pmos, w=10u l=1u a finger
     - 16
     - VSG 0.35 V, VSD 0.6 V
     - 0.430
     - 0.465
     - 1.08
   * - sg13_lv_pmos, the same
     - 16
     - VSG 0.7 V, VSD 0.6 V
     - 0.106
     - 0.212
     - 1.99
   * - cap_cmim, 18.2u square
     - 4
     - 1 MHz
     - 0.028
     - 0.056
     - 2.02
   * - npn13G2, Nx=10
     - 4
     - VBE 0.85 V, VCE 1.2 V
     - 5.25
     - 9.72
     - 1.85

MIM capacitors and npn13G2 merged through m
   The kit scales a cap_cmim's area by one agauss draw an instance, divided by the square root of its area, and
   an npn13G2's area by one draw of 10% whatever its Nx. Neither sees m, so m copies spread as one, twice as wide
   as four separate copies. They now stay as drawn.

Resistors merged through m
   r3_cmc divides each mismatch term by the square root of m, and the spreads agreed. The kit draws each
   resistor's number of standard deviations as gauss(1, 1, 1), whose mean is one, so in a mismatch run every
   resistor lies one sigma off on average. Separate copies keep that offset, and m divides it by the square root
   of m. The four rppd above read their conductance 0.151% below nominal on average, and the merged one 0.081%.
   Resistors now stay as drawn as well.

MOS fingers merged with ng
   The kit's threshold and mobility draws scale with the square root of m l w over the whole device, which matches
   separate fingers, but w (4 nm) and l (2 nm) are drawn once a device. In weak inversion the threshold draw
   dominates and the spreads agree. In strong inversion the single l draw makes the merged device spread 1.7 (NMOS,
   l=0.5u) and 2.0 (PMOS, l=1u) times as wide. The fingers stay merged, because the PSP devices set the cost of
   every transient (see A core that made every transient seven times slower), and the bias core's 147 devices would
   be 4538 unmerged. The mismatch rows therefore see the spread of the core's strong-inversion devices up to twice
   as wide as drawn fingers would give.

Measurement
-----------

The figures in this section come from runs of the p1db and dc benches made while they were written, on a
stand-in chain and on the first top level.

P1dB levels that moved with the time step
   On a stand-in chain of the same topology, a level near P1dB read 1.41, 1.48, 1.83 and 2.10 dBm at maximum steps of 1, 0.5, 0.25 and 0.125 ps, and its DC power rose from 95.6 to 101.7 mW. No parasitic tone was in the record, and the base bias had moved by about 1 mV. The tolerance error of each time point adds up over the 10^5 points of a level. Each level deck now sets reltol to 1e-5, where 0.5 and 0.25 ps agree within 0.01 dB (1.438 and 1.436 dBm). At 0.125 ps it still read 0.05 dB high, so the step stayed at 0.25 ps until the CPU of the trimmed core forced a
   change (see below).

A dc run that printed zeros after an abort
   When the transient stopped with "timestep too small", ngspice went on through the control section, every average over the missing window read 0, and the deck printed power_mw = 0. The deck now checks the last time point before it prints, and writes an error line when the run stopped short or the rail current still moves.

A level taken as settled on a crest of its ringing
   At tt on the first top level, the 0 dBm level met the two-window settle rule at 3 ns (windows 2 and 3 within
   0.017 dB and 0.4 mV). Run on to 30 ns, its output fell by 0.6 dB in the next window and came to rest at
   13.84 dBm, not 14.01 dBm, with a peak Vce of 1.925 V, not 2.023 V. After the drive starts, the envelope rings
   with a period of a few nanoseconds, and two windows astride a crest agree. A level is now settled when three
   successive windows agree pairwise. On 30 ns records at tt (p1db bench, first-cut stages), the old rule read
   -9, -6 and 0 dBm at 3, 3 and 6 ns, 0.08, 0.15 and -0.18 dB off their 30 ns values; the new one at 6, 8 and
   9 ns, within 0.05 dB.

Fixed drive levels
   At slow the input P1dB fell between fixed levels 4.5 dB apart. A coarse pass of four short levels now finds
   each corner's input P1dB, and six levels 1.5 dB apart are centred on it. The estimate came out 0.49 to 0.83 dB
   above the measured P1dB at tt, slow and fast_hot on the first-cut stages.

Levels that take three times the CPU
   The three-window rule waits out the ring, so levels near and above P1dB run 6 to 10 ns instead of 3 ns, and
   the trimmed core makes every nanosecond 2.6 times dearer. A 2 ns raised-cosine start of the drive did not
   shorten the ring (+0.41 dB of overshoot at 0 dBm, settled at 11 ns against 9 ns). A 0.5 ps maximum step
   matched 0.25 ps within 0.0013 dB but cost the same, because reltol sets the step. The high level for Psat and
   the back-offs therefore runs only at tt and slow, where those rows are judged, and the low codes at fast_hot
   take the found code's estimate of P1dB instead of a coarse pass of their own.

A CI run of 43 minutes
   The first CI run over the trimmed core took 2609 s against 30 minutes. The p1db bench alone took about
   12,600 s of CPU over its four corners, 240 to 400 s for each fine level, because the trimmed core's 154 MOS
   devices are evaluated at every time point. On the levels at 1.60 and 1.72 V of fast_hot code 1, a 0.5 ps step
   at reltol 1e-4 read the output within 0.005 dB and the collector peak 2.8 and 5.2 mV low, against 0.25 ps at
   1e-5, for 40% of the CPU (130 against 325 s). 0.5 ps at 1e-5 cost more (399 s), 0.25 ps at 1e-4 saved only
   24%, and trtol 1 was stopped after it had spent more than the reference. The level decks now run at 0.5 ps and
   1e-4, and the peak Vce rows keep more than 5 mV of margin. The tone bench settled at 4 ns on every corner but
   ran to 8 ns, so it now ends at 6 ns. With gear at 0.5 ps it read 0.17 dB low, so it now runs the p1db bench's
   trapezoidal rule at 0.5 ps: 18.397 dB at tt against 18.368 dB with gear at 0.25 ps and 18.390 dB from the p1db
   bench's small-signal level (CI run of fb95154 and a tt run of the change), for 112 s of CPU.
   The kicks now come 5.1 ns apart from 0.2 ns instead of 6 ns apart from 1 ns, with the same windows after each.

Sparse's ordering on the bias core drawn for the code-5 currents
   The CI runs of 266fd63 to d177b1b took 12,883 to 15,293 s of user CPU, against 11,570 s for 1fa507f the same day,
   and the p1db bench's 23 levels at tt, slow and slow_cold, whose decks did not change, printed 5188 to 5413 s of
   ngspice analysis time there against 3417 s (a time on the wall clock, note CPU time in the ngspice log). The tt
   level at -15.79 dBm of slow's code 6, run by hand on the netlists of both runs, eight copies of each side by side,
   took 48.1 s of user CPU on the old bias core and 55.1 s on the new one, with the same 27,760 iterations and 8019
   time points. Matrix factoring took 8.8 s against 5.1 s: the redrawn core has the same capacitors between the same
   nets under other names, and Sparse 1.3 orders the matrix with more fill. With KLU the same level took 40.0 s
   against 54.1 s for Sparse (eight copies of each side by side), and its output fundamental over 3 to 4 ns,
   collector peak and rail current agreed within 5e-6 dB, 20 nV and 0.1 uA. ``signoff sim`` at tt with KLU printed
   the tt figures of the CI run of d177b1b for sparam, stage_mu, startup, startup_slow, tone, kick, dc, supply and
   model, and for p1db within one unit of the fourth decimal (OP1dB 3.3434 dBm, psat 8.1082 against 8.1081 dBm,
   pae_peak 5.5414 against 5.5413 %).
   With ``klu`` in the configuration's options, for every simulation, the CI run of 21f2233 failed where the tt runs
   had not looked. At slow_cold the startup deck's operating point on code 7 came out with no rail current (singular
   matrix at the MOS devices' noise nodes, gmin stepping failed), so settle_us, startup_vgs_v and the mirror headroom
   were lost. The trim search of the dc, startup and startup_slow decks read 0 V on the rail at slow and slow_cold.
   The model bench stopped on 6 of its 60 mismatch samples: the chain's deck at slow samples 5, 10 and 29 and
   fast_hot sample 15, and the output-stage run at fast_hot samples 2 and 29 under all three of its integration
   settings. In that run the rows of the p1db, held and breakdown benches printed the worst figures of the CI run of
   d7202de (Sparse, bias core before the redraw) within three units of the fourth decimal (OP1dB 3.3434 against
   3.3432 dBm at tt), and the held row the 3.5157 dBm of the CI run of d177b1b. Only the p1db command's level decks
   now take ``klu``. The trim searches, the model's decks and every deck bench stay on Sparse. The CI run of 12e12ed,
   so set, took 10,383 s of CPU (user and system) and 26 min 10 s, with 3599 s of analysis time printed for the p1db
   levels at tt, slow and slow_cold. The tt small-signal level of the CI run of 5b5a13e, each run alone on its own
   core, took 26.4 s of user CPU on Sparse and 28.6 s on KLU; with all eight cores busy, four runs of each pinned one
   to a core, it took 34.0 s on Sparse and 31.1 s on KLU (means). KLU pays only on a loaded machine, as in CI, and by
   less than the quarter measured first.

Floating nets that held the time step down
   Magic writes the body of each rppd and rsil, the poly under its resistor marker, as a net of its own that only
   capacitors touch, tied to ground through 1e15 ohm. The five extracted blocks carry 74 such nets. A make test of
   the extracted view before they were folded took 29 min 19 s of wall time against the 30 minutes that CI may
   take. The first nanosecond of the tt level at -15.87 dBm took 18.25 s of user CPU time, and 7.90 s once each
   floating net was folded into its neighbours by the star-mesh transform, which is exact for a net of capacitors
   alone; the window's projections and collector peak agreed to five digits (two scratch runs side by side on an
   otherwise idle machine). With the folding in ``layout/reduce.py``, ``signoff sim`` of the p1db bench at tt
   printed the same figures as before (OP1dB 3.9143 dBm, every level's output to the thousandth of a dB), and the
   sparam bench at tt the same S21 (17.529 to 18.913 dB). The CI run of 069370d, with the folding, took 19 min 6 s.
   The p1db bench's per-corner "cpu" is ngspice's analysis time, which grows with the machine's load: 2017, 1709,
   1757 and 3613 s at tt, slow, slow_cold and fast_hot in the make test before the folding, and 1517, 1380, 1153
   and 2126 s in that CI run. The fast_hot sweep, with codes 0 and 1 beside the found code, now runs as the
   breakdown bench, so that part of the cost moved there unchanged. Each block's configuration still passes pex
   with the folded netlist.

The stage fixture on the amplifier's bond wire
   The stage_mu and supply benches fed the whole amplifier, which serves their trim search, and the measured stage
   fixture (a second core and the four stages alone) from one bond wire, so VCC there fell by twice one part's
   current: 44 mV at 1.08 V and 116 mA at the crossing slow_cold_high. The supply bench read 5.188% there on code 7
   (``make crossings`` on c889bce, extracted view), against the 3% of row supply_sensitivity, and the two benches'
   trim searches read the amplifier 0.035 dB lower than the sparam bench, which sent them to code 2 at fast where
   the others took code 1 (CI run of c889bce). With each on its own 0.2 ohm and 1 nH bond from the same source, as a
   product's core and stages are, ``signoff sim crossings/crossings.toml supply --corner slow_cold_high`` read
   2.973% on the same circuits (a scratch clone), 0.027% inside the row. The output mirrors keep little room
   there: with the shared bond wire they had 0.104 to 0.125 V across them at 1.08 V (crossings note, on the
   schematics of 2db7c3a), and one part's drop gives them back only about 22 mV.

Behavioural model
-----------------

The figures in this section come from ``signoff sim signoff/copper_band.toml model`` (and ``agreement``) runs at
the corners named, without mismatch samples, named build/t_model to build/t_model4 and build/t_agree while the
model bench was written, and from scratch decks made from their output-stage deck. Transistor OP1dB is the p1db
bench's (tt 3.914, slow 4.638, fast_hot 5.074 and slow_cold 3.290 dBm).

The output stage alone from 50 ohm
   The first block run drove the output stage through the third stage's match from a 50 ohm source. Its Rapp
   curve put the model's OP1dB 0.34 dB above the transistors' at tt and 0.86 dB above at slow, close to the 1 dB
   of the agreement row. With the third stage in the block, driven through the second stage's match, the
   same steps read 0.06 dB above at tt and 0.50 dB above at slow (5.13 against 4.64 dBm), so the block now keeps
   the third stage as the output stage's driver. The first two stages stay as bias loads on the core. A level
   held 6 ns at slow read within 0.02 dB of the stepped run, so the remaining 0.5 dB at slow is the first two
   stages and the input match, not the steps.

Steps too short for the bias at fast_hot
   Five levels 2.5 dB apart held 0.8 ns each (4 ns of transient, about 30 s of CPU) read OP1dB 0.84 dB below the
   transistors at fast_hot and the peak Vce 28 mV low. At fast_hot the output stage's current takes about 2 ns to
   follow a step of drive (the rail current rose from 75.7 to 81.8 mA over the first 2 ns of a held level, then
   drifted 0.02 dB a nanosecond), so short steps read the stage compressed before its current has risen. Four
   levels 3 dB apart held 1.5 ns each, read over their last 0.3 ns, now read tt +0.30, slow +0.49, fast_hot -0.29
   and slow_cold +0.31 dB against the transistors, and the peak Vce within 12 mV at the four corners, for about
   45 s of CPU a run. With its 65 runs the sign-off of the amplifier then took 25 min 43 s of wall time alone,
   too close to the 30 minutes of CI, so the block run now holds three levels (-5.5, -2.5 and +0.5 dBm at the
   third stage's source). They read tt +0.22, slow +0.48, fast_hot -0.26 and slow_cold +0.27 dB, and the peak
   Vce within 12 mV again (build/t_model5).

A Rapp curve fitted by least squares alone
   Fitted on all levels at once, the Rapp curve missed the measured drop by 0.1 dB next to the 1 dB point, and
   that moved the model's OP1dB by 0.37 dB on the soft compression of the output stage (about 0.2 dB of drop a
   decibel of drive). The fit now puts the curve's 1 dB point on the record's, interpolated between the two
   levels that bracket it on the knee offset of the trial smoothness, and chooses the smoothness by least squares
   on the other levels.

Collector peak from the fundamental alone
   At tt the collector's second harmonic flattens the crest and the third lifts it back: on a level of the output
   stage alone with 0.59 V of output amplitude the record peaked at 1.337 V, the fundamental alone gave 1.367 V and the
   fundamental with the second harmonic 1.316 V. The model therefore carries the first three harmonics, each as a
   ratio to that power of the output phasor read at the stage's 1 dB point.

A fault the trim took out
   The first planted model fault gave the output stage's replica ballasts the stage ballast's 300 ohm. The output
   stage then ran above its share, the gain rose and the trim search chose a higher code (4 at tt, 2 at fast_hot),
   so the peak Vce at fast_hot moved from 1.478 to 1.477 V and no model row failed. A feed resistor of a tenth of
   its size read 1.597 V, and an extra segment on the output stage's first trim line 1.501 V. The planted fault
   is now the output match's shunt arm with two digits swapped (94.3 against 49.3 pH), which reads 1.697 V at
   fast_hot and fails row vce_peak.

A fault that left the model without a figure
   In the CI run of 2f7c344 the shunt-arm fault moved the output stage's 1 dB point above the three stepped levels
   at slow and fast. The model bench stopped there with no figure, so the row counted as an error and not as a
   failure, and the fault was not caught. The bench now steps the stage again from the top level upwards (or from
   the bottom level downwards) when its levels do not bracket the 1 dB point. With the fault it then reads 1.696 V
   at fast_hot and 1.655 V at fast, and the row fails at both.

Still open
----------

The CI run of a531835, the first over all corners, missed S21 and the tone gain at slow and fast (10.3 to 24.5 dB),
OP1dB at slow, the first stage alone at fast_hot (mu of 0.972) and the peak Vce at fast_hot. The trim, the
stabilising networks and the output stage's feed resistor mended those, as the sections above describe. The
replica ratio still misses its 3% (see Replica ratio) after three attempts, and stays in ``signoff/pending``
with its best figures. OP1dB at slow_cold (project row op1db_cold) misses 3 dBm on the redrawn stages after three
attempts (see Drawn core that can be built). The mismatch samples run on merged MOS fingers, which spread up to twice as wide as drawn
fingers in strong inversion (see Copies merged in the extracted netlists).

Tools
-----

Complex vectors in wrdata
   ``wrdata`` of complex S-parameters writes the real and imaginary parts under the same name, so the
   stage_mu bench reads its 8-port record with its own reader, which checks the header.

An operating point does not prove the start-up
   ngspice found the conducting state even with the start-up device removed, with and without a nodeset on the zero-current state, and also when the supply was swept up from 0 V. The bench's operating-point check therefore shows that the core conducts, but not that the start-up is why. To check the start-up, we held XM1's gate at 0 V with a source. XSS then drew 38 to 110 uA from the gate line at tt, slow_cold, fast_hot and fast, so the zero-current state is not a DC solution.

CPU time in the ngspice log
   ``rusage cputime`` prints nothing in ngspice-45, and its total analysis time runs on the wall clock: two copies of
   the tt small-signal level of the CI run of 5b5a13e, sharing one core, each read 56.0 s of analysis time against
   28.6 s of user CPU (``/usr/bin/time``). The p1db, breakdown, held and agreement benches printed that time as their
   CPU, so their figures grew with the machine's load, and the p1db figures in the notes above are such times.
   ``copperband.p1db.simulate`` now takes each run's user and system CPU from the system when ngspice exits
   (``os.wait4``) and writes it as the last line of its log, and the model and agreement benches print the CPU of
   all their runs for the corner.

Width expressions
   In a scratch deck, ``w={4*5}u`` was read as 20 m instead of 20 um, because the unit after the braces is dropped. The mirror sweeps were wrong until the widths were written out as numbers.

sp slows down past eight ports
   With the whole amplifier's two ports beside the stages' eight, a stage_mu run spent 35 s on each frequency
   point, against 0.5 s with eight ports and 3.9 s with nine. The trim search uses an ac run, S21 being twice
   v(rfout) behind 50 ohm, and stage_mu keeps eight sp ports.

One point from lin 2
   ``ac lin 2 57g 66g`` and ``sp lin 2`` return a single point in ngspice-45 (see Trim).

Commands held in variables
   A tran line kept in a shell variable and written as ``$ramp`` is not run. The start-up decks name their ramp
   with ``alias``.

Hand-run decks without PSP
   Decks run by hand outside the sign-off command found no PSP models, because the OSDI loads come from the
   command's own ``.spiceinit``. Copy it beside the deck.
