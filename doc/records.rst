Model records
=============

The behavioural model of the amplifier (module copper_band_model) is cheap enough to run far past P1dB and with two
tones down to 10 MHz apart, which the transistor benches can't afford. We keep these runs outside CI as records of
what the model says at each corner. They answer the design review's case R10, overdrive past P1dB at fast_hot, and
give the two-tone figures that no row of the limits asks for yet.

Runs
----

The records come from one command on the model cards of a ``signoff sim`` run of the model bench::

   python -m copperband.records build/t_model5 doc/records
   python doc/records_plots.py doc/records

The cards in ``build/t_model5`` were made by ``signoff sim signoff/copper_band.toml model --corner
tt,fast_hot,slow_cold,slow,fast -j 5 --samples 0 --out build/t_model5``, with the model bench as committed
beside this note. The
tables ``doc/records/sweep.csv`` and ``doc/records/two_tone.csv`` and both plots are generated, and each names the
command and the cards' folder in its first line or footnote. ``make records`` reruns the whole chain on fresh cards
in ``build/records/model``.

The command reads every corner's card and the corner header's supply, and stops if either is missing. At most two
ngspice jobs run at once, each on one thread. The whole run took 50 s of wall time, 69 s of user and 18 s of system
CPU time.

.. list-table::
   :header-rows: 1

   * - Part
     - ngspice runs
     - ngspice CPU
     - Python CPU
     - Wall time
   * - Power sweeps, five corners
     - 360
     - 18.2 s
     - 4.2 s
     - 13 s
   * - Two tones 10 MHz apart, tt and slow
     - 20
     - 40.7 s
     - 15.3 s
     - 33 s
   * - Two tones 100 MHz apart, tt and slow
     - 20
     - 4.6 s
     - 1.2 s
     - 3 s

A 10 MHz level runs 101 ns at 0.5 ps steps and costs about 2 s of ngspice CPU. Most of the Python time goes into
reading its 15 MB record, which is deleted once measured.

Power sweeps
------------

Each corner is swept in 0.5 dB steps from 30 dB below to 5 dB past the input P1dB of the card's Rapp curve, which
is the model's only compression. Every level is its own 2 ns run, read over the last 0.5 ns as the model bench
reads it. The sweep's own input P1dB must come within 0.1 dB of the card's, and it does at every corner (0.03 dB
at most, at fast).

* Pout and gain take the source's available power as the input, since the model's input is 50 ohm.
* PAE uses the model's rail current at the corner's supply (1.2 V at tt, 1.08 V at slow and slow_cold, 1.32 V at
  fast and fast_hot).
* Peak Vce is the maximum of v(vce), the output stage's collector waveform, over the read window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB
     - Gain
     - OP1dB
     - Psat in the sweep
     - Peak PAE
     - Peak Vce at P1dB
     - Peak Vce at the top
     - First past 1.6 V
   * - tt
     - -13.71 dBm
     - 18.89 dB
     - 4.18 dBm
     - 7.71 dBm
     - 5.60 %
     - 1.300 V
     - 1.407 V at -8.5 dBm
     - never
   * - slow
     - -12.36 dBm
     - 18.54 dB
     - 5.17 dBm
     - 8.32 dBm
     - 5.75 %
     - 1.146 V
     - 1.219 V at -7.0 dBm
     - never
   * - fast
     - -16.48 dBm
     - 20.27 dB
     - 2.79 dBm
     - 6.60 dBm
     - 4.63 %
     - 1.465 V
     - 1.608 V at -11.5 dBm
     - -11.73 dBm in, 6.44 dBm out
   * - slow_cold
     - -16.09 dBm
     - 20.68 dB
     - 3.58 dBm
     - 7.12 dBm
     - 5.49 %
     - 1.164 V
     - 1.243 V at -11.0 dBm
     - never
   * - fast_hot
     - -12.68 dBm
     - 18.54 dB
     - 4.87 dBm
     - 8.17 dBm
     - 5.03 %
     - 1.479 V
     - 1.614 V at -7.5 dBm
     - -8.05 dBm in, 7.89 dBm out

