copper-band datasheet
=====================

copper-band is a 57 to 66 GHz medium power amplifier for the wireless video link of a head-mounted display, on
IHP SG13G2. Four common-emitter npn13G2 stages, sized by backward staging, are matched by lumped networks and
biased from one weak-inversion PTAT core through npn replicas, so the stages' transconductance holds over
temperature. The amplifier runs from one 1.2 V rail (1.08 to 1.32 V) over -20 to 85 C and delivers at least 3 dBm
of output P1dB into 50 ohm. A three-bit code on static pins, chosen once at test, takes out the spread of the
npn13G2 process corner.

The stages and the bias core are drawn from the kit's cells and PCells and extracted by Magic. The matches, the
rail and the emitter returns stay schematic line models, since the kit has no inductor model. Every figure of
the amplifier below is taken on the extracted core between those line models, unless it is marked as the model's.

Block diagram
-------------

::

            VCC --+-----------+-----------+-----------+--------------+
                  | feed      | feed      | feed      | feed         |
  RFIN - M_IN - [S1] - M_12 - [S2] - M_23 - [S3] - M_34 - [S4] - M_OUT - RFOUT
                  ^ IB1       ^ IB2       ^ IB3       ^ IB4
                  +-----------+---- BIAS_CORE --------+   (PTAT, start-up, trim, PMOS mirrors)
                                      ^ TRIM0..TRIM2

.. list-table:: Stages
   :header-rows: 1

   * - Stage
     - Devices
     - Replica units
     - Idle current at tt, code 3
   * - S1
     - 3 x npn13G2, Nx=8
     - 3
     - 6.3 mA
   * - S2
     - 4 x npn13G2, Nx=7
     - 4
     - 7.6 mA
   * - S3
     - 4 x npn13G2, Nx=8
     - 4
     - 19.1 mA
   * - S4
     - 4 x npn13G2, Nx=10
     - 5
     - 24.9 mA, into a load line near 8 ohm

The currents are those that the dc bench printed at tt on code 3 in a ``signoff sim`` run of the extracted
view (build/t_dc), with 7.8 mA more in the bias core and the replicas and 78.8 mW from the rail.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - RFIN
     - RF input
     - 50 ohm, DC-blocked
   * - RFOUT
     - RF output
     - 50 ohm, DC-blocked
   * - VCC
     - supply
     - 1.08 to 1.32 V, through the package's bond wire (1 nH and 0.2 ohm in every bench)
   * - GND
     - ground
     - ground mesh of the stages' emitter returns and the RF shorts
   * - TRIM0, TRIM1, TRIM2
     - static CMOS inputs
     - trim code = 4 TRIM2 + 2 TRIM1 + TRIM0, strapped to VCC or GND, for example by a fuse bank on the same rail

Trim at test
------------

The code switches thermometer segments of the bias core's output mirrors. The first two stages move steeply with
the code and the last two gently, so a slow part takes most of its missing gain from the drivers while its output
stage keeps its current, and a fast part's output stage runs less current, where breakdown binds. At test the
part is measured at 27 C and 1.2 V on each code, and the code that brings the lower of S21 at 57 and 66 GHz
nearest 17.9 dB is written. The code is then kept at every temperature and supply. Every bench of the sign-off
picks its code the same way, at 27 C and 1.2 V on its own process corner and mismatch sample, before it runs at
its corner.

The untrimmed spread is that of code 3 at every corner. In the sparam runs of ``make touchstone`` (build/touchstone)
S21 from 57 to 66 GHz on code 3 spans:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 on code 3
     - Code found
     - S21 on that code
   * - tt
     - 17.53 to 18.91 dB
     - 3
     - 17.53 to 18.91 dB
   * - slow
     - 11.89 to 14.37 dB
     - 6
     - 16.25 to 18.83 dB
   * - fast
     - 21.09 to 22.89 dB
     - 1
     - 18.48 to 20.66 dB
   * - slow_cold
     - 13.96 to 16.44 dB
     - 6
     - 18.43 to 20.96 dB
   * - fast_hot
     - 19.32 to 21.13 dB
     - 1
     - 16.76 to 18.95 dB

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process (MOS, resistors, capacitors, HBT)
     - Supply
     - Temperature
   * - tt
     - typical
     - 1.2 V
     - 27 C
   * - slow
     - ss, wcs
     - 1.08 V
     - 85 C
   * - fast
     - ff, bcs
     - 1.32 V
     - -20 C
   * - slow_cold
     - ss, wcs
     - 1.08 V
     - -20 C
   * - fast_hot
     - ff, bcs
     - 1.32 V
     - 85 C

