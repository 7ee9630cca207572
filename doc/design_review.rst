Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the kit's model
parameters. A second review of the revised plan added three cases (S1 to S3). Each row below gives the failing
case, its severity, what the design does about it, and the check that covers it. Where a check is pending, its
row in ``signoff/pending`` says why.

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
     - Rows op1db and the project's vce_peak_transistors (p1db bench at tt, slow and fast_hot). Model rows
       vce_peak and vce_peak_mismatch are pending with the model.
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
     - Rows s21_min_mismatch and s21_max_mismatch now. vce_peak_mismatch and model_op1db_mismatch are
       pending with the model.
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
     - None in the limits. The stretch row model_op1db prints it at every corner once the model exists.
     - model_op1db, pending with the model.
   * - R10
     - Overdrive past P1dB takes the S4 peak Vce above 1.6 V at fast_hot.
     - medium
     - None in the limits. The long input-power sweep on the model records it.
     - Pending with the model.
   * - S1
     - The S4 window between OP1dB and breakdown was budgeted at slow. At tt a class-A estimate gives 3.1 dBm
       and mismatch closes the window.
     - high
     - The class-A estimate does not hold for this bias. The replica holds the base voltage, so the stage's
       average current rises with drive, and the p1db bench gives 4.1 dBm at 1.38 V peak Vce at tt. The case
       holds at the corners, though: 1.7 dBm at slow and 1.71 V at fast_hot, both pending. The mismatch part
       stands until the model runs its samples at fast_hot.
     - vce_peak_transistors at tt, slow and fast_hot now. vce_peak_mismatch pending with the model.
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
     - The transistor p1db bench also runs at fast_hot and is held to 1.6 V. The model must take its peak Vce
       from the S4 block simulation's collector waveform.
     - vce_peak_transistors now. The model rule stands with the model's pending row.
