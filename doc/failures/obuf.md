# obuf: failures met and open items

All figures are schematic, from the path bench run in ngspice at 800 MHz.

## Duty skew at the slow, cold crossing

With a 40 µm output pfet, obuf moved the duty by −0.71% at ss −40 °C and 1.71 V with a stand-in segment, and by −1.14% with a segment whose output edge was 72 ps. The budget is ±1%. The far-end rise took 127 ps against an 84 ps fall, because the last stage drives a heavier load for its size than the stages before it, so its skew no longer cancels theirs. We swept the pfet at 40, 46 and 52 µm at tt, ss 125 °C, ss −40 °C and ff −40 °C. Over those four corners the obuf duty shift was −0.71 to −0.18% at 40 µm, +0.07 to +0.34% at 46 µm and +0.60 to +0.87% at 52 µm, so 44 µm was taken. Over all corners, rates and crossings obuf now shifts the duty by −0.43 to +0.31%.

## Smaller taper for power

Stage 3 at 4.2/10.5 µm and stage 4 at 14/42 µm saved only 0.03 mW, because the route and the sampler gates draw most of the power, and shifted the duty by +1.06% at tt. It was reverted.

## Open: power above the plan

At tt and 800 MHz obuf draws 1.17 mW and the sixteen sampler models 0.56 mW, 1.73 mW in all against the 1.5 mW planned. This is a budget line, not a limit. The sampler share depends on the sampler model (2 µm tail, four 0.5 µm precharge devices). The strobe load takes 281 fF of charge a full swing (200 fF of route and 5.1 fF a sampler, tt), which alone is 0.73 mW at 800 MHz.

## Third stage against the slave's fall

With the receiver's sharper falling clk edge and a narrower common-stage nfet, the slave segment still lets its falling edge out about 12 ps later than its rising one, and the sampler duty reached 53.4% at ss and 800 MHz with the 13.5 µm third-stage pfet (path bench). At 16.5 µm the third stage's rise, and so the output's fall, comes earlier, and the duty is 51.3 to 52.3% at ss and 51.1 to 52.1% at tt. A 9 µm pfet had moved the duty the other way by about 3%.
