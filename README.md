# copper-band

copper-band is a 57 to 66 GHz four-stage medium power amplifier on IHP SG13G2, for the wireless video link of a
head-mounted display. It runs from one 1.2 V rail (1.08 to 1.32 V) over -20 to 85 C and is specified for at least
3 dBm output P1dB into 50 ohm. Each stage is a common-emitter npn13G2 array sized by backward staging, biased from
one PTAT core through an npn replica, with lumped matching networks between the stages.

```
          VCC ──┬───────────┬───────────┬───────────┬──────────────┐
                │ feed      │ feed      │ feed      │ feed         │
RFIN ─ M_IN ─ [S1] ─ M_12 ─ [S2] ─ M_23 ─ [S3] ─ M_34 ─ [S4] ─ M_OUT ─ RFOUT
                ▲ IB1       ▲ IB2       ▲ IB3       ▲ IB4
                └───────────┴─── BIAS_CORE ─────────┘   (PTAT, start-up, PMOS mirrors)
```

## Results

The table is `spec/table.md` of the CI run of 2026-12-21 (`bash .ci/run` in a clean clone of commit a531835,
empty HOME, 5 min 37 s of wall time), as signoff printed it. Every figure comes from the schematics: no block is
drawn yet, so nothing here is extracted. The verdict of that run was SIGNOFF OPEN. The circuit works at the
typical corner, and the rows it misses at other corners stand in `signoff/pending` with their reasons. The
back-off of a driver that does not compress within the sweep is a lower bound, and the bench prints
`backoff_sN_is_bound = 1` beside it. In that run this holds for the second stage at tt (12.186 dB) and the first
stage at slow (8.746 dB).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, lowest from 57 to 66 GHz | at least 15 | 10.275 | dB | slow | 10.275 | 22.746 | missed on the schematic |
| S21, highest from 57 to 66 GHz | at most 22 | 24.452 | dB | fast | 12.04 | 24.452 | missed on the schematic |
| S11, highest from 57 to 66 GHz | at most -6 | -8.8601 | dB | fast | -12.732 | -8.8601 | met on the schematic |
| Stability factor mu, lowest from 1 to 120 GHz | at least 1 | 1.0018 |  | tt | 1.0018 | 1.0018 | met on the schematic |
| S21, lowest from 57 to 66 GHz, mismatch samples | at least 15 | 17.297 | dB | tt sample 19 | 17.297 | 18.11 | met on the schematic |
| S21, highest from 57 to 66 GHz, mismatch samples | at most 22 | 19.231 | dB | tt sample 22 | 18.079 | 19.231 | met on the schematic |
| Gain of a -30 dBm 60 GHz tone, transient, bias core live, typical | at least 15, at most 22 | 18.524 | dB | tt | 18.524 | 18.524 | met on the schematic |
| Gain of a -30 dBm 60 GHz tone, transient, bias core live | at least 15, at most 22 | 11.919 | dB | slow | 11.919 | 23.961 | missed on the schematic |
| Output P1dB at 60 GHz, transistors | at least 3 | 1.6612 | dBm | slow | 1.6612 | 4.11 | missed on the schematic |
| Saturated output power at 60 GHz, transistors | at least 5 | 12.561 | dBm | tt | 12.561 | 12.561 | met on the schematic (stretch) |
| Peak power-added efficiency at 60 GHz, transistors | at least 4 | 7.761 | % | tt | 7.761 | 7.761 | met on the schematic (stretch) |
| Output-stage peak Vce at P1dB drive, on the model | at most 1.6 |  | V |  |  |  | not measured |
| Output P1dB at 60 GHz, on the model | at least 3 |  | dBm |  |  |  | not measured (stretch) |
| Model OP1dB against the transistors, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| Output-stage peak Vce at P1dB drive, on the model, mismatch samples at the breakdown corner | at most 1.6 |  | V |  |  |  | not measured |
| Output P1dB at 60 GHz, on the model, mismatch samples at slow | at least 3 |  | dBm |  |  |  | not measured |
| Bias core to 95% of its final current, from the start of a 100 ns supply ramp | at most 1 | 0.57691 | us | slow | 0.28131 | 0.57691 | met on the schematic |
| DC power from the rail at idle, transient | at most 125 | 95.423 | mW | tt | 95.423 | 95.423 | met on the schematic |
| First stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 0.97223 |  | fast_hot | 0.97223 | 1.1335 | missed on the schematic |
| Second stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.0525 |  | fast_hot | 1.0525 | 1.1109 | met on the schematic |
| Third stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.0191 |  | fast_hot | 1.0191 | 1.0833 | met on the schematic |
| Output stage alone between bias tees, lowest mu from 1 to 120 GHz | at least 1 | 1.0032 |  | fast_hot | 1.0032 | 1.0689 | met on the schematic |
| First stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | -4.392 | % | slow | -4.392 | 4.298 | missed on the schematic |
| Second stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | 4.28 | % | fast_hot | -4.199 | 4.28 | missed on the schematic |
| Third stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | 4.582 | % | fast | -4.537 | 4.582 | missed on the schematic |
| Output stage's collector current over its mirror current, change from the typical ratio | at least -3, at most 3 | 4.635 | % | fast | -4.505 | 4.635 | missed on the schematic |
| Swing 4 to 5 ns after a current kick into the rail or a collector, over the swing of the first nanosecond | at most 0.1 | 0.0085012 |  | fast | 0.0026756 | 0.0085012 | met on the schematic |
| Rail current within 5% of its operating point, from the start of a 100 us supply ramp | at most 101 | 94.961 | us | slow_cold | 92.002 | 94.961 | met on the schematic |
| Lowest source-drain voltage of the bias core's output mirrors | at least 0.12 | 0.18592 | V | slow_cold | 0.18592 | 0.49047 | met on the schematic |
| Bias core branch voltage, PMOS diode plus NMOS | at most 0.95 | 0.80585 | V | slow_cold | 0.60072 | 0.80585 | met on the schematic |
| First stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 8.7464 | dB | slow | 8.7464 | 10.784 | met on the schematic |
| Second stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 5.4223 | dB | slow | 5.4223 | 12.186 | met on the schematic |
| Third stage's distance from its own 1 dB compression at the chain's P1dB | at least 3 | 3.9145 | dB | tt | 3.9145 | 4.4241 | met on the schematic |
| Output-stage peak Vce at P1dB drive, transistors | at most 1.6 | 1.7063 | V | fast_hot | 1.2122 | 1.7063 | missed on the schematic |

