* wordgap: rx, pd and div8 word timing at 533 and 800 MHz, and the detector offset

.include ../cells/rx.sp
.include ../cells/rep.sp
.include ../cells/segdrv.sp
.include ../cells/seg_input_load.sp
.include ../cells/pd.sp
.include ../cells/div8.sp

.param ta = {1/533e6}
.param tb = 1.25n
.param tedge = 75p
.param tref = 300p
.param tpat = 230p
.param skew = 200p
.param sweep0 = 10p
.param sweepstep = 0.4p
.csparam tb = {tb}
.csparam tref = {tref}
.csparam sweep0 = {sweep0}
.csparam sweepstep = {sweepstep}

.options method=trap klu

* supplies, pd and div8 at 800 MHz on their own sources for power
vsup vdd 0 {vdd}
vpdb vdd_pdb 0 {vdd}
vdivb vdd_divb 0 {vdd}

* Each detector sees its inputs as in the core. ref comes through a replica on
* a segment output stage (segdrv) from the receiver's clk, which drives two more
* such stages for segment 1 and the slave, each loaded as a segment output. clk
* comes through a replica on segment 4's output stage, here a segdrv fed by the
* pattern source and loaded by a dummy segment input. pdref carries harm's
* reference inverter and pdclk its copy.
.subckt detector_inputs ref4 clkin pdclk pdref vdd vss
xdref clkin dref vdd vss segdrv
xdrefin dref vdd vss seg_input_load
xrref dref pdref vdd vss rep
xd1 clkin d1 vdd vss segdrv
xs1 d1 vdd vss seg_input_load
xd1rep d1 d1r vdd vss rep
xd5 clkin d5 vdd vss segdrv
xs5 d5 vdd vss seg_input_load
xd5rep d5 d5r vdd vss rep
xd4 ref4 m4 vdd vss segdrv
xrclk m4 pdclk vdd vss rep
xd4in m4 vdd vss seg_input_load
xhrn hr pdref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhrp hr pdref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
chr hr vss 5f
xhcn hc pdclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhcp hc pdclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
chc hc vss 5f
.ends detector_inputs

* The logic's clock as its registers see it: the routed logic's tree is a
* clkbuf_16 at the ctl_clk pin driving eight clkbuf_16 leaves, about 110 fF with
* their route, and each leaf drives about 13 flop clock pins, about 70 fF. One
* leaf is modelled, the other seven by their share of the root's load.
.subckt logic_clock ctl leaf vdd vss
xroot ctl vss vss vdd vdd root sky130_fd_sc_hd__clkbuf_16
croot root vss 105f
xleaf root vss vss vdd vdd leaf sky130_fd_sc_hd__clkbuf_16
cleaf leaf vss 70f
.ends logic_clock

* 533 MHz receiver, divider and detector
vpada pada_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {ta/2-tedge} {ta})
rpada pada_s pada 50
xrxa pada clka rclka vdd 0 rx
xdiva rclka ctla loada vdd 0 div8
cloada loada 0 5f ; route to pd
cctla ctla 0 50f ; ctl_clk route to the logic and six codereg clock inputs of five segments
xtreea ctla rega vdd 0 logic_clock
xpda pclka prefa rclka loada wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 vdd 0 pd
xina pcsa clka pclka prefa vdd 0 detector_inputs
cwa0 wa0 0 8f
cwa1 wa1 0 8f
cwa2 wa2 0 8f
cwa3 wa3 0 8f
cwa4 wa4 0 8f
cwa5 wa5 0 8f
cwa6 wa6 0 8f
cwa7 wa7 0 8f

* The master copy runs 200 ps late, late, then early against a point 230 ps
* after the pad edge, in a three-cycle pattern, so the decisions go 1, 1, 0 and
* every word differs from the one before it. The pattern straddles a receiver
* path that lags segment 4's stage by 30 to 430 ps at the detector, and the
* bench prints the skews that the detectors see (about +140 to +260 ps late
* and -145 to -260 ps early at tt, ss and ff). With a kit buffer for segment 4
* and the point 300 ps after the pad edge, both skews came out late
* at ss (445 and 43 ps at 533 MHz) and no word ever changed. With the drives
* through segdrvs and the point at 150 ps, the late skew fell to 60 ps at ss.
* A wider swing merges the early pulse with the one before it at 800 MHz.
vclka pcsa_s 0 pwl(0 0
+ {tpat+skew} 0 {tpat+skew+tedge} {vdd} {tpat+skew+ta/2} {vdd} {tpat+skew+ta/2+tedge} 0
+ {ta+tpat+skew} 0 {ta+tpat+skew+tedge} {vdd} {ta+tpat+skew+ta/2} {vdd} {ta+tpat+skew+ta/2+tedge} 0
+ {2*ta+tpat-skew} 0 {2*ta+tpat-skew+tedge} {vdd} {2*ta+tpat-skew+ta/2} {vdd} {2*ta+tpat-skew+ta/2+tedge} 0
+ {3*ta} 0) r=0
rclka pcsa_s pcsa 50

