* TRIM PINS
* Each pin is strapped to the supply or to ground, as a fuse bank on the
* same rail would hold it, so the pins follow a supply ramp.
ETRIM0 trim0 0 vsup 0 0
ETRIM1 trim1 0 vsup 0 0
ETRIM2 trim2 0 vsup 0 0

* SEARCH TEMPERATURE
Bsearch_temp search_temp 0 V=temper
Rsearch_temp search_temp 0 1meg

* TRIM SEARCH
* The code is chosen as at test: at 27 C and 1.2 V, on this run's process
* and mismatch sample, the code whose lower S21 of 57 and 66 GHz is nearest
* 17.95 dB. The deck names its rail source VSUP, drives RFIN with ac 1
* behind 50 ohm and loads RFOUT with 50 ohm, so S21 is twice v(rfout). An
* ac run stands in for sp because ngspice's sp slows down steeply past
* eight ports. Codes are stepped by alter with no reset between them,
* because reset would bring back the deck's own temperature.
.control
set trim_target = 17.95
set trim_code = -1
set trim_error = 1e9
set trim_low = 0
set search_temp = 27
set search_vdd = 1.2
option temp=27
alter vsup dc=1.2

foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alter etrim0 gain=$bit0
      alter etrim1 gain=$bit1
      alter etrim2 gain=$bit2
      let code = 4*$bit2 + 2*$bit1 + $bit0

      op
      let temp_seen = v(search_temp)
      let vdd_seen = v(vsup)
      if abs(temp_seen - 27) > abs($search_temp - 27)
        set search_temp = "$&temp_seen"
      end
      if abs(vdd_seen - 1.2) > abs($search_vdd - 1.2)
        set search_vdd = "$&vdd_seen"
      end

      * ngspice returns a single point for lin 2, so three points are run and
      * the middle one is not used.
      ac lin 3 57g 66g
      if length(frequency) <> 3
        echo "Error: the trim search's ac run gave $&length(frequency) points, not 3"
      end
      let edges = db(2*v(rfout))
      let low_db = edges[0]
      if edges[2] < low_db
        let low_db = edges[2]
      end
      let error_db = abs(low_db - $trim_target)
      echo "trim search: code $&code gives $&low_db dB at the lower band edge"
      * A higher code must be better by a thousandth of a dB, so equal
      * codes resolve to the lowest.
      if error_db < $trim_error - 1e-3
        set trim_error = "$&error_db"
        set trim_code = "$&code"
        set trim_low = "$&low_db"
      end
    end
  end
end

* APPLY THE CODE AT THE CORNER
reset
let trim_code = $trim_code
let trim_bit2 = floor(trim_code/4)
let trim_bit1 = floor((trim_code - 4*trim_bit2)/2)
let trim_bit0 = trim_code - 4*trim_bit2 - 2*trim_bit1
set trim_bit0 = "$&trim_bit0"
set trim_bit1 = "$&trim_bit1"
set trim_bit2 = "$&trim_bit2"
alter etrim0 gain=$trim_bit0
alter etrim1 gain=$trim_bit1
alter etrim2 gain=$trim_bit2
let search_temp_c = $search_temp
let search_vdd_v = $search_vdd
let trim_s21_low_db = $trim_low
echo "trim_code = $&trim_code"
echo "search_temp_c = $&search_temp_c"
echo "search_vdd_v = $&search_vdd_v"
echo "trim_s21_low_db = $&trim_s21_low_db"
.endc
