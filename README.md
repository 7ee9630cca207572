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

The table is `spec/table.md` of the CI run of 2026-12-22 (`bash .ci/run` in a clean clone of commit d254b88,
empty HOME, 25 min 42 s of wall time on 8 cores), as signoff printed it. Every figure of the amplifier comes from
the schematics, with wire loads estimated from the drawings: the drawn blocks are signed off in their own
configurations (see Drawn blocks) but not yet extracted into these benches. The verdict was SIGNOFF OPEN. The
replica ratio rows are missed after three attempts, and the start-up row at 85 C is missed, not yet mended. Both
stand in `signoff/pending` with the model's rows, which wait for the model. The back-offs of the drivers are lower
bounds, since none compresses within the sweep.

Every bench found code 3 at tt, 6 at slow and slow_cold and 1 at fast and fast_hot. The 30 mismatch samples of the
sparam bench at tt took code 3 (20 samples) or 4 (10 samples).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, lowest from 57 to 66 GHz | at least 15 | 15.86 | dB | slow | 15.86 | 19.061 | met on the schematic |
| S21, highest from 57 to 66 GHz | at most 22 | 20.344 | dB | fast | 17.903 | 20.344 | met on the schematic |
| S11, highest from 57 to 66 GHz | at most -6 | -10.556 | dB | slow | -12.913 | -10.556 | met on the schematic |
| Stability factor mu, lowest from 1 to 120 GHz | at least 1 | 1.0018 |  | tt | 1.0018 | 1.0018 | met on the schematic |
| S21, lowest from 57 to 66 GHz, mismatch samples | at least 15 | 17.324 | dB | tt sample 30 | 17.324 | 18.472 | met on the schematic |
| S21, highest from 57 to 66 GHz, mismatch samples | at most 22 | 19.516 | dB | tt sample 2 | 18.212 | 19.516 | met on the schematic |
| Gain of a -30 dBm 60 GHz tone, transient, bias core live, typical | at least 15, at most 22 | 18.397 | dB | tt | 18.397 | 18.397 | met on the schematic |
| Gain of a -30 dBm 60 GHz tone, transient, bias core live | at least 15, at most 22 | 20.087 | dB | fast | 17.626 | 20.087 | met on the schematic |
| Output P1dB at 60 GHz, transistors | at least 3 | 3.7483 | dBm | tt | 3.7483 | 4.6268 | met on the schematic |
| Saturated output power at 60 GHz, transistors | at least 5 | 8.8827 | dBm | tt | 8.8827 | 8.8827 | met on the schematic (stretch) |
| Peak power-added efficiency at 60 GHz, transistors | at least 4 | 6.4567 | % | tt | 6.4567 | 6.4567 | met on the schematic (stretch) |
| Output-stage peak Vce at P1dB drive, on the model | at most 1.6 |  | V |  |  |  | not measured |
| Output P1dB at 60 GHz, on the model | at least 3 |  | dBm |  |  |  | not measured (stretch) |
| Model OP1dB against the transistors, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| Output-stage peak Vce at P1dB drive, on the model, mismatch samples at the breakdown corner | at most 1.6 |  | V |  |  |  | not measured |
| Output P1dB at 60 GHz, on the model, mismatch samples at slow | at least 3 |  | dBm |  |  |  | not measured |
| Bias core to 95% of its final current, from the start of a 100 ns supply ramp | at most 1 | 0.7483 | us | slow_cold | 0.55247 | 0.7483 | met on the schematic |
| DC power from the rail at idle, transient | at most 125 | 78.75 | mW | tt | 78.75 | 78.75 | met on the schematic |
| First stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.1098 |  | fast | 1.1098 | 1.1501 | met on the schematic |
| Second stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.0819 |  | fast | 1.0819 | 1.1174 | met on the schematic |
| Third stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.0881 |  | slow_cold | 1.0881 | 1.1173 | met on the schematic |
| Output stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.077 |  | fast_hot | 1.077 | 1.0956 | met on the schematic |
| First stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | -4.649 | % | slow | -4.649 | 3.078 | missed on the schematic |
| Second stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | -4.496 | % | slow | -4.496 | 3.069 | missed on the schematic |
| Third stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | 5.685 | % | fast | -5.16 | 5.685 | missed on the schematic |
| Output stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | 5.935 | % | fast | -5.531 | 5.935 | missed on the schematic |
| Swing 4 to 5 ns after a current kick into the rail or a collector, over the swing of the first nanosecond | at most 0.1 | 0.00015384 |  | fast | 5.9898e-05 | 0.00015384 | met on the schematic |
| Rail current within 5% of its operating point, from the start of a 100 us supply ramp | at most 101 | 93.352 | us | slow | 81.965 | 93.352 | met on the schematic |
| Lowest source-drain voltage of the bias core's output mirrors | at least 0.12 | 0.15594 | V | slow_cold | 0.15594 | 0.50243 | met on the schematic |
| Supply the bias core's branch needs: PMOS diode, two cascode levels at 4 kT/q each, and the wide device's drain | at most 0.95 | 0.9285 | V | slow_cold | 0.73549 | 0.9285 | met on the schematic |
| Start-up device's gate-source voltage in the operating point, the higher of codes 0 and 7 | at most -0.1 | -0.16 | V | fast | -0.25598 | -0.16 | met on the schematic |
| Start-up device's gate-source voltage in the operating point, the higher of codes 0 and 7, at 85 C | at most -0.1 | -0.080776 | V | fast_hot | -0.080776 | -0.080776 | missed on the schematic |
| First stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 7.0572 | dB | tt | 7.0572 | 7.7991 | met on the schematic |
| Second stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 6.7539 | dB | tt | 6.7539 | 7.2395 | met on the schematic |
| Third stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 6.6195 | dB | tt | 6.6195 | 6.9443 | met on the schematic |
| Output-stage peak Vce at P1dB drive, transistors | at most 1.6 | 1.5019 | V | fast_hot | 1.1542 | 1.5019 | met on the schematic |
| Output P1dB at 60 GHz, transistors, slow process at -20 C and 1.08 V | at least 3 | 3.2791 | dBm | slow_cold | 3.2791 | 3.2791 | met on the schematic |
| Output-stage peak Vce at P1dB drive, transistors, on trim code 0 | at most 1.6 | 1.5045 | V | fast_hot | 1.5045 | 1.5045 | met on the schematic |
| Output-stage peak Vce at P1dB drive, transistors, on trim code 1 | at most 1.6 | 1.5019 | V | fast_hot | 1.5019 | 1.5019 | met on the schematic |
| Sum of the three drivers' gain drops at the chain's P1dB drive | at most 0.333 | -0.0008 | dB | slow | -0.0709 | -0.0008 | met on the schematic |
| Temperature of the sparam bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the sparam bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Temperature of the tone bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the tone bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Temperature of the kick bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the kick bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Temperature of the startup bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the startup bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Temperature of the startup_slow bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the startup_slow bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Temperature of the stage_mu bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the stage_mu bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Temperature of the dc bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the dc bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Temperature of the supply bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the supply bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Temperature of the p1db bench's trim search | at least 27, at most 27 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply of the p1db bench's trim search | at least 1.2, at most 1.2 | 1.2 | V | tt | 1.2 | 1.2 | met on the schematic |
| Largest change of S21 from 57 to 66 GHz with 10 pH more in every rail segment | at most 0.5 | 0.0374 | dB | fast | 0.0083 | 0.0374 | met on the schematic |
| Largest change of a bias core output from its 1.2 V value, 1.08 to 1.32 V | at most 3 | 1.864 | % | slow | 0.73552 | 1.864 | met on the schematic |

