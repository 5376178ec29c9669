tayres datasheet
================

tayres is the first stage of a 10-bit, 5 MS/s pipelined ADC in SKY130 (sky130A): a fully differential
mixed-mode sample-and-hold that returns one comparator bit and a residue of half the input range.
While phi1 is high the OTA is in unity feedback and each CS (1.5 pF, six MIM units of 250 fF) charges
to the input less the OTA's offset, while the output-side plate of CF is held at vcm so that CF stores
the offset too. As phi1a falls, a comparator fed from the bottom plates decides the bit. In hold the
bottom plates of CS go to refp or refm by that bit and CF closes the loop, so the output is the input
minus or plus 0.5 V, free of the OTA's offset. The OTA is a telescopic cascode with switched-capacitor
common-mode feedback, the input switches are bootstrapped, and every bias comes from one bench current.

Ports
-----

======================= ========= ======================================================================
Port                    Direction Function
======================= ========= ======================================================================
``inp``, ``inm``        in        analog input, 2 Vpp differential full scale about 0.9 V, through 50 ohm
``outp``, ``outm``      out       residue, plus or minus 0.5 V nominal, loaded by a copy of the stage
``d``                   out       comparator bit, valid from 3 ns after phi1a falls until phi1a rises
``phi1``, ``phi1a``,    in        non-overlapping clocks, CMOS levels, phi1a 2 ns ahead of phi1 at both
``phi2``                          edges
``refp``, ``refm``      in        references, 1.15 V and 0.65 V, through 50 ohm
``vcm``                 in        common mode, 0.9 V, through 50 ohm
``ibias``               in        the bench sinks 10 uA times fsample over 5 MS/s from this pin
``vdd``, ``vss``        supply
======================= ========= ======================================================================

Operating conditions
--------------------

=========================== ===================================================================
Condition                   Range
=========================== ===================================================================
Supply                      1.62 V to 1.98 V, 1.8 V nominal
Temperature                 0 C to 100 C
Sample rate                 5 MS/s, hold 90 ns (10 MS/s as a stretch figure, 40 ns hold)
Load                        a copy of the stage, clocked in the other phase
Process corners judged      tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C), ss_cold (1.62 V, 0 C),
                            ff_cold (1.98 V, 0 C), with slow and fast passives at the extremes
=========================== ===================================================================

Results
-------

The table is written by ``doc/results.py`` from the reports of the whole ``signoff run`` of
signoff/tayres.toml and signoff/core.toml that ``.ci/run`` makes (the run is named in the README).
Every whole-stage bench simulates the core (OTA, CMFB, CS, CF and their gates) as the layout extracted
by Magic with capacitance only, and the other blocks as schematics with junction areas and estimated
wire loads. ``loop`` and ``noise`` open the stage, so they use the core's schematic with every
capacitance of the extraction added. The model's rows come from the Python model with parameters from
block benches at the same corner. "Judged" is the figure that the row holds: the worst corner, or the
statistic of the mismatch samples.

.. include:: results.rst

Noise
-----

