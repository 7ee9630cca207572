Crossings
=========

The specification's corners pair slow transistors with the low supply and fast transistors with the high supply,
and move the resistors, capacitors and HBTs with the transistors. The ranges allow the opposite pairings too.
Before the corners close, each block's shortest bench is run once at those crossings, outside CI, and the sparam
bench is run once more with the kit's cap_rfcmim in place of every match capacitor.

Corners
-------

MOS devices follow the process, and the passives take the corner opposite to the HBT.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - Resistors
     - Capacitors
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - typical
     - typical
     - 1.2 V
     - 27 C
   * - slow_cold_high
     - ss
     - wcs
     - bcs
     - bcs
     - 1.32 V
     - -20 C
   * - fast_hot_low
     - ff
     - bcs
     - wcs
     - wcs
     - 1.08 V
     - 85 C

The configuration sits in ``crossings/crossings.toml``, outside ``signoff/``, so CI never runs it. It holds the same
cells as the project's configuration and runs the existing decks. Its rows restate the limits of the specification
and of the project for every figure that these benches print.

Every bench picks its trim code as the test would, at 27 C and 1.2 V on the corner's models. The trim reaches its
ends at both crossings. At slow_cold_high code 7 gives 18.12 dB at the lower band edge against the 17.9 dB target,
and at fast_hot_low code 0 still gives 18.51 dB.

Runs
----

The runs below were made on commit e3d3d63, whose benches simulate the extracted stages and bias core. ``make
crossings`` (``signoff run crossings/crossings.toml -j 2``, after ``make extract``) took 6 min 11 s of wall time and
10 min 7 s of user and system CPU time, and signed off every row (SIGNOFF PASS); ``make crossings_rfcmim`` is timed
in its own section. The earlier runs on
the schematics (commit 2db7c3a) took 484 and 50 s of wall time.

On those schematics the supply bench was the bias core's shortest: ``signoff sim crossings/crossings.toml supply
--corner tt -j 1`` took 45.6 s of CPU time against 80.4 s for the startup bench. Both benches are run, because only
the startup bench prints the start-up and headroom rows.

Amplifier
---------

From ``make crossings``, sparam bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold_high
     - fast_hot_low
   * - S21, lowest from 57 to 66 GHz
     - at least 15 dB
     - 17.529
     - 19.259
     - 17.210
   * - S21, highest from 57 to 66 GHz
     - at most 22 dB
     - 18.913
     - 20.560
     - 19.411
   * - S11, highest from 57 to 66 GHz
     - at most -6 dB
     - -11.898
     - -12.367
     - -12.420
   * - mu, lowest from 1 to 120 GHz
     - at least 1
     - 1.00182
     - 1.00182
     - 1.00182
   * - S21 change with 10 pH more in every rail segment
     - at most 0.5 dB
     - 0.0176
     - 0.0460
     - 0.0145
   * - mu where S21 is above -20 dB (printed, no row)
     -
     - 1.4107 at 39.5 GHz
     - 1.2254 at 39 GHz
     - 1.5730 at 50 GHz
   * - Trim code
     -
     - 3
     - 7
     - 0
   * - Rail current at the corner
     -
     - 65.7 mA
     - 116.5 mA
     - 54.7 mA

Stages
------

From ``make crossings``, stage_mu bench. The replica ratio is compared with the typical ratio on the code found.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold_high
     - fast_hot_low
   * - Stage 1 mu
     - at least 1
     - 1.1257
     - 1.1156
     - 1.0958
   * - Stage 2 mu
     - at least 1
     - 1.1041
     - 1.0839
     - 1.0546
   * - Stage 3 mu
     - at least 1
     - 1.1087
     - 1.1149
     - 1.0835
   * - Stage 4 mu
     - at least 1
     - 1.0898
     - 1.0849
     - 1.0790
   * - Stage 1 replica ratio error
     - within 3%
     - 0.138%
     - 0.631%
     - -0.177%
   * - Stage 2 replica ratio error
     - within 3%
     - 0.139%
     - 0.657%
     - -0.204%
   * - Stage 3 replica ratio error
     - within 3%
     - 0.178%
     - 0.712%
     - -0.123%
   * - Stage 4 replica ratio error
     - within 3%
     - 0.175%
     - 0.733%
     - -0.159%

