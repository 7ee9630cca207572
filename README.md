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

RESULTS_TABLE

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
```

`.ci/run` installs what these use (Debian's make and python3-venv where missing, and a virtual environment from
the pinned `requirements.txt`) and calls `make test`.

## Tools

- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (models compiled for ngspice, OSDI devices).
- `signoff`, the sign-off command of this workplace. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- Python 3.11 with numpy and scikit-rf (pinned in `requirements.txt`), pytest for the unit tests.
