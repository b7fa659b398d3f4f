macrostrobe iref bench: temperature error after TC trim, bring-up current code, settling from enable, after a trim step and from a supply ramp

.include ../cells/iref.sp
.include ../cells/seg.sp

* Each static source carries a PWL of its reset level, which the start-up run
* turns into a ramp from 0 V.
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* enable through 50 ohm, low at the start of the transient, rising at 100 ns
ven enp 0 dc {vdd} pwl(0 0 100n 0 100.08n {vdd})
ren enp en 50

* trims at reset codes (current 16, TC 8), current code stepped to 17 at 2.1 us
vti0 ti0 0 dc 0 pwl(0 0 2.1u 0 2.1001u {vdd})
vti1 ti1 0 dc 0 pwl(0 0 1 0)
vti2 ti2 0 dc 0 pwl(0 0 1 0)
vti3 ti3 0 dc 0 pwl(0 0 1 0)
vti4 ti4 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vtt0 tt0 0 dc 0 pwl(0 0 1 0)
vtt1 tt1 0 dc 0 pwl(0 0 1 0)
vtt2 tt2 0 dc 0 pwl(0 0 1 0)
vtt3 tt3 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

xdut en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3 ib1 ib2 ib3 ib4 ib5 vdd 0 iref

* every output on a fine stage's bias input, input low and fine code 0
* The fine stage stands in for its segment, because the search's ops took 5 s
* each with five whole segments and 0.4 s with their fine stages. The stages
* have their own supply, so power_uw is the reference's alone.
vload vdd_load 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vfine_in fine_in 0 0
vmeas ib1 ib1m 0
xfine1 fine_in fine_out1 0 0 0 0 0 0 ib1m vdd_load 0 seg_fine
xfine2 fine_in fine_out2 0 0 0 0 0 0 ib2 vdd_load 0 seg_fine
xfine3 fine_in fine_out3 0 0 0 0 0 0 ib3 vdd_load 0 seg_fine
xfine4 fine_in fine_out4 0 0 0 0 0 0 ib4 vdd_load 0 seg_fine
xfine5 fine_in fine_out5 0 0 0 0 0 0 ib5 vdd_load 0 seg_fine

* simulator temperature, read back after the trim searches
btemper temper_now 0 v=temper

.control
set num_threads=1
* Gear, because with trap the meter read the ringing current of the fine
* stage's gate capacitance as a 7% error that decayed over microseconds.
option method=gear

* operating point at the corner, reset trims
op
let supply = v(vdd)
let ib_ua = i(vmeas) * 1e6
let power_uw = -i(vsup) * supply * 1e6
set supplyv = "$&supply"
let corner = v(temper_now)
set cornert = "$&corner"
echo "ib_ua = $&ib_ua"
echo "power_uw = $&power_uw"

* The searches run before the transient, because a dc sweep started after it
* converged to a wrong state (3.5 times the current). Loop state is kept in
* shell variables, because every op opens a new plot.

* TC code search at current code 16, the bias include's own: one op at 25 C and
* at each end, and a code stops once it cannot beat the best one so far
set best = 1000
set bestcode = -1
foreach code 8 7 9 6 10 5 11 4 12 3 13 2 14 1 15 0
  let level = ($code % 2) * $supplyv
  alter vtt0 dc = $&level
  let level = (floor($code / 2) % 2) * $supplyv
  alter vtt1 dc = $&level
  let level = (floor($code / 4) % 2) * $supplyv
  alter vtt2 dc = $&level
  let level = (floor($code / 8) % 2) * $supplyv
  alter vtt3 dc = $&level
  set worst = 0
  set whole = 1
  foreach temperature 25 -40 125
    option temp=$temperature
    op
    let it = i(vmeas)
    if $temperature eq 25
      set i25 = "$&it"
    end
    let error = abs(it - $i25) / abs($i25) * 100
    if error gt $worst
      set worst = "$&error"
    end
    let lost = ($worst gt $best) or ($worst eq $best and $code gt $bestcode)
    if lost
      set whole = 0
      break
    end
  end
  if $whole eq 1
    echo "TC code $code: $worst %"
    set best = $worst
    set bestcode = $code
    set best_i25 = $i25
  else
    echo "TC code $code: over $worst %, stopped"
  end
end
echo "tc_code = $bestcode"

* error of the chosen code over the whole range in 5 C steps
let level = ($bestcode % 2) * $supplyv
alter vtt0 dc = $&level
let level = (floor($bestcode / 2) % 2) * $supplyv
alter vtt1 dc = $&level
let level = (floor($bestcode / 4) % 2) * $supplyv
alter vtt2 dc = $&level
let level = (floor($bestcode / 8) % 2) * $supplyv
alter vtt3 dc = $&level
set worst = 0
foreach temperature -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$temperature
  op
  let it = i(vmeas)
  let error = abs(it - $best_i25) / abs($best_i25) * 100
  if error gt $worst
    set worst = "$&error"
  end
end
echo "tc_error_pct = $worst"

* current code search at 25 C and the chosen TC code, as in the bias include
let level = ($bestcode % 2) * $supplyv
alter vtt0 dc = $&level
let level = (floor($bestcode / 2) % 2) * $supplyv
alter vtt1 dc = $&level
let level = (floor($bestcode / 4) % 2) * $supplyv
alter vtt2 dc = $&level
let level = (floor($bestcode / 8) % 2) * $supplyv
alter vtt3 dc = $&level
* target from the bias include, ib1 at tt, 25 C and the reset trims
set target = 9.798e-6
option temp=25
let start = floor(30 * $target / $best_i25 - 14 + 0.5)
if start lt 0
  let start = 0
