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
ends at both crossings. At slow_cold_high code 7 gives 17.27 dB at the lower band edge against the 17.9 dB target,
and at fast_hot_low code 0 still gives 19.08 dB.

Runs
----

Both runs were made on commit 2db7c3a, whose circuits and benches are those of f33050f. The CPU time is user plus
system time of the whole command, with two ngspice runs at a time.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Command
     - CPU time
     - Wall time
   * - ``make crossings`` (``signoff run crossings/crossings.toml -j 2``)
     - 919 s
     - 484 s
   * - ``make crossings_rfcmim``
     - 79 s
     - 50 s

Each ngspice run is single-threaded, so its wall time in the run folder is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold_high
     - fast_hot_low
   * - sparam
     - 27 s
     - 27 s
     - 22 s
   * - stage_mu
     - 149 s
     - 127 s
     - 124 s
   * - startup
     - 82 s
     - 91 s
     - 77 s
   * - supply
     - 44 s
     - 103 s
     - 42 s

The supply bench is the bias core's shortest: ``signoff sim crossings/crossings.toml supply --corner tt -j 1``
took 45.6 s of CPU time against 80.4 s for the startup bench. At slow_cold_high one point of its sweep fell back to
a transient operating point (see below), and it took longer than the startup bench there. Both benches are run,
because only the startup bench prints the start-up and headroom rows.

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
     - 17.441
     - 18.443
     - 17.763
   * - S21, highest from 57 to 66 GHz
     - at most 22 dB
     - 18.420
     - 19.220
     - 19.422
   * - S11, highest from 57 to 66 GHz
     - at most -6 dB
     - -12.828
     - -11.068
     - -13.132
   * - mu, lowest from 1 to 120 GHz
     - at least 1
     - 1.00182
     - 1.00182
     - 1.00182
   * - S21 change with 10 pH more in every rail segment
     - at most 0.5 dB
     - 0.0112
     - 0.0295
     - 0.0105
   * - mu where S21 is above -20 dB (printed, no row)
     -
     - 1.0312 at 27.5 GHz
     - 1.0296 at 28 GHz
     - 1.0353 at 27 GHz
   * - Trim code
     -
     - 3
     - 7
     - 0
   * - Rail current at the corner
     -
     - 65.6 mA
     - 116.5 mA
     - 54.6 mA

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
     - 1.1222
     - 1.1120
     - 1.0862
   * - Stage 2 mu
     - at least 1
     - 1.0917
     - 1.0807
     - 1.0405
   * - Stage 3 mu
     - at least 1
     - 1.1054
     - 1.1124
     - 1.0699
   * - Stage 4 mu
     - at least 1
     - 1.0870
     - 1.0839
     - 1.0672
   * - Stage 1 replica ratio error
     - within 3%
     - 0.000%
     - 0.306%
     - -0.269%
   * - Stage 2 replica ratio error
     - within 3%
     - 0.000%
     - 0.352%
     - -0.296%
   * - Stage 3 replica ratio error
     - within 3%
     - 0.000%
     - 0.396%
     - -0.266%
   * - Stage 4 replica ratio error
     - within 3%
     - 0.000%
     - 0.431%
     - -0.298%

The typical ratios were taken from this bench at tt, so the error there is exactly 0.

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
     - 0.680
     - 0.675
     - 0.526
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
     - -0.171
     - -0.253
     - **-0.0797**
   * - Output change from 1.2 V, 1.08 to 1.32 V
     - at most 3%
     - 0.775
     - **5.184**
     - 0.783

Every trim search of the four benches ran at 27 C and 1.2 V at every corner, as its rows require.

Misses
------

Two rows were missed, both in the bias core. The first is mended; the second is not yet.

Start-up device at 85 C
   The start-up device's gate sat only 80 mV below its source at fast_hot_low. The project's own fast_hot corner
   (ff at 85 C, 1.32 V and bcs passives) gave -0.0808 V on the same commit, so the figure was set by the
   transistors and the temperature, not by the supply or the passives: its source was vn, XM1's gate, which sits
   near 80 mV at 85 C. The project's configuration judged this row only at fast and slow_cold, so no corner at 85
   C held it; it now also holds it at fast_hot (row startup_off_hot). The start-up device's source moved to va,
   one core-resistor drop above vn, which equals vn while the core carries no current. With the extracted blocks,
   ``signoff sim crossings/crossings.toml startup`` then read -0.152 V at fast_hot_low (-0.303 V at the lower of
   the other two corners), with the start-up within 0.665 us and the core branch at 0.944 V at slow_cold_high.

