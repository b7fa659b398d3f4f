macrostrobe harmonic check bench: segment 2's replica samples the detector reference at 800 MHz

.include ../cells/rx.sp
.include ../cells/seg.sp
.include ../cells/seg_input_load.sp
.include ../cells/rep.sp
.include ../cells/segdrv.sp
.include ../cells/harm.sp

* reference at its bring-up trims, searched with the bench's supply at 0 V
.control
set bias_quiet = ( vsup )
.endc
.include bias.inc

.param tper=1.25n
.param tedge=60p
.csparam tper={tper}
.csparam tedge={tedge}

vsup vdd 0 {vdd}

* strobe through 50 ohm, duty set from the control block
vsrc src 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
rsrc src pad 50
xrx pad clk rclk vdd 0 rx

* rclk load: the pd and div8 clock input inverters
xrpn rdck rclk 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrpp rdck rclk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
crdck rdck 0 25f
xrdn rdiv rclk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp rdiv rclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
crdiv rdiv 0 10f

* codes, the same on both segments
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0

* drives from clk, each a segment output stage loaded as a segment output
xd1 clk d1 vdd 0 segdrv
xd1rep d1 d1r vdd 0 rep
xdref clk dref vdd 0 segdrv
xdrefin dref vdd 0 seg_input_load
xd5 clk d5 vdd 0 segdrv
xd5rep d5 d5r vdd 0 rep

* first half of the master line, each segment with its replica
xs1 d1 m1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib1 vdd 0 seg
xr1 m1 r1 vdd 0 rep
xs2 m1 m2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib2 vdd 0 seg
xr2 m2 r2 vdd 0 rep
xs3 m2 vdd 0 seg_input_load

* slave input and the reference replica
xs5 d5 vdd 0 seg_input_load
xrref dref pdref vdd 0 rep

* the reference outputs of segments 3 to 5, on copies of the fine stage's diode
xib3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xib5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* pdref load: the detector's reference input with its dummy gates
xpdin vss_a pdref vss_b 0 sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xpdt 0 pdref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpdp1 vdd pdref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp2 vdd pdref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp3 vdd pdref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdp4 vdd pdref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
rpda vss_a 0 1
rpdb vss_b 0 1

* harmonic check, each output into a kit buffer as at the logic's input pins
xharm r2 pdref h0 h1 vdd 0 harm
xl0 h0 0 0 vdd vdd h0l sky130_fd_sc_hd__buf_1
xl1 h1 0 0 vdd vdd h1l sky130_fd_sc_hd__buf_1
ch0 h0 0 10f
ch1 h1 0 10f

.options method=trap

.control
set num_threads=1

* supply as the bias include read it
let level = $bias_supply
let vm = level / 2

* Full runs, each read at its third cycle: 0 the shortest master, 1 a master
* near 1.5 T, 2 and 3 a master near T with a 46% and a 54% input, 4 to 6 the
* line 1.3 times slower than its schematic at a 46%, 50% and 54% input, 7 a
* master just above T at a 50% input.
let runs = 8
let tapof = 0 * vector(runs)
let fineof = 0 * vector(runs)
let dutyof = 0.5 + 0 * vector(runs)
let dutyof[2] = 0.46
let dutyof[3] = 0.54
let dutyof[4] = 0.46
let dutyof[6] = 0.54
let rdelay = 0 * vector(runs)
let fdelay = 0 * vector(runs)
let segdelay = 0 * vector(runs)
let segfdelay = 0 * vector(runs)
let refduty = 0 * vector(runs)
let refperiod = 0 * vector(runs)
let refhigh = 0 * vector(runs)
let seen0 = 0 * vector(runs)
let seen1 = 0 * vector(runs)
let want0 = 0 * vector(runs)
let want1 = 0 * vector(runs)
let steady = 0 * vector(runs)
let vote = 0 * vector(runs)
let flagged = 0 * vector(runs)
let above = 0 * vector(runs)