end
if start gt 31
  let start = 31
end
set icode = "$&start"
set gap = 1
set direction = 0
set walking = 1
while $walking eq 1
  let level = ($icode % 2) * $supplyv
  alter vti0 dc = $&level
  let level = (floor($icode / 2) % 2) * $supplyv
  alter vti1 dc = $&level
  let level = (floor($icode / 4) % 2) * $supplyv
  alter vti2 dc = $&level
  let level = (floor($icode / 8) % 2) * $supplyv
  alter vti3 dc = $&level
  let level = (floor($icode / 16) % 2) * $supplyv
  alter vti4 dc = $&level
  op
  let it = i(vmeas)
  let error = abs(it - $target)
  if error lt $gap
    set gap = "$&error"
    set pick = $icode
  end
  let side = 2 * (it lt $target) - 1
  if $direction eq 0
    set direction = "$&side"
  end
  let next = $icode + $direction
  let walking = (side eq $direction) and (next ge 0) and (next le 31)
  set walking = "$&walking"
  set icode = "$&next"
end
echo "trim_i_code = $pick"

* reset trims and the corner temperature again for the transient
alter vti0 dc = 0
alter vti1 dc = 0
alter vti2 dc = 0
alter vti3 dc = 0
alter vti4 dc = $supplyv
alter vtt0 dc = 0
alter vtt1 dc = 0
alter vtt2 dc = 0
alter vtt3 dc = $supplyv
option temp=$cornert
op
let now = v(temper_now)
if abs(now - $cornert) gt 0.01
  echo "Error: the trim search left the temperature at $&now C, not $cornert C"
end

* settling from enable, then after the current code steps from 16 to 17 at 2.1 us
let half = $supplyv / 2
set halfv = "$&half"
tran 0.5n 3.1u 0 1n
meas tran ten when v(en) = $halfv rise=1
let ib = i(vmeas)
let tstep = 2.1u
let before = (time ge 1.9u) and (time lt tstep)
let final = mean(ib * before) / mean(before)
let late = (abs(ib - final) gt (0.01 * abs(final))) and (time lt tstep)
let tlate = vecmax(late * time)
* A reference that never settles (or never starts) prints the window it was
* given, a lower bound that fails the row, rather than no figure at all.
let started = abs(final) gt 1u
if tlate > 1.8u | started = 0
  let settle_ns = (tstep - ten) * 1e9
  echo "note: ib1 did not settle within 1% before the trim step, settle_ns is the window (a lower bound)"
  echo "settle_ns = $&settle_ns"
else
  let settle_ns = (tlate - ten) * 1e9
  echo "settle_ns = $&settle_ns"
end

* A step that moves ib1 by less than 2% is no test of the 1% band, so it also
* prints its window.
let after = time ge 2.9u
let stepped = mean(ib * after) / mean(after)
let late = (abs(ib - stepped) gt (0.01 * abs(stepped))) and (time ge tstep)
let tlate = vecmax(late * time)
let moved = abs(stepped - final) gt (0.02 * abs(final))
if tlate > 2.8u | moved = 0 | started = 0
  let trim_step_ns = (3.1u - tstep) * 1e9
  echo "note: ib1 did not settle within 1% after the trim step, trim_step_ns is the window (a lower bound)"
  echo "trim_step_ns = $&trim_step_ns"
else
  let trim_step_ns = (tlate - tstep) * 1e9
  echo "trim_step_ns = $&trim_step_ns"
end

* start-up from a supply ramp at the corner's test codes
* Every supply, en and each trim line that is high ramp from 0 V together in
* 100 ns, as at power-on with rst_n held low, and the run starts from the
* operating point with every source at 0 V.
alter @vsup[pwl] = [ 0 0 100n $supplyv ]
alter @vload[pwl] = [ 0 0 100n $supplyv ]
alter @ven[pwl] = [ 0 0 100n $supplyv 1 $supplyv ]
let level = (floor($pick / 1) % 2) * $supplyv
set levelv = "$&level"
alter @vti0[pwl] = [ 0 0 100n $levelv 1 $levelv ]
let level = (floor($pick / 2) % 2) * $supplyv
set levelv = "$&level"
alter @vti1[pwl] = [ 0 0 100n $levelv ]
let level = (floor($pick / 4) % 2) * $supplyv
set levelv = "$&level"
alter @vti2[pwl] = [ 0 0 100n $levelv ]
let level = (floor($pick / 8) % 2) * $supplyv
set levelv = "$&level"
alter @vti3[pwl] = [ 0 0 100n $levelv ]
let level = (floor($pick / 16) % 2) * $supplyv
set levelv = "$&level"
alter @vti4[pwl] = [ 0 0 100n $levelv ]
let level = (floor($bestcode / 1) % 2) * $supplyv
set levelv = "$&level"
alter @vtt0[pwl] = [ 0 0 100n $levelv ]
let level = (floor($bestcode / 2) % 2) * $supplyv
set levelv = "$&level"
alter @vtt1[pwl] = [ 0 0 100n $levelv ]
let level = (floor($bestcode / 4) % 2) * $supplyv
set levelv = "$&level"
alter @vtt2[pwl] = [ 0 0 100n $levelv ]
let level = (floor($bestcode / 8) % 2) * $supplyv
set levelv = "$&level"
alter @vtt3[pwl] = [ 0 0 100n $levelv ]
tran 1n 10u 0 5n
let startup_signal = i(vmeas)
let startup_from = 100n
.endc

.include startup.inc

.end