Output mirrors at the low end of the supply
   At slow_cold_high the bench sweeps the supply from 1.08 to 1.32 V on code 7, the highest current. The second
   output falls 5.18% and the first 4.06% at 1.08 V. At that point VCC is 1.036 V and the output mirrors have 0.104
   to 0.125 V across them, below the 0.12 V of the headroom row. That row reads 0.360 V here because the startup
   bench measures it at the corner's own supply, 1.32 V. The cold replicas on wcs HBTs, the bcs resistors and the
   top trim code likely raise the mirrors' load voltage and current at once, which no corner of the project
   combines.

   The supply bench feeds the amplifier and the stage fixture from one bond wire, so its VCC drops 44 mV at 1.08 V,
   about twice what the amplifier alone would draw through it (116 mA at 1.32 V). The amplifier alone would sit
   about halfway between the bench's 1.08 V and 1.12 V points, where the errors are 5.18% and 1.63%, so part of
   this miss belongs to the bench.

   The third point of the sweep (1.16 V) converged only by ngspice's transient fallback. A fresh operating point at
   each of the seven supplies, from the same deck, gave the same four currents to four digits and a conducting core
   (0.050 V on the core resistor), so the sweep is trusted.

cap_rfcmim in the matches
-------------------------

``make crossings_rfcmim`` writes copies of the five match files into ``build/crossings/rfcmim`` with every cap_cmim
replaced by a cap_rfcmim of the same w and l, its substrate terminal on the match's GND. The RF-short plates are
given a feed as wide as the kit allows (w less 1.2 um), since their lead lines are drawn for a plate fed across its
width. The other plates keep the kit's 2 um feed. It then runs the sparam bench with ``-D
matches=build/crossings/rfcmim``, and the copies replace the decks' own matches because ngspice keeps the first
definition of a subcircuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold_high
     - fast_hot_low
   * - S21, lowest from 57 to 66 GHz
     - at least 15 dB
     - 17.710
     - 17.837
     - 16.597
   * - S21, highest from 57 to 66 GHz
     - at most 22 dB
     - 21.736
     - 20.834
     - 21.198
   * - S11, highest from 57 to 66 GHz
     - at most -6 dB
     - -7.005
     - -6.805
     - -7.744
   * - mu, lowest from 1 to 120 GHz
     - at least 1
     - 1.00182
     - 1.00182
     - 1.00182
   * - S21 change with 10 pH more in every rail segment
     - at most 0.5 dB
     - 0.0226
     - 0.0201
     - 0.0257
   * - S21 at 57, 60 and 66 GHz (printed, no row)
     -
     - 21.74, 20.73, 17.71
     - 20.83, 20.27, 17.84
     - 21.20, 19.92, 16.60
   * - mu where S21 is above -20 dB (printed, no row)
     -
     - 1.0284 at 26 GHz
     - 1.0269 at 26.5 GHz
     - 1.2343 at 33.5 GHz
   * - Trim code
     -
     - 5
     - 7
     - 2

Every row is met, but S21 now falls by 3.0 to 4.6 dB from 57 to 66 GHz, where with cap_cmim the whole band spans
0.8 to 1.7 dB. S11 comes within 0.8 dB of its limit. The trim search aims the lower band edge at 17.9 dB, so it
moves two codes up at tt and fast_hot_low to make up for the falling top of the band.

The likely cause is that the variant counts each lead twice. The line beside every match capacitor already holds
its lead inductance and plate resistance, and cap_rfcmim brings its own. A single plate was simulated both ways
from 57 to 66 GHz at the typical cap corner (cap_rfcmim alone against cap_cmim behind its lead line):

.. list-table::
   :header-rows: 1

   * - Plate
     - Lead line in the schematic
     - cap_rfcmim's extra inductance
   * - 18 um RF-short plate, feed 16.8 um
     - 9.05 pH, 0.14 ohm
     - 0.01 to 0.05 pH
   * - 14.66 um coupling plate of match_12, feed 2 um
     - 11.6 pH, 0.59 ohm
     - 3.97 to 4.00 pH
   * - 9.11 um series plate of match_out, feed 2 um
     - 9.2 pH, 0.56 ohm
     - 3.84 to 3.87 pH

So the RF-short leads agree with the kit's model, and in the variant each RF short carries about 9 pH more than
drawn. The coupling plates' leads are about 4 pH short of the kit's model with a 2 um feed. The kit's subcircuit
puts the feed inductance on the bottom plate as well, and the lines hold it once. With the wide feed of the
RF-short plates that second term is small. In the variant the coupling plates carry their whole lead twice. A run
with the leads taken out of the lines would tell the two effects apart, and has not been made.

Against the project's corners
-----------------------------

``signoff sim signoff/copper_band.toml startup stage_mu --corner slow,fast,fast_hot -j 2`` on the same commit
(613 s of CPU time) was run to compare.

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