The typical ratios were taken from this bench at tt on the schematics, with the fixture on the amplifier's bond
wire, so the error at tt is 0.14 to 0.18% here.

Bias core
---------

From ``make crossings``, startup and supply benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold_high
     - fast_hot_low
   * - Start-up to 95%, 100 ns ramp, worst code
     - at most 1 us
     - 0.665
     - 0.661
     - 0.581
   * - Output mirror source-drain voltage, lowest
     - at least 0.12 V
     - 0.324
     - 0.360
     - 0.277
   * - Core branch voltage
     - at most 0.95 V
     - 0.835
     - 0.944
     - 0.715
   * - Start-up device Vgs, higher of codes 0 and 7
     - at most -0.1 V
     - -0.231
     - -0.303
     - -0.152
   * - Output change from 1.2 V, 1.08 to 1.32 V
     - at most 3%
     - 0.680
     - 2.973
     - 0.778

Every trim search of the four benches ran at 27 C and 1.2 V at every corner, as its rows require.

Misses
------

Two rows were missed on the schematics, both in the bias core. Both are met now, the second only just.

Start-up device at 85 C
   The start-up device's gate sat only 80 mV below its source at fast_hot_low. The project's own fast_hot corner
   (ff at 85 C, 1.32 V and bcs passives) gave -0.0808 V on commit 2db7c3a, so the figure was set by the
   transistors and the temperature, not by the supply or the passives: its source was vn, XM1's gate, which sits
   near 80 mV at 85 C. The project's configuration judged this row only at fast and slow_cold, so no corner at 85
   C held it; it now also holds it at fast_hot (row startup_off_hot). The start-up device's source moved to va,
   one core-resistor drop above vn, which equals vn while the core carries no current. With the extracted blocks,
   ``signoff sim crossings/crossings.toml startup`` then read -0.152 V at fast_hot_low (-0.303 V at the lower of
   the other two corners), with the start-up within 0.665 us and the core branch at 0.944 V at slow_cold_high.

Output mirrors at the low end of the supply
   At slow_cold_high the bench sweeps the supply from 1.08 to 1.32 V on code 7, the highest current. On the
   schematics of 2db7c3a the second output fell 5.18% and the first 4.06% at 1.08 V. At that point VCC was 1.036 V
   and the output mirrors had 0.104 to 0.125 V across them, below the 0.12 V of the headroom row. That row reads
   0.360 V here because the startup bench measures it at the corner's own supply, 1.32 V. The cold replicas on wcs
   HBTs, the bcs resistors and the top trim code raise the mirrors' load voltage and current at once, which no
   corner of the project combines. On the extracted view of c889bce the bench read 5.188%.

   The supply bench fed the amplifier and the stage fixture from one bond wire, so its VCC dropped 44 mV at 1.08 V,
   twice what one part draws through it. The bench now gives each its own bond wire from the same source, as a
   product's core sees only its own part's current, and reads 2.973% at slow_cold_high (2.333% for the first
   output), 0.027% inside the row, on e3d3d63. The stage_mu bench had the same fault and has the same fix.

   The third point of the sweep (1.16 V) converged only by ngspice's transient fallback on the schematics of
   2db7c3a. A fresh operating point at each of the seven supplies, from the same deck, gave the same four currents
   to four digits and a conducting core (0.050 V on the core resistor), so the sweep is trusted.

cap_rfcmim in the matches
-------------------------

