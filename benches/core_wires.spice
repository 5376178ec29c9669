* wire and bottom-plate estimates of the core, for the stage that the loop and noise benches open
* the whole-stage benches simulate the extracted core instead, which carries its own
* the values are those the core's schematics held before it was drawn, with the capacitors at 1.5 pF

* ota outputs and the output wiring of the core
cwoutp outp 0 45f
cwoutm outm 0 45f

* ota cascode sources, reached by hierarchical name
cwxp xota.xp 0 12f
cwxm xota.xm 0 12f

* metal4 summing nodes to the ota gates
cwsumn sumn 0 12f
cwsump sump 0 12f

* metal3 bottom plates to substrate, 4 fF a unit, and the cf plate wiring
cpcsp botp 0 24f
cpcsm botm 0 24f
cpcfp fbp 0 29f
cpcfm fbm 0 29f