The sweep stops 5 dB past P1dB, so Psat and peak PAE are the figures at its top level and lie below the model
bench's, whose highest level sits 8 dB past P1dB.

.. figure:: records_sweep.png

   Pout, gain, PAE and peak Vce of the model against available input power, one line per corner, with fast_hot
   drawn thick. Made by the command above on the cards of ``build/t_model5``.

Overdrive at the fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At P1dB every corner keeps the peak Vce under 1.6 V, with 0.12 V to spare at fast_hot. Past P1dB the model fails
the 1.6 V limit at two corners:

* At fast_hot the peak Vce exceeds 1.6 V at -8.05 dBm of drive, 4.63 dB past the input P1dB, with 7.89 dBm out.
  It reaches 1.614 V at the top of the sweep.
* At fast the same happens at -11.73 dBm, 4.75 dB past the input P1dB, with 6.44 dBm out.

The model's collector harmonics are fitted at the output stage's 1 dB point, so past it the model reads the peak
low against the transistors. On the cards of an earlier run with four stage levels (build/t_model4), whose
output-stage records reach 7.6 dBm out at fast and 7.25 dBm out at fast_hot, the transistors passed 1.6 V about
0.17 dB (fast) and 0.3 dB (fast_hot) of output power before the model did. Corrected by that much, both fast
corners reach 1.6 V about 4 dB past the input P1dB. The amplifier must not be driven that far at the fast corners,
and the model's crossings should be read as a little late.

Two tones
---------

Two equal tones sit at 60 GHz plus and minus half the spacing, each with its available power set against the
corner's input P1dB from the sweep, from 25 dB below to 1 dB past it. Each level runs 1 ns for the model's
envelope filter (three poles of 50 ps) and then exactly one envelope period (100 ns at 10 MHz, 10 ns at 100 MHz).
The tones and the third-order products are projected over that period, and IM3 is the larger product against the
tones' mean output.

* OIP3 is drawn from the three lowest levels (25 to 19 dB below P1dB), with the tone line at a slope of one and the
  products at three.
* The run also works out IM3 from the card's AM-AM curve on the two-tone envelope alone, and stops if the model
  differs from it by more than 0.1 dB. It differed by 0.01 dB at most.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spacing
     - IM3, each tone 10 dB below input P1dB
     - IM3 slope at the lowest levels
     - OIP3
   * - tt
     - 10 MHz
     - -38.21 dBc at -23.71 dBm
     - 1.97 dB/dB
     - 13.91 dBm
   * - tt
     - 100 MHz
     - -38.22 dBc at -23.71 dBm
     - 1.97 dB/dB
     - 13.91 dBm
   * - slow
     - 10 MHz
     - -39.08 dBc at -22.36 dBm
     - 2.44 dB/dB
     - 18.17 dBm
   * - slow
     - 100 MHz
     - -39.09 dBc at -22.36 dBm
     - 2.44 dB/dB
     - 18.17 dBm

.. figure:: records_two_tone.png

   IM3 of the model against the available power of each tone, at tt and slow, 10 MHz and 100 MHz apart. Made by
   the command above on the cards of ``build/t_model5``.

The two spacings agree within 0.01 dB. This only says that the model has no memory below a few GHz, since its
envelope filter is its only dynamics. The amplifier's bias network and rail decoupling can add memory at these
spacings that the model does not hold.

Note that IM3 does not rise at 2 dB per dB at low drive. A Rapp curve of smoothness p compresses as the 2p-th power
of the envelope, so IM3 rises at about 2p dB per dB. The intercept therefore moves with the levels it is drawn
from. The OIP3 in the table holds only for tones 19 to 25 dB below P1dB, and the backed-off IM3 values are the
better figures to quote.