Mismatch runs use 30 fixed-seed samples of the kit's statistical models: at tt for S21, at fast_hot for the
model's peak Vce and at slow for the model's OP1dB.

Specification
-------------

The table below holds every row of the specification's limits and of the project's own rows, with its worst
figure over the corners and samples where it runs. It is generated from the sign-off run named in its caption.
"Extracted core, schematic matches" means the transistor benches on the drawn and extracted stages and bias
core; "model" means the Verilog-A model, whose parameters come from block runs at the same corner, code and
sample. Rows marked stretch are printed and gate nothing. The replica ratio rows are missed at slow and fast,
by up to 3.2 percentage points, and stand in ``signoff/pending`` after three attempts (failure notes, Replica
ratio).

.. include:: datasheet_rows.rst

Main curves
-----------

S21 and S11 of the whole amplifier on each corner's code, from the Touchstone views in ``doc/touchstone``
(``make touchstone``):

.. image:: sparam_corners.png

Output power and power-added efficiency against the available input power at tt and slow, from the transistor
p1db bench (the run is named in the figure):

.. image:: p1db_corners.png

Output power, gain, PAE and the output stage's peak Vce against drive at every corner, on the model, from 30 dB
below to 5 dB past the input P1dB (``make records``, note Model records). At fast_hot and fast the peak Vce
passes 1.6 V 4.6 and 4.75 dB past the input P1dB, and stays below it up to P1dB at every corner:

.. image:: records_sweep.png

Third-order intermodulation of two tones 10 and 100 MHz apart at 60 GHz, on the model at tt and slow:

.. image:: records_two_tone.png

The drawn core (``make layout_views``):

.. image:: stage4_layout.png

.. image:: bias_core_layout.png

Behavioural model
-----------------

``model/copper_band.va`` (module ``copper_band_model``, pins rfin, rfout, vcc and vce) is the view a transmitter is
simulated with. It compiles with OpenVAF (``make model``) and runs in ngspice as an OSDI device. The input is
50 ohm. The input is brought to baseband around a 60 GHz carrier through three real poles at 3.2 GHz, amplified
by S21 at 60 GHz (magnitude and angle), compressed by a Rapp curve on the output amplitude, and brought back up
into a 50 ohm output. The rail draws its idle current plus terms in the square and fourth power of the output
amplitude, and vce carries the output stage's collector waveform, its DC and first three harmonics, whose
maximum is the peak Vce.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - gain_db, phase_deg
     - S21 at 60 GHz
     - an ac run of the whole amplifier after its trim search
   * - asat, smooth
     - Rapp saturation amplitude into 50 ohm and smoothness p
     - a run of the output stage driven by the third stage (below)
   * - idle, rise1, rise2
     - rail current against output amplitude
     - the same run, with its operating point at zero drive
   * - vq, drop1, drop2
     - collector DC against output amplitude
     - the same run
   * - h1 to h3 (magnitude and angle)
     - collector harmonics over powers of the output phasor
     - the same run, at the output stage's 1 dB point

The block run puts the extracted output stage between its matches, driven by the extracted third stage through
the second stage's match from 50 ohm, with the bias core on the same trim pins, the first two stages as its
other loads, and the rail, its damping and the bond wire as in the amplifier. One transient steps the drive
through three levels 3 dB apart, each held 1.5 ns and read over its last 0.3 ns. Where they do not bracket the
stage's 1 dB point, a further run of three levels continues above the top level or below the bottom one, at
most twice. The Rapp curve's 1 dB point is
placed on the record's, and its smoothness is fitted by least squares on the other levels. The model bench then
runs the model at a small-signal level and seven levels around its own input P1dB, and reads OP1dB and the peak
Vce at the 1 dB drive as the transistor bench does. The model's parameters therefore track the corner, the code
and the mismatch sample of the run they are made in.

The agreement bench runs the model and the six-level transistor P1dB on one trim search at tt and slow, and
prints the magnitude of their OP1dB difference (row model_agreement) and the two peak Vce figures.