Both plots are drawn by `doc/plots.py` from the tt runs of the CI run of fb95154, whose p1db and sparam decks and circuits are those of d254b88.

![S-parameters at tt](doc/sparam_tt.png)

![Compression at tt](doc/p1db_tt.png)

## Drawn blocks

`make layout` draws stage1 to stage4 and bias_core with KLayout from their schematics and the kit's PCells into
`build/layout`, and `make layout_views` renders the pictures below. Each block has its own configuration in
`signoff/` (kind analog), where lvs reads the schematic without its wire-load estimates, and one row is simulated
on Magic's extraction. In the CI run of d254b88 (`bash .ci/run`, clean clone, empty HOME) every block signed off:

| Block | Area (um2) | Row | tt | slow | fast | Verdict |
|---|---|---|---|---|---|---|
| stage1 | 14,047 | stage current over IB current, 7.7 to 9.5 | 8.301 | 8.000 | 8.621 | SIGNOFF PASS |
| stage2 | 14,618 | the same, 6.7 to 8.3 | 7.266 | 7.011 | 7.545 | SIGNOFF PASS |
| stage3 | 15,537 | the same, 7.7 to 9.5 | 8.395 | 7.970 | 8.954 | SIGNOFF PASS |
| stage4 | 22,623 | the same, 7.7 to 9.5 | 8.392 | 7.948 | 8.994 | SIGNOFF PASS, layout fault caught |
| bias_core | 248,260 | IB4 at code 3 into 0.85 V, 2.78 to 3.27 mA | 3.000 | 3.111 | 2.923 | SIGNOFF PASS |

