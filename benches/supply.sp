copper-band bias core outputs against the supply, 1.08 to 1.32 V
.include circuits/copper_band.spice
.include circuits/match_in.spice
.include circuits/match_12.spice
.include circuits/match_23.spice
.include circuits/match_34.spice
.include circuits/match_out.spice
.include circuits/emitter_return.spice

* SUPPLY
VSUP vsup 0 {vdd}
RBOND vsup vbond 0.2
LBOND vbond vcc 1n

* WHOLE AMPLIFIER, FOR THE TRIM SEARCH
VSRC src 0 dc 0 ac 1
RSRC src rfin 50
RLOAD rfout 0 50
XDUT rfin rfout vcc 0 trim0 trim1 trim2 copper_band
.include benches/trim_search.inc
.include benches/stage_fixture.inc

.control
* The trim pins follow VSUP, so the code holds while the supply steps.
dc vsup 1.08 1.32 0.04
let i1 = i(vib1)
let i2 = i(vib2)
let i3 = i(vib3)
let i4 = i(vib4)

* A core that fell into its zero-current state would carry leakage only.
if vecmin(i4) < 1e-4
  echo "supply: FAIL, the output stage's mirror carries $&vecmin(i4) A, so the core is not running"
else
  let e1 = vecmax(abs(i1/i1[3] - 1))
  let e2 = vecmax(abs(i2/i2[3] - 1))
  let e3 = vecmax(abs(i3/i3[3] - 1))
  let e4 = vecmax(abs(i4/i4[3] - 1))
  let worst = e1
  if e2 > worst
    let worst = e2
  end
  if e3 > worst
    let worst = e3
  end
  if e4 > worst
    let worst = e4
  end
  let supply_error_pct = 100*worst
  let supply_error_s1_pct = 100*e1
  let supply_error_s2_pct = 100*e2
  let supply_error_s3_pct = 100*e3
  let supply_error_s4_pct = 100*e4
  echo "supply_error_pct = $&supply_error_pct"
  echo "supply_error_s1_pct = $&supply_error_s1_pct"
  echo "supply_error_s2_pct = $&supply_error_s2_pct"
  echo "supply_error_s3_pct = $&supply_error_s3_pct"
  echo "supply_error_s4_pct = $&supply_error_s4_pct"
end
.endc
.end
