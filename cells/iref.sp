* iref: peaking current reference with forward body bias, five cascoded outputs

.subckt iref en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3 ib1 ib2 ib3 ib4 ib5 vdd vss

* enable and trim gates, minimum size because the lines are static
* Each current-trim line is gated with en, so every output leg is open while
* the reference is disabled.
xn_enb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_enb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_tib0 tib0 ti0 tin0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_tie0 tin0 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_tib0 tib0 ti0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_tie0 tib0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_tib1 tib1 ti1 tin1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_tie1 tin1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_tib1 tib1 ti1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_tie1 tib1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_tib2 tib2 ti2 tin2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_tie2 tin2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_tib2 tib2 ti2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_tie2 tib2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_tib3 tib3 ti3 tin3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_tie3 tin3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_tib3 tib3 ti3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_tie3 tib3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_tib4 tib4 ti4 tin4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_tie4 tin4 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_tib4 tib4 ti4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_tie4 tib4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_ttb0 ttb0 tt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_ttb0 ttb0 tt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_ttb1 ttb1 tt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_ttb1 ttb1 tt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_ttb2 ttb2 tt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_ttb2 ttb2 tt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_ttb3 ttb3 tt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_ttb3 ttb3 tt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* always-on bias, about 1 uA at tt
* It feeds the generator and the n-well buffer, so the well stays biased while en is low.
xraon vdd aon vss sky130_fd_pr__res_xhigh_po w=0.35 l=160
xmaon aon aon vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* body-bias generator
* VB2 is 0.625 of the VSG difference between the pfet_01v8 diode xm5 and the
* pfet_01v8_lvt follower xm6, both in weak inversion on always-on currents.
* The pair is biased rather than self-biased at zero VGS, because a zero-VGS pair
* carried 4 pA at ss and -40 C, where 1 pS of junction conductance moved VB2 by
* 11 mV, and 46 uA at ff and 125 C. The TC trim adds binary widths to xm5,
* switched below the legs.
* quarter of aon
xm5n gen aon vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 um fixed and 20 to 160 um legs, so the best code falls near 8 at every corner
xm5f gen gen vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xm5v0 g5v0 gen vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xsw5v0 gen ttb0 g5v0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5v1 g5v1 gen vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41 m=2 mult=2
xsw5v1 gen ttb1 g5v1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5v2 g5v2 gen vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41 m=4 mult=4
xsw5v2 gen ttb2 g5v2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5v3 g5v3 gen vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41 m=8 mult=8
xsw5v3 gen ttb3 g5v3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 uA from bpb, plus the divider current
xm6b gsf bpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 80 um (about 8 nA per square) sets the bow of VB2 against the droop of the core
* at the hot end. 160 and 480 um gave 2.1 and 2.7% at tt, against 1.8% here.
xm6 vss gen gsf gsf sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xdgsf vss gsf sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=46
* divider, 200 to 120, about 0.15 uA
xrg1 vdd gref vss sky130_fd_pr__res_xhigh_po w=0.35 l=200
xrg2 gref gsf vss sky130_fd_pr__res_xhigh_po w=0.35 l=120
* holds gref against kicks through the buffer input
xcgen vdd gref sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* n-well buffer
* Two stages, the output a pfet_01v8_lvt at the density of the loads, so bo1 sits
* where bd1 does and the offset stays under 0.5 mV from -40 to 125 C. The NMOS sink
* takes the forward source-well current of xm2 (0.45 uA at ff and 125 C).
xbt btail aon vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xbi1 bd1 nwb btail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbi2 bo1 gref btail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl1 bd1 bd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl2 bo1 bd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp nwb bo1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbo nwb aon vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xbpn bpb aon vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpd bpb bpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitor, 0.8 pF
xbcc bo1 nwb sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* n-well of xm2 to substrate
xdnw vss nwb sky130_fd_pr__model__parasitic__diode_pd2nw area=120 perim=44