* Searches for runs 1, 2, 4 and 7. Each probe is one short run from the
* operating point that only asks whether segment 2's third rising edge comes
* before the target, the edge the full run reads. A probe whose line is too
* long to show that edge in its run reads late (proberise is in may_fail).
* The first edge from the operating point runs about 5% slower than the third,
* and the level of m2 at the target is no probe either, since by the third
* cycle an earlier pulse can hold it high.
* Probes and masters are taken between the segment outputs (m2 and the
* reference's drive), so the case does not move with harm's load on r2. The
* tap is the last whose fine code 0 is early, then the fine code is searched
* on a grid of eight codes for 1.5 T and of one code for T. Runs 4 and 7 take
* the first late code, the others the last early one.
* The slower line is stood in for by codes: run 4 aims at a rising master 1.35
* times the shortest, for room above 1.3 where the code's step lands it. The
* check sees only the edge times of r2 and pdref, and r2's edge shape comes
* from cell 0's return NAND and the replica whatever the code, while a wire
* load on the segment's inner nodes would mean editing the cell.
* Run 7 aims at 1.04 T and landed 4.5% above T at tt. It reads as in range when
* the two samplers' offsets sum to more than that distance below zero.
let target = 0 * vector(runs)
let probes = 0 * vector(runs)
let probes[1] = 3
let probes[2] = 6
let probes[4] = 6
let probes[7] = 6
let full = 5 * tper

* Probes run on KLU and full runs on the default solver, as does the
* reference's trim search. The two solvers leave the transient's operating point
* a fraction of a millivolt apart on the reference, within its tolerance, and
* the slowly settling bias then moved the masters at ss by up to 0.6 ps.
* Every probe runs at a 50% input, so its edge times depend on the code alone.
* Each code is simulated once, long enough for every target still to come, and
* its edge times are kept (key 64 tap + fine). A full run at a 50% input is kept
* as the probe of its code.
* The probe delay rises with the tap and with the fine code, so any bracket that
* holds the boundary gives the code that halving from the whole range gives.
* Each search starts from the bracket that the kept probes already give, and
* guesses the boundary from the kept delays: taps by straight lines, the fine
* code by the fine stage's own delay, which adds to the tap's whatever the tap.
* After four guesses, or a late probe that shows no edge, it halves.
* The loop's vectors are made here, because a vector first made while a
* transient's plot is current is lost with that plot.
let probeend = 0 * vector(640)
let proberises = 0 * vector(640)
let probedrefs = 0 * vector(640)
let reach = 0
let probestop = 0
let step = 0
let lowtap = 0
let lowfine = 0
let highfine = 0
let phase = 0
let top = 0
let base = 0
let unit = 0
let offset = 0
let residual = 0
let lo = 0
let hi = 0
let guesses = 0
let nextprobe = 0
let halve = 0
let predicted = 0
let index = 0
let other = 0
let key = 0
let knownkey = 0
let earlykey = 0
let has = 0
let val = 0
let lower = 0
let lowerval = 0
let second = 0
let secondval = 0
let upper = 0
let upperval = 0
let guess = 0
let choice = 0
let tap = 0
let fine = 0
let j = 0
let lvl = 0
let width = 0
let delay = 0
save v(dref) v(m2) v(r2) v(pdref) v(h0) v(h1)

let run = 0
while run < runs
  if run = 1
    let target[1] = 0.75 * tper
    let target[2] = 0.5 * tper - (segfdelay[0] - segdelay[0]) / 2
    let target[4] = 1.35 * segdelay[0]
    let target[7] = 0.52 * tper
  end
  if run = 3
    let tapof[3] = tapof[2]
    let fineof[3] = fineof[2]
  end
  if (run = 5) or (run = 6)
    let tapof[run] = tapof[4]
    let fineof[run] = fineof[4]
  end

  if probes[run] > 0
    let reach = target[run]
    let j = run + 1
    while j < runs
      if target[j] > reach
        let reach = target[j]
      end
      let j = j + 1
    end
    let probestop = probedrefs[0] + reach + 50p
    let step = 64 / 2^probes[run]
    let lowtap = 0
    let phase = 0
    while phase < 2
      if phase = 0
        let top = 10
        let base = 0
        let unit = 64
        let offset = 0
      else
        let top = 64 / step
        let base = 64 * lowtap
        let unit = step
        let offset = proberises[base] - probedrefs[base]
      end
      let residual = target[run] - offset

      * bracket from the kept probes
      let lo = 0
      let hi = top
      let index = 1
      while index < top
        let key = base + unit * index
        let knownkey = (probeend[key] gt 0) and ((proberises[key] gt 0) or (probeend[key] ge probedrefs[key] + target[run]))
        let earlykey = (proberises[key] gt 0) and (proberises[key] lt probedrefs[key] + target[run])
        if knownkey and earlykey
          let lo = index
        end
        let index = index + 1
      end
      let index = top - 1
      while index > lo
        let key = base + unit * index
        let knownkey = (probeend[key] gt 0) and ((proberises[key] gt 0) or (probeend[key] ge probedrefs[key] + target[run]))
        let earlykey = (proberises[key] gt 0) and (proberises[key] lt probedrefs[key] + target[run])
        if knownkey and (earlykey eq 0)
          let hi = index
        end
        let index = index - 1
      end

      let guesses = 0
      let nextprobe = -1
      let halve = 0
      while hi - lo > 1
        let predicted = 0
        if nextprobe ge 0
          let choice = nextprobe
        else
          * kept delays on either side of the target
          let lower = -1
          let second = -1
          let upper = -1
          let index = 0
          while index < top
            let key = base + unit * index
            let has = 0
            if proberises[key] gt 0
              let has = 1
              let val = proberises[key] - probedrefs[key] - offset
            else
              if phase = 1
                let other = 0
                while other < 10
                  if (proberises[64 * other + unit * index] gt 0) and (proberises[64 * other] gt 0)
                    let has = 1
                    let val = proberises[64 * other + unit * index] - probedrefs[64 * other + unit * index] - proberises[64 * other] + probedrefs[64 * other]
                    break
                  end
                  let other = other + 1
                end
              end
            end
            if has
              if val lt residual
                let second = lower
                let secondval = lowerval
                let lower = index
                let lowerval = val
              else
                if upper lt 0
                  let upper = index
                  let upperval = val
                end
              end
            end
            let index = index + 1
          end

          * guess from the kept delays, else halve
          * The fine delay grows about exponentially towards the top codes, so it
          * is extrapolated on a log scale. With only tap 0 known the tap step is
          * taken as 0.6 of its delay, near what it is at tt and ss.
          let guess = (lo + hi) / 2
          if (halve eq 0) and (guesses < 4) and (lower ge 0)
            if (upper gt lower) and (upperval gt lowerval)
              let guess = lower + (residual - lowerval) * (upper - lower) / (upperval - lowerval)
              let predicted = 1
            end
            if (upper lt 0) and (second ge 0) and (lowerval gt secondval)
              let guess = lower + (residual - lowerval) * (lower - second) / (lowerval - secondval)
              if (phase = 1) and (secondval gt 0)
                let guess = lower + (lower - second) * ln(residual / lowerval) / ln(lowerval / secondval)
              end
              let predicted = 1
            end
            if (upper lt 0) and (second lt 0) and (phase = 0)
              let guess = lower + (residual - lowerval) / (0.6 * (proberises[0] - probedrefs[0]))
              let predicted = 1
            end
          end
          let choice = floor(guess)
          if choice < lo + 1
            let choice = lo + 1
          end
          if choice > hi - 1
            let choice = hi - 1
          end
          let guesses = guesses + predicted
        end

        let key = base + unit * choice
        let knownkey = (probeend[key] gt 0) and ((proberises[key] gt 0) or (probeend[key] ge probedrefs[key] + target[run]))
        if knownkey eq 0
          let tap = floor(key / 64)
          let fine = key - 64 * tap
          let j = 0
          while j < 10
            let lvl = 0
            if j = tap
              let lvl = level
            end
            alter vsel$&j dc = $&lvl
            let j = j + 1
          end
          let j = 0
          while j < 6
            let lvl = level * (floor(fine / 2^j) - 2 * floor(fine / 2^(j + 1)))
            alter vf$&j dc = $&lvl
            let j = j + 1
          end
          let width = 0.5 * tper - tedge
          let delay = tper / 4
          alter @vsrc[pulse] = [ 0 $&level $&delay $&tedge $&tedge $&width $&tper ]
          option klu
          tran 5p $&probestop 0 5p
          meas tran drefrise when v(dref)=$&vm rise=3
          let proberise = -1
          meas tran proberise when v(m2)=$&vm rise=3
          let probeend[key] = probestop
          let proberises[key] = proberise
          let probedrefs[key] = drefrise
          destroy all
        end
        * A guess is followed by its neighbour on the far side, which ends the
        * search when the guess was right. A late probe without its edge gives
        * no delay to guess from, so the next probe halves.
        let earlykey = (proberises[key] gt 0) and (proberises[key] lt probedrefs[key] + target[run])
        let nextprobe = -1
        let halve = proberises[key] le 0
        if earlykey
          let lo = choice
          if predicted and (choice + 1 < hi)
            let nextprobe = choice + 1
          end
        else
          let hi = choice
          if predicted and (halve eq 0) and (choice - 1 > lo)
            let nextprobe = choice - 1
          end
        end
      end

      if phase = 0
        let lowtap = lo
      else
        let lowfine = step * lo
        let highfine = step * hi
      end
      let phase = phase + 1
    end
    let tapof[run] = lowtap
    let fineof[run] = lowfine
    if (run = 4) or (run = 7)
      let fineof[run] = highfine
      if highfine > 63
        let tapof[run] = lowtap + 1
        let fineof[run] = 0
      end
    end
  end

  let j = 0
  while j < 10
    let lvl = 0
    if j = tapof[run]
      let lvl = level
    end
    alter vsel$&j dc = $&lvl
    let j = j + 1
  end
  let j = 0
  while j < 6
    let lvl = level * (floor(fineof[run] / 2^j) - 2 * floor(fineof[run] / 2^(j + 1)))
    alter vf$&j dc = $&lvl
    let j = j + 1
  end
  let width = dutyof[run] * tper - tedge
  let delay = tper / 4
  alter @vsrc[pulse] = [ 0 $&level $&delay $&tedge $&tedge $&width $&tper ]

  option sparse
  tran 5p $&full 0 5p
  meas tran refrise when v(pdref)=$&vm rise=3
  meas tran refnext when v(pdref)=$&vm rise=4
  meas tran reffall when v(pdref)=$&vm fall=3
  meas tran reprise when v(r2)=$&vm rise=3
  meas tran repfall when v(r2)=$&vm fall=3
  meas tran drefrise when v(dref)=$&vm rise=3
  meas tran dreffall when v(dref)=$&vm fall=3
  meas tran segrise when v(m2)=$&vm rise=3
  meas tran segfall when v(m2)=$&vm fall=3
  let late = full - 0.05 * tper
  let early = full - 0.55 * tper
  meas tran h0late find v(h0) at=$&late
  meas tran h1late find v(h1) at=$&late
  meas tran h0early find v(h0) at=$&early
  meas tran h1early find v(h1) at=$&early

  let rdelay[run] = reprise - refrise
  let fdelay[run] = repfall - reffall
  let segdelay[run] = segrise - drefrise
  let segfdelay[run] = segfall - dreffall
  let refperiod[run] = refnext - refrise
  let refhigh[run] = reffall - refrise
  let refduty[run] = refhigh[run] / refperiod[run]
  let seen0[run] = h0late gt vm
  let seen1[run] = h1late gt vm
  let steady[run] = (seen0[run] eq (h0early gt vm)) and (seen1[run] eq (h1early gt vm))
  let want0[run] = reprise lt reffall
  let want1[run] = repfall lt refnext

  let key = 64 * tapof[run] + fineof[run]
  if (dutyof[run] = 0.5) and (probeend[key] = 0)
    let probeend[key] = full
    let proberises[key] = segrise
    let probedrefs[key] = drefrise
  end

  destroy all
  let run = run + 1
end

* The logic's read. The master is taken between the segment outputs, as the
* detector sees it through two equal replicas, and segments 3 and 4 match 1
* and 2 in drive and load, so it is twice the half. The detector's first vote
* is late when pdref is still high at the master's edge. Where the samples
* disagree that vote decides, and the right answer is a master above T.
let run = 0
while run < runs
  let master = 2 * segdelay[run]
  let phase = master - refperiod[run] * floor(master / refperiod[run])
  let vote[run] = phase lt refhigh[run]
  let both0 = (seen0[run] eq 0) and (seen1[run] eq 0)
  let differ = seen0[run] ne seen1[run]
  let flagged[run] = both0 or (differ and vote[run])
  let above[run] = master gt refperiod[run]
  let m = 1e12 * master
  let mf = 2e12 * segfdelay[run]
  let d = 100 * refduty[run]
  let s0 = seen0[run]
  let s1 = seen1[run]
  let vt = vote[run]
  let f = flagged[run]
  let tp = tapof[run]
  let fc = fineof[run]
  echo "harm: run $&run tap $&tp fine $&fc reference duty $&d % master $&m ps rising, $&mf ps falling, h0 h1 = $&s0 $&s1, vote $&vt, flagged $&f"
  let run = run + 1
end

* A case counts only when the master lies where the case says, the outputs hold
* through the last cycle and they equal what the edges at the inputs say.
let harm_below = 0
if (rdelay[0] lt 0.45 * tper) and (fdelay[0] lt 0.45 * tper)
  if steady[0] and seen0[0] and seen1[0] and want0[0] and want1[0]
    let harm_below = 1
  end
else
  echo "harm: the shortest master is not below T at this corner"
end
let harm_above = 0
let inside = (rdelay[1] gt 0.55 * tper) and (rdelay[1] lt 0.95 * tper)
let inside = inside and (fdelay[1] gt 0.55 * tper) and (fdelay[1] lt 0.95 * tper)
if inside
  if steady[1] and (seen0[1] eq 0) and (seen1[1] eq 0) and (want0[1] eq 0) and (want1[1] eq 0)
    let harm_above = 1
  end
else
  echo "harm: the long-master codes do not place the master between T and 2T"
end
let harm_duty = 0
if steady[2] and steady[3]
  if (seen0[2] eq want0[2]) and (seen1[2] eq want1[2]) and (seen0[3] eq want0[3]) and (seen1[3] eq want1[3])
    if (seen0[2] eq 0) and (seen1[2] eq 1) and (seen0[3] eq 1) and (seen1[3] eq 0)
      let harm_duty = 1
    end
  end
end

* Slower line and the master just above T: outputs that hold and the logic's
* read right. With the slower line each sample must also be as its edges say.
* Just above T both thresholds lie within the samplers' own offsets of the
* master, so there only the read counts. A master within 1% of T is too close
* to call, so that case fails, as does a slower line short of 1.3 times.
let right = 0 * vector(runs)
let run = 4
while run < runs
  let right[run] = steady[run] and (flagged[run] eq above[run])
  if run < 7
    let right[run] = right[run] and (seen0[run] eq want0[run]) and (seen1[run] eq want1[run])
  end
  if abs(2 * segdelay[run] - refperiod[run]) lt 0.01 * refperiod[run]
    echo "harm: run $&run puts the master within 1% of T"
    let right[run] = 0
  end
  let run = run + 1
end
let slow_ratio = segdelay[5] / segdelay[0]
let harm_slow = right[4] and right[5] and right[6]
if slow_ratio lt 1.3
  echo "harm: the slower line is only $&slow_ratio times the shortest master"
  let harm_slow = 0
end
let harm_near_above = right[7] and above[7]

let master_below_ps = 2e12 * segdelay[0]
let master_above_ps = 2e12 * segdelay[1]
let master_duty_ps = 1e12 * (segdelay[2] + segfdelay[2])
let master_slow_ps = 2e12 * vecmax(segdelay[4,6])
let master_slow_fall_ps = 2e12 * vecmax(segfdelay[4,6])
let master_near_ps = 2e12 * segdelay[7]
let duty_46_pct = 100 * refduty[2]
let duty_54_pct = 100 * refduty[3]
let slow_duty_46_pct = 100 * refduty[4]
let slow_duty_54_pct = 100 * refduty[6]
let near_duty_pct = 100 * refduty[7]
echo "harm_below = $&harm_below"
echo "harm_above = $&harm_above"
echo "harm_duty = $&harm_duty"
echo "harm_slow = $&harm_slow"
echo "harm_near_above = $&harm_near_above"
echo "harm_master_below_ps = $&master_below_ps"
echo "harm_master_above_ps = $&master_above_ps"
echo "harm_master_duty_ps = $&master_duty_ps"
echo "harm_master_slow_ps = $&master_slow_ps"
echo "harm_master_slow_fall_ps = $&master_slow_fall_ps"
echo "harm_slow_ratio = $&slow_ratio"
echo "harm_master_near_ps = $&master_near_ps"
echo "harm_reference_duty_46_pct = $&duty_46_pct"
echo "harm_reference_duty_54_pct = $&duty_54_pct"
echo "harm_slow_reference_duty_46_pct = $&slow_duty_46_pct"
echo "harm_slow_reference_duty_54_pct = $&slow_duty_54_pct"
echo "harm_near_reference_duty_pct = $&near_duty_pct"
.endc

.end
