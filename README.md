# copper-band

copper-band is a 57 to 66 GHz four-stage medium power amplifier on IHP SG13G2, for the wireless video link of a
head-mounted display. It runs from one 1.2 V rail (1.08 to 1.32 V) over -20 to 85 C and is specified for at least
3 dBm output P1dB into 50 ohm. Each stage is a common-emitter npn13G2 array sized by backward staging, biased from
one PTAT core through an npn replica, with lumped matching networks between the stages. Three static pins
(TRIM0 to TRIM2) set a process trim code at test.

```
          VCC ──┬───────────┬───────────┬───────────┬──────────────┐
                │ feed      │ feed      │ feed      │ feed         │
RFIN ─ M_IN ─ [S1] ─ M_12 ─ [S2] ─ M_23 ─ [S3] ─ M_34 ─ [S4] ─ M_OUT ─ RFOUT
                ▲ IB1       ▲ IB2       ▲ IB3       ▲ IB4
                └───────────┴─── BIAS_CORE ─────────┘   (PTAT, start-up, PMOS mirrors)
```

## Results

The table is `spec/table.md` of the CI run of d7ffe10 (`bash .ci/run` in a clean clone, empty HOME, 26 min 1.2 s of
wall time and 10,299 s of CPU, user and system, on 8 cores, within the 30 minutes and 11,500 s of the architecture's
sign-off cost), as signoff printed it. Every transistor figure comes from the extracted view: the four stages and
the bias core as drawn, extracted by Magic and reduced by `layout/reduce.py`, between the line models of the
matches, the rail and the emitter returns. The model's figures come from the Verilog-A model, whose parameters each
run takes from block runs on that extracted view at the same corner, code and mismatch sample (*Datasheet*,
Behavioural model). The verdict was SIGNOFF OPEN. The replica ratio rows are missed after three attempts, and OP1dB
at slow_cold (2.76 dBm, project row op1db_cold) is missed on the redrawn stages after three attempts. Both stand in
`signoff/pending`, and every other row is met at every corner and sample where it runs. The model's OP1dB at
slow_cold (2.89 dBm) misses 3 dBm on a stretch row, which the specification does not bind there. The back-offs of
the drivers are lower bounds, since none compresses within the sweep. Both planted circuit faults were caught (the
start-up row, and the model's peak Vce), and the layout fault by lvs in stage4's configuration. The rows of
saturated output power and peak PAE (psat and pae_peak) give the output power and PAE at the p1db bench's top level,
8 dB above the input P1dB, where both still rise, so they are lower bounds of the saturated power and the peak PAE.

Every bench found code 3 at tt, 6 at slow and slow_cold and 2 at fast and fast_hot. Of the model bench's 30 mismatch
samples at slow, 11 found code 5 and 19 code 6, and the lowest model OP1dB among them is 3.85 dBm (sample 24, on
code 6). The nominal slow part held on code 5, as the test writes a slow part a little faster than nominal, gives
3.52 dBm on the transistors (held bench, row op1db_code5). The target of 17.95 dB puts fast on code 2, where S21
reaches 21.72 dB, 0.28 dB inside its limit (failure notes, Drawn core that can be built).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, lowest from 57 to 66 GHz | at least 15 | 16.792 | dB | slow | 16.792 | 19.921 | met |
| S21, highest from 57 to 66 GHz | at most 22 | 21.724 | dB | fast | 18.552 | 21.724 | met |
| S11, highest from 57 to 66 GHz | at most -6 | -8.2357 | dB | fast | -13.205 | -8.2357 | met |
| Stability factor mu, lowest from 1 to 120 GHz | at least 1 | 1.0018 |  | tt | 1.0018 | 1.0018 | met |
| S21, lowest from 57 to 66 GHz, mismatch samples | at least 15 | 16.977 | dB | tt sample 19 | 16.977 | 18.718 | met |
| S21, highest from 57 to 66 GHz, mismatch samples | at most 22 | 19.498 | dB | tt sample 21 | 17.912 | 19.498 | met |
| Gain of a -30 dBm 60 GHz tone, transient, bias core live, typical | at least 15, at most 22 | 18.51 | dB | tt | 18.51 | 18.51 | met |
| Gain of a -30 dBm 60 GHz tone, transient, bias core live | at least 15, at most 22 | 21.326 | dB | fast | 18.416 | 21.326 | met |
| Output P1dB at 60 GHz, transistors | at least 3 | 3.3434 | dBm | tt | 3.3434 | 4.1165 | met |
| Saturated output power at 60 GHz, transistors | at least 5 | 8.1082 | dBm | tt | 8.1082 | 8.1082 | met (stretch) |
| Peak power-added efficiency at 60 GHz, transistors | at least 4 | 5.5414 | % | tt | 5.5414 | 5.5414 | met (stretch) |
| Output-stage peak Vce at P1dB drive, on the model | at most 1.6 | 1.482 | V | fast_hot | 1.1342 | 1.482 | met |
| Output P1dB at 60 GHz, on the model | at least 3 | 2.887 | dBm | slow_cold | 2.887 | 5.1596 | missed (stretch) |
| Model OP1dB against the transistors, magnitude of the difference | at most 1 | 0.4874 | dB | slow | 0.1842 | 0.4874 | met |
| Output-stage peak Vce at P1dB drive, on the model, mismatch samples at the breakdown corner | at most 1.6 | 1.5083 | V | fast_hot sample 16 | 1.4555 | 1.5083 | met |
| Output P1dB at 60 GHz, on the model, mismatch samples at slow | at least 3 | 3.8525 | dBm | slow sample 24 | 3.8525 | 5.2974 | met |
| Bias core to 95% of its final current, from the start of a 100 ns supply ramp | at most 1 | 0.69619 | us | slow_cold | 0.49447 | 0.69619 | met |
| DC power from the rail at idle, transient | at most 125 | 78.787 | mW | tt | 78.787 | 78.787 | met |
| First stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.1573 |  | fast | 1.1573 | 1.1842 | met |
| Second stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.1163 |  | fast | 1.1163 | 1.1408 | met |
| Third stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.0606 |  | fast_hot | 1.0606 | 1.1229 | met |
| Output stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.0706 |  | fast_hot | 1.0706 | 1.0967 | met |
| First stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | -4.511 | % | slow | -4.511 | 3.449 | missed |
| Second stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | -4.367 | % | slow | -4.367 | 3.44 | missed |
| Third stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | 6.246 | % | fast | -5.05 | 6.246 | missed |
| Output stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | 6.666 | % | fast | -5.46 | 6.666 | missed |
| Swing 1 to 2 ns after a current kick into the rail or a collector, over the swing of the first nanosecond | at most 0.1 | 0.004215 |  | fast | 0.0024654 | 0.004215 | met |
| Rail current within 5% of its operating point, from the start of a 100 us supply ramp | at most 101 | 93.351 | us | slow | 81.965 | 93.351 | met |
| Lowest source-drain voltage of the bias core's output mirrors | at least 0.12 | 0.15595 | V | slow_cold | 0.15595 | 0.4953 | met |
| Supply the bias core's branch needs: PMOS diode, two cascode levels at 4 kT/q each, and the wide device's drain | at most 0.95 | 0.9285 | V | slow_cold | 0.73547 | 0.9285 | met |
| Start-up device's gate-source voltage in the operating point, the higher of codes 0 and 7 | at most -0.1 | -0.21252 | V | fast | -0.30568 | -0.21252 | met |
| Start-up device's gate-source voltage in the operating point, the higher of codes 0 and 7, at 85 C | at most -0.1 | -0.15387 | V | fast_hot | -0.15387 | -0.15387 | met |
| First stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 6.7718 | dB | tt | 6.7718 | 7.7013 | met |
| Second stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 6.8109 | dB | tt | 6.8109 | 7.47 | met |
| Third stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 6.1616 | dB | tt | 6.1616 | 6.4038 | met |
| Output-stage peak Vce at P1dB drive, transistors | at most 1.6 | 1.2924 | V | tt | 1.1321 | 1.2924 | met |
| Output-stage peak Vce at P1dB drive, transistors, at the breakdown corner | at most 1.6 | 1.4907 | V | fast_hot | 1.4907 | 1.4907 | met |
| Output P1dB at 60 GHz, transistors, slow process at -20 C and 1.08 V | at least 3 | 2.7591 | dBm | slow_cold | 2.7591 | 2.7591 | missed |
| Output P1dB at 60 GHz, transistors, slow part held on trim code 5 | at least 3 | 3.5157 | dBm | slow | 3.5157 | 3.5157 | met |
| Output-stage peak Vce at P1dB drive, transistors, on trim code 0 | at most 1.6 | 1.4839 | V | fast_hot | 1.4839 | 1.4839 | met |
| Output-stage peak Vce at P1dB drive, transistors, on trim code 1 | at most 1.6 | 1.4811 | V | fast_hot | 1.4811 | 1.4811 | met |
| Sum of the three drivers' gain drops at the chain's P1dB drive | at most 0.333 | 0.1244 | dB | slow | 0.0787 | 0.1244 | met |
| Temperature of the sparam bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Supply of the sparam bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Temperature of the tone bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Supply of the tone bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Temperature of the kick bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Supply of the kick bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Temperature of the startup bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Supply of the startup bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Temperature of the startup_slow bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Supply of the startup_slow bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Temperature of the stage_mu bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Supply of the stage_mu bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Temperature of the dc bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Supply of the dc bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Temperature of the supply bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Supply of the supply bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Temperature of the p1db bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met |
| Temperature of the breakdown bench's trim search | at least 27, at most 27 | 27 | C | fast_hot | 27 | 27 | met |
| Supply of the p1db bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met |
| Supply of the breakdown bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | fast_hot | 1.2 | 1.2 | met |
| Temperature of the held bench's trim search | at least 27, at most 27 | 27 | C | slow | 27 | 27 | met |
| Supply of the held bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | slow | 1.2 | 1.2 | met |
| Largest change of S21 from 57 to 66 GHz with 10 pH more in every rail segment | at most 0.5 | 0.045 | dB | fast | 0.0093 | 0.045 | met |
| Largest change of a bias core output from its 1.2 V value, 1.08 to 1.32 V | at most 3 | 1.2769 | % | slow | 0.67948 | 1.2769 | met |

Both plots are drawn by `doc/plots.py` (`make plots`) from the runs of `make` in a clean clone of d7202de, the extracted view, which printed the same figures at tt as the CI run of that commit (S21 17.807 to 18.552 dB, OP1dB 3.3432 dBm).

![S-parameters at tt](doc/sparam_tt.png)

![Compression at tt](doc/p1db_tt.png)

## Drawn blocks

`make layout` draws stage1 to stage4 and bias_core with KLayout from their schematics and the kit's PCells into
`build/layout`, and `make layout_views` renders the pictures below. Each block has its own configuration in
`signoff/` (kind analog), where lvs compares the drawing with the schematic, pex takes the reduced extraction
that the amplifier's benches simulate, and one row is simulated on it.

Each stage is drawn in two rows across the block. The upper row holds two gain cells at its ends and the lower row
the others, with every replica unit between them (beside the third cell in stage1). Each cell's collector rises on
its own Metal1 to TopMetal1 stack to a TopMetal2 strap, which leaves at the block's right edge as OUT. The emitters
of each row join on a Metal2 to Metal5 band that runs to E bars at both edges, where the chip's ground mesh lands,
and `circuits/emitter_return.spice` holds the path from the cells to the bars and into the mesh as the drawing
estimates it. Metal1 to TopMetal2 no-fill covers every stage and its plates. The npn13G2 PCells' own substrate
rings are left uncontacted. The substrate is tied by the contacted ptap ring on GND round each block, and in the
bias core also by the tap strip under every row of devices.

In the CI run of d7ffe10 every block signed off, with these figures:

| Block | Area (um2) | Row | tt | slow | fast | Verdict |
|---|---|---|---|---|---|---|
| stage1 | 13,144 | stage current over IB current, 7.7 to 9.5 | 8.301 | 8.000 | 8.621 | SIGNOFF PASS |
| stage2 | 17,244 | the same, 6.7 to 8.3 | 7.266 | 7.011 | 7.545 | SIGNOFF PASS |
| stage3 | 19,245 | the same, 7.7 to 9.5 | 8.395 | 7.970 | 8.954 | SIGNOFF PASS |
| stage4 | 23,992 | the same, 7.7 to 9.5 | 8.392 | 7.948 | 8.994 | SIGNOFF PASS, layout fault caught |
| bias_core | 247,410 | IB4 at code 3 into 0.85 V, 2.78 to 3.27 mA | 3.000 | 3.111 | 2.923 | SIGNOFF PASS |

The drawing prints a current table for every block, each net's section at its narrowest against the kit's DC
limits (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a Via1 to Via4 cut, from its technology LEF), and fails
when a section is short. Collectors are sized for a slow part on code 7 at 85 C and 1.32 V at saturated drive, IB
for its code-7 current. The tightest sections, as `make layout` prints them:

| Block | OUT strap at the pin (mA) | Tightest collector section (mA) | IB (mA) | E (mA) | Return (pH, mohm) |
|---|---|---|---|---|---|
| stage1 | 25 of 70.4 | 8.33 of 14.8 (a cell's Metal1) | 4.0 of 6.0 (riser and bus) | 8.59 of 34.2 (band) | 1.47, 22.4 |
| stage2 | 32 of 70.4 | 8.0 of 12.95 (a cell's Metal1) | 5.6 of 6.0 (riser and bus) | 10.58 of 34.2 (band) | 1.55, 21.9 |
| stage3 | 30 of 70.4 | 7.5 of 14.8 (a cell's Metal1) | 3.8 of 6.0 (riser and bus) | 9.39 of 34.2 (band) | 1.66, 22.6 |
| stage4 | 50 of 70.4 | 50 of 70.4 (the strap) | 5.4 of 6.0 (riser and bus) | 15.39 of 34.2 (band) | 2.00, 24.7 |

The bias core's output trunks carry IB1 to IB4 at 4.0, 5.6, 3.8 and 5.4 mA against 4.4, 6.2, 4.2 and 6.0 mA, and
its supply bars 19.8 mA against 22.0 (VCC) and 20.8 mA (GND). Its PTAT pair is a 3 x 3 array with 16 dummies
round it, so XM2's centroid sits on XM1's.

Every bench of the whole amplifier simulates these extractions (`make extract`, which `make` and `make test` run
first). `layout/reduce.py` merges the fingers of each MOS device and the parallel capacitors. Magic writes the body
of each rppd and rsil as a net of its own that only capacitors touch, and its 1e15 ohm tie held ngspice's time step
down (failure notes, Floating nets that held the time step down). `layout/reduce.py` removes each such net and
splits its capacitors half to each end of its resistor, whose ends it names from Magic's .ext record (failure
notes, Drawn core that can be built). Resistors, MIM capacitors and npn13G2 stay as drawn, so each copy keeps its
own mismatch draw. Merged MOS fingers spread up to twice as wide under mismatch as separate ones in strong inversion (failure notes,
Copies merged in the extracted netlists). The matches were set again on the redrawn stages, which carry far less
wiring capacitance than the first drawing (failure notes, Drawn core that can be built).

![stage4](doc/stage4_layout.png)

![bias_core](doc/bias_core_layout.png)

## Trim

The code on TRIM2 to TRIM0 (binary, code 3 is the middle) switches thermometer segments of the bias core's output
mirrors. The first two stages move steeply with the code and the last two gently, so a slow part gains most of its
missing S21 from the drivers while its output stage keeps its current. From code 3 up the output stage's mirror
rises by at most 12% a step, and code 5, which slow parts a little faster than nominal take, sits 3% below code 6.
The step of each output, in mA of mirror current, is written beside its segment in `circuits/bias_core.spice`. At
test the code is the one that brings the lower of S21 at 57 and 66 GHz nearest 17.95 dB at 27 C and 1.2 V, and
every bench picks its code that way before it runs at its own corner.

| Pin | Use |
|---|---|
| RFIN, RFOUT | 50 ohm, DC-blocked |
| VCC, GND | 1.2 V rail and ground |
| TRIM0, TRIM1, TRIM2 | static CMOS inputs, code = 4 TRIM2 + 2 TRIM1 + TRIM0 |

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| copper_band | circuits/copper_band.spice | RFIN RFOUT VCC GND TRIM0 TRIM1 TRIM2 | top level, rail lines from the pad to each stage's tap |
| bias_core | circuits/bias_core.spice | VCC GND IB1 IB2 IB3 IB4 TRIM0 TRIM1 TRIM2 | weak-inversion PTAT pair, cascoded core, start-up, trim decoder, segmented PMOS output mirrors |
| stage1 | circuits/stage1.spice | IN OUT IB E GND | 3 x Nx=8, 3 replica units |
| stage2 | circuits/stage2.spice | IN OUT IB E GND | 4 x Nx=7, 4 replica units |
| stage3 | circuits/stage3.spice | IN OUT IB E GND | 4 x Nx=8, 4 replica units |
| stage4 | circuits/stage4.spice | IN OUT IB E GND | 4 x Nx=10, 5 replica units, about 8 ohm load line |
| emitter_return_s1 to _s4 | circuits/emitter_return.spice | E GND | each stage's return to the ground mesh |
| match_in, match_12, match_23, match_34, match_out | circuits/match_*.spice | IN OUT VCC GND | lines, cap_cmim coupling, collector feed with its own RF short and local damping, a 5 ohm arm through 1 pF at the rail tap |
| line | circuits/line.spice | A B | lumped line, Q of 15 at 60 GHz, with the DC resistance of its trace |
| copper_band_model | model/copper_band.va | rfin rfout vcc vce | Verilog-A behavioural view around 60 GHz: S21, Rapp AM-AM, rail current and the output stage's collector waveform |

Each stage has bypassed rppd series base resistors and an rppd feedback resistor through a MIM capacitor, which
keep it stable on its own at every code, and rsil ballasts from its replica node. Every replica unit has its own
rsil ballast scaled to the stage's, so replica and stage drop the same base-current voltage. The output stage's
collector feed carries 2.5 ohm of rsil behind its RF short, which lowers its collector voltage most where it
draws most. The kit has no inductor model, so the lines stay schematic in every simulation and carry each
capacitor's lead inductance and plate resistance from the kit's cap_rfcmim expressions.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| sparam | deck with .sp, Python post | S21 at 57, 60 and 66 GHz, s21_min_db, s21_max_db, s11_max_db, mu_min (1 to 120 GHz), the lowest mu where S21 is above -20 dB, the middle code's band figures, rail_shift_db |
| tone | transient deck, -30 dBm at 60 GHz, bias core live | gain_db |
| p1db | command: a coarse pass, a small-signal level and six levels around the corner's own input P1dB, each its own ngspice job, on the found code | op1db_dbm, psat_dbm, pae_peak_pct, vce_peak_v, back-offs and gain drops of the drivers, S4's DC current at each level |
| breakdown | the p1db command with --low-codes: codes 0 and 1 swept beside the found code, on the found code's estimate of P1dB | the p1db figures, vce_peak_code0_v and vce_peak_code1_v |
| held | the p1db command with --held-code 5: the part swept on code 5 whatever code it finds, with its own coarse pass and four fine levels, each judged from 8 ns on | OP1dB, gain and peak Vce on code 5, with held_code |
| dc | transient deck after a supply ramp | power_mw, each stage's current |
| supply | DC sweep of the rail from 1.08 to 1.32 V | supply_error_pct |
| startup | transient deck, 100 ns ramp from 0 V with the real stage loads, at the found code and codes 0 and 7 | settle_us, vsd_min_v, core_branch_v, startup_vgs_v |
| startup_slow | the same on a 100 us ramp | settle_us |
| stage_mu | each stage alone between bias tees, fed by a second bias core on the same code | mu_min_s1 to mu_min_s4, ratio_error_s1_pct to ratio_error_s4_pct |
| kick | transient deck, current kicks into the rail and each collector | decay_max |
| model | command: the trim search with S21 at 60 GHz, a stepped run of the output stage driven by the third stage, the Rapp fit, then the compiled Verilog-A model at eight levels | op1db_dbm, vce_peak_v, the fitted Psat and smoothness, the output stage's own OP1dB and peak Vce |
| agreement | command: one trim search, then the model and the transistor p1db sweep on that code | op1db_error_db, both OP1dB figures, both peak Vce figures |

The p1db bench runs where compression is judged (tt, slow and slow_cold), the breakdown bench at fast_hot only,
and the held bench at slow only, where it stands for the slow parts that the test writes code 5. The breakdown
bench's sweeps are those that the p1db bench ran at fast_hot before the two were split, so a sign-off run costs
the same. It runs 26 ngspice jobs there (the trim search, four coarse levels and seven levels for each of three
codes), against 12 for the p1db bench on one code, and 13 at tt and slow, where a level for Psat is added.

The held bench reads its levels from 8 ns on, because the output cells' temperature still moves a level after three
1 ns windows first agree, and its row has only tenths of a dB of margin. The kick and tone benches pay for it. The
kicks come 2.1 ns apart and each late swing is read 1 to 2 ns after its kick instead of 4 to 5 ns, which holds every
ring to a faster decay and shortens the run from 25.6 to 10.7 ns. The tone deck stops at the first window that
agrees with the two before it (4 ns at tt) instead of running to 6 ns. Run side by side with `signoff sim`, the held
bench at slow took 504 s of user CPU (449 s of ngspice analysis), the kick bench at tt 205 s before the change and
131 s after, and the tone bench 104 s and 87 s, so the two save 455 s over the five corners. The machine's CPU
figures move with its load (a level pinned to a core took 26.4 s of user CPU alone and 34.0 s with all eight cores
busy), so only figures taken side by side compare. The level decks of the p1db command (the p1db, breakdown, held
and agreement benches) run with KLU, which gives their figures within a few units of the fourth decimal. On a level
pinned to a core it took 9% less CPU than ngspice's default Sparse solver with all eight cores busy, as in CI, and
8% more on an idle machine. Every other simulation stays on Sparse, since KLU lost operating points at slow_cold and
stopped the model bench on some mismatch samples (failure notes, Sparse's ordering on the bias core drawn for the
code-5 currents). Each command bench prints the user and system CPU of its ngspice runs, which it takes from the
system as each run exits, since ngspice's own analysis time runs on the wall clock (failure notes, CPU time in the
ngspice log).

The CI run of d7ffe10 took 10,299 s of user and system CPU (`time bash .ci/run`) and 26 min 1.2 s of wall time,
against the ceiling of 11,500 s and 30 minutes. The command benches' figures are those that they printed in that
run. The deck benches print no CPU, so their figures come from running again the decks of the CI run of 5b5a13e,
which are the same, eight at a time under `/usr/bin/time`. The rest of the run (drawing, extraction, unit tests, the
blocks' configurations and the sign-off's own checks) is the difference.

| Bench | Runs | CPU (s) |
|---|---|---|
| model | five corners, 30 samples at fast_hot, 30 at slow | 3330 |
| p1db | tt, slow, slow_cold | 1459 |
| breakdown | fast_hot | 1264 |
| agreement | tt, slow | 913 |
| sparam | five corners, 30 samples at tt | 509 |
| kick | five corners | 448 |
| stage_mu | five corners | 375 |
| held | slow | 348 |
| startup | five corners | 246 |
| startup_slow | five corners | 218 |
| tone | five corners | 212 |
| supply | five corners | 137 |
| dc | five corners | 116 |
| the rest | | 724 |

Every bench prints its trim code, search_temp_c and search_vdd_v. Every deck feeds VCC from the corner's supply
through a 1 nH, 0.2 ohm bond wire, drives RFIN from 50 ohm and loads RFOUT with 50 ohm. The measurement code (OP1dB,
mu, the fundamental of a record, the settle check) is the package `copperband`, with its tests in `tests/`.

## Use

```
make          # the blocks drawn and extracted, then every bench with a row at tt, nominal, printing its figures
make test     # the same extraction, unit tests, signoff/pending, then signoff run on every configuration in signoff/
make layout   # draw the blocks into build/layout
make layout_views       # the block pictures in doc/
make extract  # Magic's netlist of each block and its reduced form (layout/reduce.py) in build/extracted, which the benches simulate
make crossings          # the shortest benches at the crossing corners, outside CI
make crossings_rfcmim   # sparam with cap_rfcmim in place of the match capacitors, at the same corners
make model    # the Verilog-A model compiled by OpenVAF into build/model
make records  # the model's long input-power sweeps and two-tone records into doc/records, outside CI
make touchstone         # the whole amplifier's S-parameters at each corner into doc/touchstone
make datasheet_table    # the datasheet's table of rows from the last make test
make plots    # the figures of the documents
```

The note *Crossings* in `doc/` records the crossing runs and their figures, the note *Model records* the long
sweeps and two-tone records, and the *Datasheet* the IP for its users.

`.ci/run` installs what these use (Debian's make and python3-venv where missing, and a virtual environment from
the pinned `requirements.txt`) and calls `make test`.

## Tools

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (models compiled for ngspice, OSDI devices).
- OpenVAF, which compiles the Verilog-A model to an OSDI library for ngspice.
- `signoff`, the sign-off command of this workplace. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- Python 3.11 with numpy, scipy and scikit-rf (pinned in `requirements.txt`), matplotlib for the figures, pytest
  for the unit tests.
