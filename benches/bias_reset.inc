* reference bias at the reset trims (current 16, TC 8), for the mismatch bench
* Mismatch runs at the typical corner alone, where the bring-up search of the
* bias include lands on the reset codes. Its thirty samples cannot each pay for
* that search, which costs a minute or more in a deck of five segments. The
* bench prints ib1 from the operating point of its first run, which saves an
* operating point of its own.

xbias_iref bias_en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3 bias_ib1 ib2 ib3 ib4 ib5 vdd 0 iref
vbias_en bias_en 0 dc {vdd}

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

* operating point of the reference at tt, 25 C (op of this deck)
* Without these the op of every analysis falls back to gmin stepping, which
* took 4 of the 7 s of each search run.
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
