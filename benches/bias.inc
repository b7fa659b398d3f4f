* reference bias for the block benches: iref at the bench's supply level, outputs ib1 to ib5, trims set as at bring-up

* The reference has a supply of its own, so that the trim search can run with
* the bench's other supplies at 0 V (bias_quiet below).
xbias_iref bias_en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3 bias_ib1 ib2 ib3 ib4 ib5 bias_vdd 0 iref
vbias_vdd bias_vdd 0 dc {vdd}
vbias_en bias_en 0 dc {vdd}

* trims, reset codes until the search alters them
vti0 ti0 0 dc 0
vti1 ti1 0 dc 0
vti2 ti2 0 dc 0
vti3 ti3 0 dc 0
vti4 ti4 0 dc {vdd}
vtt0 tt0 0 dc 0
vtt1 tt1 0 dc 0
vtt2 tt2 0 dc 0
vtt3 tt3 0 dc {vdd}

* ib1 meter
vbias_ib1 bias_ib1 ib1 dc 0

* simulator temperature, read back after the search
bbias_temper bias_temper 0 v=temper

* operating point of the reference at tt, 25 C and reset trims
* A guess near the solution keeps the many ops of the trim searches out of gmin
* stepping at every corner.
.nodeset v(xbias_iref.aon)=0.6686
.nodeset v(xbias_iref.bd1)=1.166
.nodeset v(xbias_iref.bo1)=1.132
.nodeset v(xbias_iref.bpb)=0.5677
.nodeset v(xbias_iref.btail)=0.7741
.nodeset v(xbias_iref.gen)=1.026
.nodeset v(xbias_iref.gref)=1.51
.nodeset v(xbias_iref.gsf)=1.337
.nodeset v(xbias_iref.na)=0.9365
.nodeset v(xbias_iref.nb)=1.023
.nodeset v(xbias_iref.nwb)=1.511
.nodeset v(xbias_iref.sug)=0.003754
.nodeset v(xbias_iref.sus)=7.604e-11
.nodeset v(xbias_iref.vbn)=0.6773
.nodeset v(xbias_iref.vbp)=0.6583
.nodeset v(xbias_iref.vbpc)=0.3826
.nodeset v(ib1)=0.5823
.nodeset v(ib2)=0.5793
.nodeset v(ib3)=0.5815
.nodeset v(ib4)=0.5818
.nodeset v(ib5)=0.5809

.control
set num_threads=1

* corner temperature and supply
op
let bias_now = v(bias_temper)
set bias_corner = "$&bias_now"
let bias_now = v(vdd)
set bias_supply = "$&bias_now"

* A bench may list its supply sources in bias_quiet, set in a control block
* before this include. They stay at 0 V through the search, so each op solves
* the reference and the fine-stage diodes on its outputs with the rest of the
* bench dead: an op at -40 C of the path bench took 1270 Newton iterations
* (2.0 s) live and 413 (0.6 s) quiet, and ib1 came out the same to seven
* digits. The diodes carry the same current either way, since nothing but a
* mirror gate shares their node.
if $?bias_quiet
  foreach bias_source $bias_quiet
    alter $bias_source dc = 0
  end
end

* TC trim: the code with the smallest departure from 25 C at -40 and 125 C
* The iref bench picks its code the same way and then reports that code's error
* over the whole range in 5 C steps. Three ops a code keep the search cheap in
* the large benches, where an op of the reference needs gmin stepping.
set bias_best = 1000
set bias_tc = -1
foreach bias_code 8 7 9 6 10 5 11 4 12 3 13 2 14 1 15 0
  let bias_level = ($bias_code % 2) * $bias_supply
  alter vtt0 dc = $&bias_level
  let bias_level = (floor($bias_code / 2) % 2) * $bias_supply
  alter vtt1 dc = $&bias_level
  let bias_level = (floor($bias_code / 4) % 2) * $bias_supply
  alter vtt2 dc = $&bias_level
  let bias_level = (floor($bias_code / 8) % 2) * $bias_supply
  alter vtt3 dc = $&bias_level
  set bias_worst = 0
  set bias_whole = 1
  foreach bias_temp 25 -40 125
    option temp=$bias_temp
    op
    let bias_now = i(vbias_ib1)
    if $bias_temp eq 25
      set bias_i25 = "$&bias_now"
    end
    let bias_error = abs(bias_now - $bias_i25) / abs($bias_i25) * 100
    if bias_error gt $bias_worst
      set bias_worst = "$&bias_error"
    end
    let bias_lost = ($bias_worst gt $bias_best) or ($bias_worst eq $bias_best and $bias_code gt $bias_tc)
    if bias_lost
      set bias_whole = 0
      break
    end
  end
  if $bias_whole eq 1
    set bias_best = $bias_worst
    set bias_tc = $bias_code
    set bias_tc_i25 = $bias_i25
  end