* 800 MHz receiver, divider and detector
vpadb padb_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tb/2-tedge} {tb})
rpadb padb_s padb 50
xrxb padb clkb rclkb vdd 0 rx
xdivb rclkb ctlb loadb vdd_divb 0 div8
cloadb loadb 0 5f
cctlb ctlb 0 50f
xtreeb ctlb regb vdd 0 logic_clock
xpdb pclkb prefb rclkb loadb wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 vdd_pdb 0 pd
xinb pcsb clkb pclkb prefb vdd 0 detector_inputs
cwb0 wb0 0 8f
cwb1 wb1 0 8f
cwb2 wb2 0 8f
cwb3 wb3 0 8f
cwb4 wb4 0 8f
cwb5 wb5 0 8f
cwb6 wb6 0 8f
cwb7 wb7 0 8f

vclkb pcsb_s 0 pwl(0 0
+ {tpat+skew} 0 {tpat+skew+tedge} {vdd} {tpat+skew+tb/2} {vdd} {tpat+skew+tb/2+tedge} 0
+ {tb+tpat+skew} 0 {tb+tpat+skew+tedge} {vdd} {tb+tpat+skew+tb/2} {vdd} {tb+tpat+skew+tb/2+tedge} 0
+ {2*tb+tpat-skew} 0 {2*tb+tpat-skew+tedge} {vdd} {2*tb+tpat-skew+tb/2} {vdd} {2*tb+tpat-skew+tb/2+tedge} 0
+ {3*tb} 0) r=0
rclkb pcsb_s pcsb 50

