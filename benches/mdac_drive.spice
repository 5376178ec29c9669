* shared stimulus of the second stage's own benches: clocks, references, r1 from the bench and the load copy
* a deck adds the stage under test, its supplies vdd_mdac and vdd_load with bias sinks, and the r1 source diff
* r1 changes while the stage holds and is still while it samples, as the S/H's residue is
.include clocks.spice

vref2p_src ref2p_src 0 1.4
vref2m_src ref2m_src 0 0.4
rref2p ref2p_src ref2p 50
rref2m ref2m_src ref2m 50
rvcm2 vcm_src vcm2 50
rref2p_load ref2p_src ref2p_load 50
rref2m_load ref2m_src ref2m_load 50
rvcm2_load vcm_src vcm2_load 50

* r1 through 50 ohm and the S/H's output load, its drawn outputs and cmfb sense
einp inp_src 0 vol='0.9 + v(diff)/2'
einm inm_src 0 vol='0.9 - v(diff)/2'
cinp inp 0 0.5p
cinm inm 0 0.5p

* load: a copy of the stage clocked in the other phase, with its own next stage as 1 pF a side
xload outp outm load_outp load_outm load_hi load_lo phi1 phi1a phi2 ref2p_load ref2m_load vcm2_load
+ ibias_load vdd_load 0 mdac
cload_outp load_outp 0 1.02p
cload_outm load_outm 0 1.02p