``make crossings_rfcmim`` writes copies of the five match files into ``build/crossings/rfcmim`` with every cap_cmim
replaced by a cap_rfcmim of the same w and l, its substrate terminal on the match's GND. The RF-short plates and
the series and coupling plates are given a feed as wide as the kit allows (w less 1.2 um), since their lead lines
are drawn for a plate fed across its width; the damping plates keep the kit's 2 um feed. The line that carries a
plate's lead in the schematic, the one line alone with the plate on an inner node, gives up the kit's lead
inductance and plate resistance, which cap_rfcmim now brings itself. It then runs the sparam bench with ``-D
matches=build/crossings/rfcmim``, and the copies replace the decks' own matches because ngspice keeps the first
definition of a subcircuit.

The run below was made on commit c889bce with ``copperband/rfcmim.py`` as ff3a301 commits it (2 min 22 s of wall time
and 2 min 43 s of CPU time, with the extraction).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold_high
     - fast_hot_low
   * - S21, lowest from 57 to 66 GHz
     - at least 15 dB
     - 17.728
     - 19.488
     - 17.353
   * - S21, highest from 57 to 66 GHz
     - at most 22 dB
     - 19.122
     - 20.824
     - 19.588
   * - S11, highest from 57 to 66 GHz
     - at most -6 dB
     - -12.754
     - -13.080
     - -13.463
   * - mu, lowest from 1 to 120 GHz
     - at least 1
     - 1.00182
     - 1.00182
     - 1.00182
   * - S21 change with 10 pH more in every rail segment
     - at most 0.5 dB
     - 0.0166
     - 0.0451
     - 0.0141
   * - S21 at 57, 60 and 66 GHz (printed, no row)
     -
     - 18.53, 19.12, 17.73
     - 19.49, 20.62, 20.33
     - 19.37, 19.49, 17.35
   * - mu where S21 is above -20 dB (printed, no row)
     -
     - 1.4444 at 39.5 GHz
     - 1.2195 at 38.5 GHz
     - 1.5871 at 49.5 GHz
   * - Trim code
     -
     - 3
     - 7
     - 0

Every row is met, on the same codes as with cap_cmim and its lead lines, and the band lies within 0.2 to 0.3 dB of
those runs (for example 17.728 to 19.122 dB at tt against 17.529 to 18.913 dB).

Before the leads were given up, the variant counted every lead twice: the line beside each plate already held it,
and cap_rfcmim brought its own. On the same commit that run read 22.611, 22.149 and 22.833 dB as the band's highest
point at tt, slow_cold_high and fast_hot_low, missing s21_max, with S21 falling 4.6 to 5.8 dB from 57 to 66 GHz
and the trim moved to codes 5, 7 and 3. An earlier check on the schematics of 2db7c3a, a single plate simulated
both ways from 57 to 66 GHz at the typical cap corner, had found that an 18 um RF-short plate fed across its width
brings 0.01 to 0.05 pH more than its 9.05 pH lead line, so the RF-short leads agree with the kit's model.

Against the project's corners
-----------------------------

``signoff sim signoff/copper_band.toml startup stage_mu --corner slow,fast,fast_hot -j 2`` on commit 2db7c3a, on
the schematics (613 s of CPU time), was run to compare. On the extracted view of c889bce the start-up device's
Vgs reads -0.242, -0.213 and -0.154 V there (CI run of c889bce).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
     - fast_hot
   * - Start-up device Vgs
     - at most -0.1 V
     - -0.172
     - -0.160
     - -0.0808
   * - Replica ratio error, stages 1 to 4
     - within 3%
     - -4.65, -4.50, -5.16, -5.53%
     - 3.08, 3.07, 5.69, 5.94%
     - 3.01, 3.03, 4.11, 4.06%

The replica ratio error reaches 5.9% at the project's corners but stays within 0.43% at both crossings, where the
resistor corner is opposite to the HBT corner. It follows the resistor and HBT corners more than the temperature,
since fast (-20 C) and fast_hot (85 C) are both high and slow_cold_high (-20 C) and fast_hot_low (85 C) are both
small.