* Offset sweep at 800 MHz. The master copy runs 0.4 ps a cycle slower (or faster) than ref,
* so the skew walks up from -10 ps (or down from +10 ps) through the decision threshold
* within the run. Both inputs of a sweep detector come through the same path
* (segdrv, node with a dummy segment input, replica, harm's inverter), so the
* figure is the detector's own offset.
.subckt sweep_input in out vdd vss
xdrv in node vdd vss segdrv
xd node vdd vss seg_input_load
xrep node out vdd vss rep
xhn h out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp h out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ch h vss 5f
.ends sweep_input

vrclks rclks_s 0 pulse(0 {vdd} 150p {tedge} {tedge} {tb/2-tedge} {tb})
rrclks rclks_s rclks 50
vrefu prefu_s 0 pulse(0 {vdd} {tref} {tedge} {tedge} {tb/2-tedge} {tb})
rrefu prefu_s prefu_r 50
xirefu prefu_r prefu vdd 0 sweep_input
vclku pclku_s 0 pulse(0 {vdd} {tref-sweep0} {tedge} {tedge} {tb/2-tedge} {tb+sweepstep})
rclku pclku_s pclku_r 50
xiclku pclku_r pclku vdd 0 sweep_input
xpdu pclku prefu rclks 0 wu0 wu1 wu2 wu3 wu4 wu5 wu6 wu7 vdd 0 pd
vrefd prefd_s 0 pulse(0 {vdd} {tref} {tedge} {tedge} {tb/2-tedge} {tb})
rrefd prefd_s prefd_r 50
xirefd prefd_r prefd vdd 0 sweep_input
vclkd pclkd_s 0 pulse(0 {vdd} {tref+sweep0} {tedge} {tedge} {tb/2-tedge} {tb-sweepstep})
rclkd pclkd_s pclkd_r 50
xiclkd pclkd_r pclkd vdd 0 sweep_input
xpdd pclkd prefd rclks 0 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 vdd 0 pd

.control
set num_threads=1
save v(vdd) v(prefa) v(pclka) v(prefb) v(pclkb) v(rega) v(regb) v(loada) v(loadb) v(xpdu.late) v(xpdd.late) i(vpdb) i(vdivb)
save v(wa0) v(wa1) v(wa2) v(wa3) v(wa4) v(wa5) v(wa6) v(wa7)
save v(wb0) v(wb1) v(wb2) v(wb3) v(wb4) v(wb5) v(wb6) v(wb7)
tran 5p 70n 0 20p

let np = length(time)
let half = v(vdd)[np-1]/2
let gapmin = vector(2)
let ri = 0

* word changes against the ctl_clk rises at the logic's flops that follow them
foreach r a b
  meas tran tload when v(load$r)=$&half rise=1
  let above = v(reg$r) gt half
  let step = above[1,np-1] - above[0,np-2]
  let nrise = floor(mean(step gt 0.5)*(np-1) + 0.5)
  let crise = vector(nrise)
  let c = 0
  while c lt nrise
    let nth = c + 1
    meas tran tedge when v(reg$r)=$&half rise=$&nth
    let crise[c] = tedge
    let c = c + 1
  end

  let best = 1
  let counted = 0
  foreach bit 0 1 2 3 4 5 6 7
    let above = v(w{$r}$bit) gt half
    let step = above[1,np-1] - above[0,np-2]
    let ncross = floor(mean(abs(step))*(np-1) + 0.5)
    let j = 0
    while j lt ncross
      let nth = j + 1
      meas tran tword when v(w{$r}$bit)=$&half cross=$&nth
      if tword gt tload
        let c = 0
        let found = 0
        while c lt nrise
          if found eq 0
            if crise[c] gt tword
              let gap = crise[c] - tword
              if gap lt best
                let best = gap
              end
              let found = 1
              let counted = counted + 1
            end
          end
          let c = c + 1
        end
      end
      let j = j + 1
    end
  end
  if counted eq 0
    echo "wordgap: no word change before a ctl_clk rise at rate $r"
    quit 1
  end
  let gapmin[ri] = best
  let ri = ri + 1
end

* skews at the detectors, late and early
foreach r a b
  meas tran tref1 when v(pref$r)=$&half rise=2
  meas tran tclk1 when v(pclk$r)=$&half rise=2
  meas tran tref3 when v(pref$r)=$&half rise=3
  meas tran tclk3 when v(pclk$r)=$&half rise=3
  let late_ps = (tclk1 - tref1)*1e12
  let early_ps = (tclk3 - tref3)*1e12
  echo "skew_late_{$r}_ps = $&late_ps"
  echo "skew_early_{$r}_ps = $&early_ps"
end

* detector offset from the two sweeps
meas tran tup when v(xpdu.late)=$&half rise=1 td=5n
meas tran tdn when v(xpdd.late)=$&half fall=1 td=5n
let nup = floor((tup - tref + sweep0)/(tb + sweepstep))
let ndn = floor((tdn - tref - sweep0)/(tb - sweepstep))
let offset_rise = -sweep0 + nup*sweepstep - sweepstep/2
let offset_fall = sweep0 - ndn*sweepstep + sweepstep/2

* pd and div8 power at 800 MHz, after start-up
meas tran ipd avg i(vpdb) from=30n to=70n
meas tran idiv avg i(vdivb) from=30n to=70n

let gap_533_ns = gapmin[0]*1e9
let gap_800_ns = gapmin[1]*1e9
let gap_ns = vecmin(gapmin)*1e9
let pd_offset_ps = floor((offset_rise + offset_fall)/2*1e14 + 0.5)/100
let pd_offset_rise_ps = floor(offset_rise*1e14 + 0.5)/100
let pd_offset_fall_ps = floor(offset_fall*1e14 + 0.5)/100
let pd_power_uw = -ipd*2*half*1e6
let div8_power_uw = -idiv*2*half*1e6
echo "gap_ns = $&gap_ns"
echo "gap_533_ns = $&gap_533_ns"
echo "gap_800_ns = $&gap_800_ns"
echo "pd_offset_ps = $&pd_offset_ps"
echo "pd_offset_rise_ps = $&pd_offset_rise_ps"
echo "pd_offset_fall_ps = $&pd_offset_fall_ps"
echo "pd_power_uw = $&pd_power_uw"
echo "div8_power_uw = $&div8_power_uw"
.endc

.end
