Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the kit's model
parameters. A second review of the revised plan added three cases (S1 to S3). The first cut was then measured one
factor at a time at every corner, which gave R11 to R19, and a review of the revision with a process trim gave R20
to R24. A review of the drawing and its extraction gave R25 to R29, and runs of slow mismatch samples on trim
code 5 gave T1. Each row below gives the failing case, its severity, what the design does about it, and the check
that covers it. Where a check is pending, its row in ``signoff/pending`` says why.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At a 12 ohm load no product of S4 current and load gives 3 dBm at slow and stays under 1.6 V peak
       Vce at fast_hot, where the S4 current is about 1.43 times its typical value.
     - high
     - S4 has 40 emitters at 23 mA into a 7.5 ohm load line. The output match was held to that load when the
       other matches were tuned on the simulator.
     - Rows op1db, the project's vce_peak_transistors (p1db bench at tt, slow and slow_cold) and
       vce_peak_breakdown (breakdown bench at fast_hot), and the model rows vce_peak (every corner) and
       vce_peak_mismatch (30 samples at fast_hot).
   * - R2
     - Drivers sized on 2.5 dB steps sit only 1.3 to 2 dB below compression, so the chain compresses early.
     - high
     - Drivers follow the rule with the compressed gain and the interstage loss counted: 13, 16, 19 and 23 mA.
     - p1db prints each driver's back-off at the chain's P1dB. Project rows driver_backoff_s1 to s3 hold it to
       3 dB at tt and slow.
   * - R3
     - PTAT bias cancels temperature but not the resistor corner, so gain spreads with rppd and the HBT corners.
     - high
     - Series base, feedback and damping resistors are rppd, so gm x R follows the core's rppd. rsil only in
       ballasts.
     - Rows s21_min, s21_max and gain_60g at every corner, and the mismatch rows at tt.
   * - R4
     - One replica instance against four S4 cells spreads the current ratio by about 11% under the kit's
       per-instance area draw.
     - high
     - Each replica is built of one Nx=1 unit for every eight emitters (five for S4), each its own instance
       with its own ballast, to be interleaved with the stage's cells.
     - Rows s21_min_mismatch and s21_max_mismatch at tt, and the model rows vce_peak_mismatch (fast_hot) and
       model_op1db_mismatch (slow), each on 30 samples whose block runs carry the sample's mismatch.
   * - R5
     - With K = 24 the stage's base current moves the ratio with beta by 4.7%.
     - medium
     - K is 7 or 8 and the replica ballast is scaled to the stage's, so the base-current drop cancels.
     - Project rows replica_ratio_s1 to s4 (stage_mu bench) hold the ratio within 3% of its typical value at
       every corner.
   * - R6
     - The bond wire and an undamped on-chip decoupling ring for tens of nanoseconds, so a P1dB level can't
       settle in 2 ns.
     - medium
     - A 20 pF decoupling behind 7.1 ohm at the top level and 5 pF behind 25 ohm in each collector feed.
     - The settle check of the p1db bench (an unsettled level fails the bench) and its unit test, and the kick
       bench.
   * - R7
     - A cap_cmim at 60 GHz without its lead inductance acts 18 to 32% larger, and a 1 pF bypass is past
       self-resonance.
     - high
     - Every match capacitor's lead inductance and plate resistance, from the kit's cap_rfcmim expressions,
       sit in the adjoining line. Bypasses are 250 fF and 500 fF units.
     - A recorded sparam run with cap_rfcmim in place of the match capacitors is not run yet and is listed
       in ``signoff/pending``.
   * - R8
     - The two-port mu of the whole amplifier can't see an oscillation inside the chain.
     - medium
     - Each stage is unconditionally stable on its own (feedback, series base resistors, ballast), and the
       interstage coupling cuts the chain's gain below 40 GHz.
     - Project rows stage_mu_s1 to s4 and kick_decay at every corner.
   * - R9
     - OP1dB falls with the PTAT current when cold, where no binding row looks.
     - medium
     - None in the limits. The stretch row model_op1db prints it at every corner.
     - model_op1db at every corner, and the project's op1db_cold on transistors at slow_cold.
   * - R10
     - Overdrive past P1dB takes the S4 peak Vce above 1.6 V at fast_hot.
     - medium
     - None in the limits. The long input-power sweep on the model records it: at fast_hot and fast the
       model passes 1.6 V 4.6 dB (fast_hot) and 4.75 dB (fast) past its input P1dB, and at the other corners it stays below.
     - ``make records``, outside CI (model records note).
   * - S1
     - The S4 window between OP1dB and breakdown was budgeted at slow. At tt a class-A estimate gives 3.1 dBm
       and mismatch closes the window.
     - high
     - The class-A estimate does not hold for this bias. The replica holds the base voltage, so the stage's
       average current rises with drive, and the p1db bench gives 4.1 dBm at 1.38 V peak Vce at tt. The case
       held at the corners of the first cut (1.7 dBm at slow and 1.71 V at fast_hot), which the trim's output
       stage map and the feed resistor closed.
     - vce_peak_transistors at tt, slow and slow_cold, vce_peak_breakdown at fast_hot, and vce_peak_mismatch on
       the model.
   * - S2
     - A bias core that stays off after the ramp passes the start-up and DC power rows, because the final
       current is leakage.
     - high
     - The start-up bench takes its reference from the operating point at the same corner, fails when the core
       does not conduct there, and fails when the ramp ends more than 5% away from it. Both ramps run at every
       corner.
     - Rows startup and the project's startup_slow.
   * - S3
     - The model's peak Vce is never compared with transistors, so a model reading 1 dB low passes while the
       device exceeds 1.6 V.
     - high
     - The transistor p1db sweep also runs at fast_hot, as the breakdown bench, and is held to 1.6 V. The model
       takes its peak Vce from the output stage's collector record in its own block run (DC and three
       harmonics), and the agreement bench prints the model's peak Vce beside the transistors' at tt and slow.
     - vce_peak_transistors and vce_peak_breakdown, and the agreement bench's vce_peak_error_v (printed, not a
       row).
   * - R11
     - Every collector feed leaned on one ideal rail node. 5 pH of rail between the feeds took S21 from 18.6 to
       10.1 dB.
     - high
     - Each feed has its own series-resonant RF short (five 0.5 pF plates with their cap_rfcmim leads and one
       1 pH via stack), below 0.3 ohm from 57 to 66 GHz at every cap corner. The rail runs as four lines from the
       pad along the chain, 150 um a stage pitch.
     - Project row rail_sensitivity (sparam bench, 10 pH more in every rail segment, at most 0.5 dB), and the
       kick bench.
   * - R12
     - No emitter-return inductance, and extraction adds none. 2.5 pH cost 0.74 dB of S21.
     - high
     - Each stage returns its emitters and replicas through E, and an estimate from the drawn strap and via stack
       (2.1 to 2.5 pH) sits beside the drawn stage in every bench. The stages are drawn as two rows facing the
       ground point to keep it short.
     - Every bench of the whole amplifier and stage_mu carry the estimates, beside the extracted stages.
   * - R13
     - stage_mu biased the stages with ideal PTAT sources and hid a mu of 0.99 at fast_hot.
     - high
     - stage_mu feeds each stage from a second bias core on the same trim pins. The replica-node bypass returns to
       the ground mesh, because a bypass to E let the core's output capacitance short the emitter return and took
       mu below 0.9 near 100 GHz.
     - Project rows stage_mu_s1 to s4 at every corner.
   * - R14
     - The PTAT core ran in moderate inversion with 0.48 V of drain difference, and S4 current moved 14.8% over
       the supply range.
     - high
     - XM1 at IC 0.05 to 0.08, the pair at equal drain-source voltage through a copy of the core resistor, two
       NMOS cascode levels, a cascoded core mirror and a reference that sees the outputs' drain voltage.
     - Project rows supply_sensitivity (supply bench, 3%, with the measured core on its own bond wire) and
       core_branch (startup bench, 0.95 V); the crossing slow_cold_high reads 2.973% (crossings note).
   * - R15
     - The npn13G2 corner alone spans 9.7 dB of S21.
     - high
     - Three-bit trim set at test, 27 C and 1.2 V. The cap corner tilts the band, so the interstage feeds and
       couplings are set so that the band's highest point stays within about 3.4 dB of the searched edge at
       both cap corners (failure notes, The band tilted by the cap corner at fast).
     - Rows s21_min, s21_max, gain_60g at every corner with the code each bench finds.
   * - R16
     - S4's DC current rose 21 to 48% with drive, so compression at fast_hot came late and peaked at 1.706 V.
     - high
     - 300 ohm rsil ballasts with replica ballasts scaled to them, the trim's S4 map, and 2.5 ohm of rsil in
       S4's collector feed behind its RF short. The rise is now 19% at tt and 25% at fast_hot, where the stage
       peaks at 1.50 V.
     - Rows op1db, op1db_cold, vce_peak_transistors, and vce_peak_breakdown, vce_peak_code0 and vce_peak_code1
       (breakdown bench); the p1db bench prints S4's DC current at each level and its rise to P1dB.
   * - R17
     - The drivers gave half the compression at slow while their back-offs read 4 to 5 dB.
     - medium
     - The third stage's load is held well above its gain optimum, so the output stage sets the compression; on
       the extracted stages S3 backs off 6.4 dB at tt.
     - The p1db bench prints each stage's gain drop; project row driver_drop (a third of a dB) at tt and slow.
   * - R18
     - Fixed P1dB levels could fall 4.5 dB apart around a corner's P1dB, and the settle rule took a crest as
       settled.
     - medium
     - A coarse pass finds each corner's own input P1dB, and six levels 1.5 dB apart are centred on it. A level is
       settled when three successive 1 ns windows agree pairwise.
     - Unit tests of the level placement and of a record that rings so that two windows astride a crest agree.
   * - R19
     - The whole amplifier's mu minimum sits at 1 GHz, where it says nothing about the active chain.
     - low
     - The sparam bench also prints mu_active_min, the lowest mu where S21 is above -20 dB.
     - The sparam bench.
   * - R20
     - Scaling every stage current cannot bring a slow part to target.
     - critical
     - The trim scales S1 and S2 over a thermometer-decoded ladder (middle code near half the first cut's current,
       top code four times that) and S3 and S4 over a gentler map. The stabilising networks lose gain below the
       band only (bypassed series base resistors, lighter feedback through large capacitors).
     - Rows s21_min, s21_max and gain_60g at every corner; the one-factor runs in the failure notes (Trim).
   * - R21
     - A 60 GHz trim target left slow without margin.
     - high
     - The search targets the lower of S21 at 57 and 66 GHz.
     - The sparam bench prints S21 at 57, 60 and 66 GHz and the code.
   * - R22
     - A stiff S4 base feed costs typical OP1dB.
     - high
     - The ballast stops at 300 ohm. 600 ohm took the DC rise only from 28.5 to 25.2% and cost 0.38 dB of OP1dB.
     - Row op1db at tt and slow, project rows on peak Vce at fast_hot.
   * - R23
     - At the lowest codes the start-up never released.
     - high
     - The start-up senses two reference fingers that the trim never switches and releases at 8 to 21% of the
       settled current.
     - Project rows startup_off (gate-source voltage in the operating point at codes 0 and 7, fast and slow_cold)
       and startup_off_hot (the same at fast_hot, with the start-up device's source on va),
       the startup benches at the found code and codes 0 and 7, and a planted fault (kill device's gate on ground)
       that this row catches.
   * - R24
     - A trim search inside a deck can run at the corner's temperature unnoticed.
     - medium
     - The search sets 27 C and 1.2 V and steps the codes by alter with no reset between them, then resets and
       applies the code.
     - Project rows search_temp_BENCH and search_vdd_BENCH on every bench.
   * - R25
     - stage4's OUT left the cells on a 2.0 um Metal2 bus, 10 mA of capacity at the pin against about 40 mA, and
       stage2 and stage3 had the same sections.
     - critical
     - Each gain cell's collector rises on its own Metal1 to TopMetal1 stack to a TopMetal2 strap that leaves
       at the block's edge as OUT. The straps are sized for a slow part on code 7 at 85 C and 1.32 V at saturated
       drive (25, 32, 30 and 50 mA in stage1 to stage4).
     - The drawing's current table, which ``make layout`` prints and which fails the drawing when a section is
       short. It holds every cell's cover and stack, the strap at its narrowest and at the pin, and the IB and E
       sections below.
   * - R26
     - The IB feeds (2 mA of Metal1, 2.5 mA of Metal3, 3.6 mA of cuts) and the core's 4 mA output trunks carried
       up to 4.12 mA.
     - high
     - Each replica collector joins a Metal2 and Metal3 strip, a 3 um Metal3 riser and 3 um Metal3 buses, with
       cuts to match, sized for the code-7 IB (4.0, 5.6, 3.8 and 5.4 mA). The core's trunks and supply bars are
       widened to the same currents.
     - As R25, with the bias core's own current table.
   * - R27
     - The emitter ground box sat under the IN spine and over OUT and IB, so no mesh could enter where the
       return estimate entered it.
     - high
     - The emitters of each row join on a Metal2 to Metal5 band that runs to E bars at both edges of the
       block, labelled as the E pins. ``circuits/emitter_return.spice`` holds the drawn path from the bars into the
       mesh, which the drawing estimates and checks.
     - Rows s21_min, s21_max and s11_max at every corner on the new extraction and returns, and the drawing's
       check of the returns.
   * - R28
     - Three of stage4's replica units sat beyond the rows, 1 to 2 K cooler than the cells.
     - medium
     - The replica units sit in the lower row between the two cells (beside the third cell in stage1). The
       drawing prints the mutual heating of cells and replicas, and the failure notes give its effect.
     - The replica_ratio rows of the stages and the project's stage_mu bench, and the failure notes (Drawn core
       that can be built).
   * - R29
     - No fill exclusion over the RF blocks.
     - medium
     - Metal1 to TopMetal2 no-fill shapes cover each stage and its plates. Activ and GatPoly no-fill are left
       out, since Magic then extracts no device under them (failure notes).
     - The drawn blocks' layers, read by each block's DRC and LVS.
   * - T1
     - A slow part a little faster than nominal takes code 5, whose output mirror carried 3.34 mA, and OP1dB at
       slow fell to 2.90 dBm.
     - medium
     - Code 5 carries 3.70 mA.
     - Row op1db_code5 (held bench, slow).