* core, xm1 and xm2 at about 0.1 uA per square for weak inversion
* L = 0.5 keeps the gate area, and so the start-up kick into the n-well, small
* resistor sets about 2.5 uA from the threshold difference of about 0.1 V
xm1 nb na vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=20 mult=20
xm2 vbn nb vdd nwb sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=20 mult=20
xr nb na vss sky130_fd_pr__res_high_po w=1 l=109
xm3 na vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable clamps and start-up
* xsu pulls nb low until vbn rises, and is long so it does not overshoot the loop
* vbpc is clamped low while disabled so its diode pulls it up hard at enable.
* vbp is not clamped to vdd. An always-on 1 uA holds it about 0.2 V short of its
* level while disabled, and the outputs are cut by their leg switches instead,
* because a slew of vbp from vdd took 120 ns of the settling at tt.
xcln vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeep vbp aon keep vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeeps keep enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsup sug vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsun sug vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu nb sug sus vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclc vbpc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsue sus en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* mirror bias
* reference branch at 10 uA in 30 units, so a unit carries 0.33 uA at tt
* The units are 0.5/3 to hold each output's current sigma near 0.6% (0.73 mV of
* VT on 45 um2 at gm/ID 8). At L = 0.5 the sigma was 2.5 to 3%.
xm3c vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xm3b vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd pd_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 mult=30
xspd pd_c vss pd_s vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 mult=30
xmpdc vbp vbpc pd_c vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
* bias routes to five outputs
cvbp vbp vss 20f
cvbpc vbpc vss 20f

* output 1, fixed 14 units and legs of 1 to 16, so code 16 carries 30 units
* The code spans 0.47 to 1.5 times its reset current, for the -30 to +40%
* spread of the untrimmed reference over corners.
xo1f o1f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xs1f o1s enb o1f vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xo1t0 o1t0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1t0 o1s tib0 o1t0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo1t1 o1t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xs1t1 o1s tib1 o1t1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xo1t2 o1t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xs1t2 o1s tib2 o1t2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xo1t3 o1t3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xs1t3 o1s tib3 o1t3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xo1t4 o1t4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xs1t4 o1s tib4 o1t4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xc1 ib1 vbpc o1s vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
* route to its segment
cib1 ib1 vss 20f

* output 2, as output 1
xo2f o2f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xs2f o2s enb o2f vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xo2t0 o2t0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2t0 o2s tib0 o2t0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2t1 o2t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xs2t1 o2s tib1 o2t1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xo2t2 o2t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xs2t2 o2s tib2 o2t2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xo2t3 o2t3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xs2t3 o2s tib3 o2t3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xo2t4 o2t4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xs2t4 o2s tib4 o2t4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xc2 ib2 vbpc o2s vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
* route to its segment
cib2 ib2 vss 20f

* output 3, as output 1
xo3f o3f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xs3f o3s enb o3f vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xo3t0 o3t0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3t0 o3s tib0 o3t0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo3t1 o3t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xs3t1 o3s tib1 o3t1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xo3t2 o3t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xs3t2 o3s tib2 o3t2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xo3t3 o3t3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xs3t3 o3s tib3 o3t3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xo3t4 o3t4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xs3t4 o3s tib4 o3t4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xc3 ib3 vbpc o3s vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
* route to its segment
cib3 ib3 vss 20f

* output 4, as output 1
xo4f o4f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xs4f o4s enb o4f vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xo4t0 o4t0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4t0 o4s tib0 o4t0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo4t1 o4t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xs4t1 o4s tib1 o4t1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xo4t2 o4t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xs4t2 o4s tib2 o4t2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xo4t3 o4t3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xs4t3 o4s tib3 o4t3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xo4t4 o4t4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xs4t4 o4s tib4 o4t4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xc4 ib4 vbpc o4s vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
* route to its segment
cib4 ib4 vss 20f

* output 5, as output 1
xo5f o5f vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xs5f o5s enb o5f vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xo5t0 o5t0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5t0 o5s tib0 o5t0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo5t1 o5t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xs5t1 o5s tib1 o5t1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xo5t2 o5t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xs5t2 o5s tib2 o5t2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xo5t3 o5t3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xs5t3 o5s tib3 o5t3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xo5t4 o5t4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xs5t4 o5s tib4 o5t4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xc5 ib5 vbpc o5s vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
* route to its segment
cib5 ib5 vss 20f

.ends iref