end
let bias_level = ($bias_tc % 2) * $bias_supply
alter vtt0 dc = $&bias_level
let bias_level = (floor($bias_tc / 2) % 2) * $bias_supply
alter vtt1 dc = $&bias_level
let bias_level = (floor($bias_tc / 4) % 2) * $bias_supply
alter vtt2 dc = $&bias_level
let bias_level = (floor($bias_tc / 8) % 2) * $bias_supply
alter vtt3 dc = $&bias_level

* current trim at 25 C: the code whose ib1 is nearest the target
* The target is ib1 at tt, 1.8 V, 25 C and the reset trims, with every output on
* a fine-stage diode as in the model's bias deck (op on the schematic, 9.798 uA).
* The walk starts where code 16's current, scaled by its 30 units of which 14
* are fixed, puts the target, and stops one code past it. The legs are binary
* weighted, so ib1 rises with the code and the nearest code is one of the last two.
set bias_target = 9.798e-6
option temp=25
let bias_start = floor(30 * $bias_target / $bias_tc_i25 - 14 + 0.5)
if bias_start lt 0
  let bias_start = 0
end
if bias_start gt 31
  let bias_start = 31
end
set bias_i = "$&bias_start"
set bias_gap = 1
set bias_direction = 0
set bias_walking = 1
while $bias_walking eq 1
  let bias_level = ($bias_i % 2) * $bias_supply
  alter vti0 dc = $&bias_level
  let bias_level = (floor($bias_i / 2) % 2) * $bias_supply
  alter vti1 dc = $&bias_level
  let bias_level = (floor($bias_i / 4) % 2) * $bias_supply
  alter vti2 dc = $&bias_level
  let bias_level = (floor($bias_i / 8) % 2) * $bias_supply
  alter vti3 dc = $&bias_level
  let bias_level = (floor($bias_i / 16) % 2) * $bias_supply
  alter vti4 dc = $&bias_level
  op
  let bias_now = i(vbias_ib1)
  let bias_error = abs(bias_now - $bias_target)
  if bias_error lt $bias_gap
    set bias_gap = "$&bias_error"
    set bias_pick = $bias_i
  end
  let bias_side = 2 * (bias_now lt $bias_target) - 1
  if $bias_direction eq 0
    set bias_direction = "$&bias_side"
  end
  let bias_next = $bias_i + $bias_direction
  let bias_walking = (bias_side eq $bias_direction) and (bias_next ge 0) and (bias_next le 31)
  set bias_walking = "$&bias_walking"
  set bias_i = "$&bias_next"
end
let bias_level = ($bias_pick % 2) * $bias_supply
alter vti0 dc = $&bias_level
let bias_level = (floor($bias_pick / 2) % 2) * $bias_supply
alter vti1 dc = $&bias_level
let bias_level = (floor($bias_pick / 4) % 2) * $bias_supply
alter vti2 dc = $&bias_level
let bias_level = (floor($bias_pick / 8) % 2) * $bias_supply
alter vti3 dc = $&bias_level
let bias_level = (floor($bias_pick / 16) % 2) * $bias_supply
alter vti4 dc = $&bias_level

* back to the corner temperature with the bench's supplies on, checked on the B source
if $?bias_quiet
  foreach bias_source $bias_quiet
    alter $bias_source dc = $bias_supply
  end
end
option temp=$bias_corner
op
let bias_now = v(bias_temper)
let bias_ua = i(vbias_ib1) * 1e6
if abs(bias_now - $bias_corner) gt 0.01
  echo "Error: the bias include left the temperature at $&bias_now C, not $bias_corner C"
else
  echo "trim_i_code = $bias_pick"
  echo "trim_tc_code = $bias_tc"
  echo "ib_ua = $&bias_ua"
end
destroy all
.endc