The whole amplifier's benches still simulate the schematics. With the extracted stages between the line models
S21 falls by about 3 dB on every code, mostly through the stages' base and feedback-plate capacitance, so the
matches must be tuned on the extracted view first (failure notes, Drawn blocks in the amplifier).

![stage4](doc/stage4_layout.png)

![bias_core](doc/bias_core_layout.png)

## Trim

The code on TRIM2 to TRIM0 (binary, code 3 is the middle) switches thermometer segments of the bias core's output
mirrors. The first two stages move steeply with the code and the last two gently, so a slow part gains most of
its missing S21 from the drivers while its output stage keeps its current. The step of each output, in mA of
mirror current, is written beside its segment in `circuits/bias_core.spice`. At test the code is the one that
brings the lower of S21 at 57 and 66 GHz nearest 17.9 dB at 27 C and 1.2 V, and every bench picks its code that
way before it runs at its own corner.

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
| match_in, match_12, match_23, match_34, match_out | circuits/match_*.spice | IN OUT VCC GND | lines, cap_cmim coupling, collector feed with its own RF short and local damping |
| line | circuits/line.spice | A B | lumped line, Q of 15 at 60 GHz, with the DC resistance of its trace |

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
| p1db | command: a coarse pass, a small-signal level and six levels around the corner's own input P1dB, each its own ngspice job | op1db_dbm, psat_dbm, pae_peak_pct, vce_peak_v, back-offs and gain drops of the drivers, S4's DC current at each level |
| dc | transient deck after a supply ramp | power_mw, each stage's current |
| supply | DC sweep of the rail from 1.08 to 1.32 V | supply_error_pct |
| startup | transient deck, 100 ns ramp from 0 V with the real stage loads, at the found code and codes 0 and 7 | settle_us, vsd_min_v, core_branch_v, startup_vgs_v |
| startup_slow | the same on a 100 us ramp | settle_us |
| stage_mu | each stage alone between bias tees, fed by a second bias core on the same code | mu_min_s1 to mu_min_s4, ratio_error_s1_pct to ratio_error_s4_pct |
| kick | transient deck, current kicks into the rail and each collector | decay_max |

Every bench prints its trim code, search_temp_c and search_vdd_v. Every deck feeds VCC from the corner's supply
through a 1 nH, 0.2 ohm bond wire, drives RFIN from 50 ohm and loads RFOUT with 50 ohm. The measurement code (OP1dB,
mu, the fundamental of a record, the settle check) is the package `copperband`, with its tests in `tests/`.

## Use

```
make          # the blocks drawn and extracted, then the typical benches, printing their figures
make test     # the same extraction, unit tests, signoff/pending, then signoff run on every configuration in signoff/
make layout   # draw the blocks into build/layout
make layout_views       # the block pictures in doc/
make extract  # Magic's netlist of each block and its reduced form (layout/reduce.py) in build/extracted, which the benches simulate
make crossings          # the shortest benches at the crossing corners, outside CI
make crossings_rfcmim   # sparam with cap_rfcmim in place of the match capacitors, at the same corners
```

The note *Crossings* in `doc/` records the crossing runs and their figures.

`.ci/run` installs what these use (Debian's make and python3-venv where missing, and a virtual environment from
the pinned `requirements.txt`) and calls `make test`.

## Tools

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (models compiled for ngspice, OSDI devices).
- `signoff`, the sign-off command of this workplace. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- Python 3.11 with numpy and scikit-rf (pinned in `requirements.txt`), pytest for the unit tests.
