* the stage's loads on the clock buffer's outputs, for the block benches that drive clkbuf alone
* benches/clock_load.sp measures them in the whole stage as the charge of each edge over the supply:
* at tt, p1a 154, p1ab 168, p1 77, p1b 104, p2 91 and p2b 92 fF, the drivers' own drains included,
* and at most, over the four corners, p1a 176 and p1ab 196 fF (ss_hot) and the others within 1 fF of tt;
* about 10% over the largest is set here, and rows clock_load_* hold the measured loads under these
.param load_p1a=195f
.param load_p1ab=215f
.param load_p1=85f
.param load_p1b=115f
.param load_p2=100f
.param load_p2b=100f
cp1a p1a 0 {load_p1a}
cp1ab p1ab 0 {load_p1ab}
cp1 p1 0 {load_p1}
cp1b p1b 0 {load_p1b}
cp2 p2 0 {load_p2}
cp2b p2b 0 {load_p2b}