![S-parameters at tt](doc/sparam_tt.png)

![Compression at tt](doc/p1db_tt.png)

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| copper_band | circuits/copper_band.spice | RFIN RFOUT VCC GND | top level, 20 pF rail decoupling behind 7.1 ohm |
| bias_core | circuits/bias_core.spice | VCC GND IB1 IB2 IB3 IB4 | 1:8 weak-inversion delta-Vgs PTAT core, start-up, PMOS output mirrors |
| stage1 | circuits/stage1.spice | IN OUT IB GND | 3 x Nx=8 at 13 mA, 3 replica units |
| stage2 | circuits/stage2.spice | IN OUT IB GND | 4 x Nx=7 at 16 mA, 4 replica units |
| stage3 | circuits/stage3.spice | IN OUT IB GND | 4 x Nx=8 at 19 mA, 4 replica units |
| stage4 | circuits/stage4.spice | IN OUT IB GND | 4 x Nx=10 at 23 mA, 5 replica units, 7.5 ohm load line |
| match_in, match_12, match_23, match_34, match_out | circuits/match_*.spice | IN OUT VCC GND | lines, cap_cmim coupling, collector feed with bypass and local damping |
| line | circuits/line.spice | A B | lumped line, Q of 15 at 60 GHz, with the DC resistance of its trace |

Each stage has rppd series base resistors and an rppd feedback resistor through 4 pF, which keep it
unconditionally stable on its own, and an rsil ballast from its replica node. Every replica unit has its own rsil
ballast scaled to the stage's, so replica and stage drop the same base-current voltage. The kit has no inductor
model, so the lines stay schematic in every simulation and carry each capacitor's lead inductance and plate
resistance from the kit's cap_rfcmim expressions.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| sparam | deck with .sp, Python post | s21_min_db, s21_max_db, s11_max_db (57 to 66 GHz), mu_min (1 to 120 GHz), and a Touchstone file |
| tone | transient deck, -30 dBm at 60 GHz, bias core live | gain_db |
| p1db | command, six levels near compression and one small-signal level, each its own ngspice job | op1db_dbm, psat_dbm, pae_peak_pct, vce_peak_v, backoff_s1_db to backoff_s3_db |
| dc | transient deck after a supply ramp | power_mw, each stage's current |
| startup | transient deck, 100 ns ramp from 0 V with the real stage loads | settle_us, vsd_min_v, core_branch_v |
| startup_slow | the same on a 100 us ramp | settle_us |
| stage_mu | each stage alone between bias tees | mu_min_s1 to mu_min_s4, ratio_error_s1_pct to ratio_error_s4_pct |
| kick | transient deck, current kicks into the rail and each collector | decay_max |

Every deck feeds VCC from the corner's supply through a 1 nH, 0.2 ohm bond wire, drives RFIN from 50 ohm and
loads RFOUT with 50 ohm. The measurement code (OP1dB, mu, the fundamental of a record, the settle check) is the
package `copperband`, with its tests in `tests/`.

## Use

```
make          # the typical benches, printing their figures
make test     # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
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
