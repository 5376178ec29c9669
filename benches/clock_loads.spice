* the stage's loads on the clock buffer's outputs, for the block benches that drive clkbuf alone
* benches/clock_load.sp measures them in the whole stage, drawn leaves and the wiring between them
* included, as the charge of each edge through an ammeter on each output over the supply: at tt,
* p1a 201, p1ab 231, p1 149, p1b 174, p2 148 and p2b 149 fF, and at ss_hot p1a 221 and p1ab 256 fF;
* about 10% over the largest is set here, and rows clock_load_* hold the measured loads under these
.param load_p1a=245f
.param load_p1ab=280f
.param load_p1=165f
.param load_p1b=192f
.param load_p2=163f
.param load_p2b=165f
cp1a p1a 0 {load_p1a}
cp1ab p1ab 0 {load_p1ab}
cp1 p1 0 {load_p1}
cp1b p1b 0 {load_p1b}
cp2 p2 0 {load_p2}
cp2b p2b 0 {load_p2b}