Row (4) is an estimate from ``.noise`` in each phase with the switches frozen, because ngspice has no
periodic noise analysis. In sampling the figure is the charge frozen on the summing nodes as phi1a
falls, and in hold the charge that the load copy samples as phi2a falls, both referred to the input.
Each includes the sampled kT/C of the switches and the OTA's noise. By block, at tt and 100 C
(``signoff sim signoff/tayres.toml noise --corner tt``, schematic with the extraction's capacitance):

======================= ============== ============
Source                  Sampling (mV)  Hold (mV)
======================= ============== ============
OTA input pair          0.162          0.118
OTA PMOS loads          0.087          0.060
OTA NMOS cascodes       0.053          0.015
OTA PMOS cascodes       0.034          0.010
OTA tail                0.018          0.000
phi1a gates             0.051          0.024
input switches          0.043          0.000
reference switches      0.000          0.016
CMFB                    0.015          0.006
bias                    0.043          0.000
comparator              0.004          0.002
all of the stage        0.211          0.137
======================= ============== ============

The total is 0.252 mV rms against 0.3 mV. The load copy's own sampling noise (0.184 mV in hold) and
the 50 ohm sources (0.012 mV) belong to the next stage and the bench, so they are printed beside the
figure and not counted.

.. figure:: noise_spectrum.png

   Input-referred noise density of each phase at tt and 100 C, from
   ``signoff sim signoff/tayres.toml noise --corner tt`` (schematic with the extraction's capacitance,
   ``.noise`` estimate). The curves include the load copy and the bench, and the legend gives the
   stage's own share. Plot by ``doc/plots.py``.

Power
-----

At tt, 1.8 V and 5 MS/s the stage draws 0.674 mW from its supply (row 6, ``residue`` bench, extracted
core). By block, from the block benches at tt:

=================================== ========== =======================================================
Block                               Power (mW) Run
=================================== ========== =======================================================
OTA with its bias generator         0.617      ``ota`` (342.8 uA from 1.8 V, schematic)
comparator                          0.017      ``offset`` (9.3 uA, schematic)
clock buffers                       0.015      ``clkbuf`` (8.1 uA, schematic)
CMFB, switches and the rest         0.025      the stage's total less the blocks above
=================================== ========== =======================================================

Behavioural model
-----------------

The model in model/ gives the residue of each sample as a function of the sampled input. Its
parameters are taken at each corner from the block benches that it runs through the corner's header
and netlist, and from the capacitors of that netlist:

=========================== =============================================================== ===================
Parameter                   Equation or source                                              Bench
=========================== =============================================================== ===================
CS, CF, summing node        MIM units and extracted wiring of each summing node, plus the    netlist, ``mim``,
                            OTA's gate capacitance                                          ``ota``
static error                vout = CS/CF (vin - vplate) - e(vout)/beta, with e the OTA's    ``ota``
                            input against its output swing and beta = CF/(CS + CF + Cp)
settling                    slewing at the steepest output slope of the step, then          ``step``, ``loop``
                            linear with tau = 1/(2 pi f_u) of the hold loop
aperture                    the charge on CS lags the bottom plate by (CS + CF + Cp)/gm     ``ota``, netlist
sampling instant            bench clock edge plus the delay of the phi1a buffers            ``clkbuf``
comparator offset           offset search at the corner                                     ``offset``
noise                       the stage's own noise of each phase, input-referred             ``noise``
=========================== =============================================================== ===================

``model`` drives the model with a 4,096-sample full-scale sine at 1965/4096 of fsample (2.399 MHz),
quantizes the residue with an ideal quantizer of 1.95 mV steps over +/-0.6 V, adds the bit back and
prints ``sndr_db`` (noise drawn from the corner's seed), with ``sndr_noiseless_db`` beside it.
``agreement`` runs the ``ramp`` bench on the transistors at tt and the model on the same inputs with
the transistors' own bits and no noise, and prints ``rms_mv``. ``model_static`` keeps only the static
error and the capacitors, and runs in seconds at the slow corners.

At the slow corners the ``model`` bench of the whole run named in the README printed:

=============================== ========= =========
Figure                          ss_hot    ss_cold
=============================== ========= =========
CS, CF (pF)                     1.768     1.768
summing node's other load (pF)  0.424     0.444
beta                            0.446     0.444
hold-loop tau (ns)              4.32      2.58
slew rate (V/ns)                0.075     0.081
aperture (ns)                   2.39      2.03
phi1a buffer delay (ns)         0.58      0.62
comparator offset (mV)          -0.049    0.049
noise, sampling and hold (mV)   0.223,    0.236,
                                0.125     0.108
largest residue (V)             0.535     0.529
SNDR without noise (dB)         61.80     61.78
SNDR (dB)                       61.02     60.88
=============================== ========= =========

The ideal quantizer alone gives 62.0 dB on this sine (a perfect stage through the same code), so the
stage's static error and settling cost about 0.2 dB and its noise about 0.9 dB.

The model's linear settling has one time constant, that of the hold loop. The transistors' step
also has a slower tail of about 15 ns below a few millivolts at the slow corners (see the settling
plot), which at ss_cold still moves the residue by 0.05 mV in the last 10 ns of the hold. The model
leaves that tail out, and also the charge injection and clock coupling of the switches, the
comparator's noise, and the lag of the 50 ohm source and the input switch ahead of CS (about
0.15 ns, which the comparator sees as well). On the ramp at tt the model and the transistors
differ by 0.106 mV on average and 0.117 mV rms. The cause of the mean difference was not separated.

.. figure:: residue_tt.png

   Residue against input on the full-scale ramp at tt, transistors (extracted core) and model given
   the transistors' bits, with their difference below. From
   ``signoff sim signoff/tayres.toml agreement --corner tt``. Plot by ``doc/plots.py``.

.. figure:: model_spectrum.png

   Output spectrum of the model's SNDR run at ss_hot (stage plus ideal quantizer), from
   ``signoff sim signoff/tayres.toml model --corner ss_hot``. Plot by ``doc/plots.py``.

Settling
--------

.. figure:: step_settling.png

   Residue error in the hold after full-scale steps, rising and falling, at each corner (extracted
   core), from ``signoff sim signoff/tayres.toml step --samples 0``. The error at the end of the hold
   is mostly the OTA's static error and the capacitors' ratio. Plot by ``doc/plots.py``.

Layout
------

.. figure:: core_layout.png

   The core (OTA, CMFB, CS and CF in common centroid with a dummy ring, and their gates), 154.4 x
   204.2 um, drawn by layout/core.tcl in Magic. Picture by ``layout/png.py`` from build/layout/core.gds.

``make datasheet`` reruns the four simulations named in the captions and remakes every plot. The
PNGs in doc/ are committed with their generators.
