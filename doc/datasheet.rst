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
Sample rate                 5 MS/s, hold 90 ns. At 10 MS/s (40 ns hold) the settle row is met at
                            tt only and fails at ss_hot (3.20 mV against 0.98 mV, a ``step`` run
                            outside CI on the stage of extracted blocks; see the README).
Load                        a copy of the stage, clocked in the other phase
Process corners judged      tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C), ss_cold (1.62 V, 0 C),
                            ff_cold (1.98 V, 0 C), with slow and fast passives at the extremes
=========================== ===================================================================

Results
-------

The table is written by ``doc/results.py`` from the reports of the whole ``signoff run`` of each
configuration that its Run column names, as ``.ci/run`` makes them (the run is named in the README).
Every whole-stage bench of signoff/tayres.toml simulates every block as the layout extracted by Magic
with capacitance only (the core and each leaf), with the wires between the blocks from the stage's
extraction (benches/stage_wires.spice). ``loop`` and ``noise`` open the stage inside the core, so they
use the core's schematic with every capacitance of its extraction added, and every other block
extracted. signoff/stage.toml simulates the stage extracted whole, flat, in the ``residue`` bench with
its load copy. The model's rows come from the Python model with parameters from block benches at the
same corner. "Judged" is the figure that the row holds: the worst corner, or the statistic of the
mismatch samples.

.. include:: results.rst

Noise
-----

Row (4) is an estimate from ``.noise`` in each phase with the switches frozen, because ngspice has no
periodic noise analysis. In sampling the figure is the charge frozen on the summing nodes as phi1a
falls, and in hold the charge that the load copy samples as phi2a falls, both referred to the input.
Each includes the sampled kT/C of the switches and the OTA's noise. By block, at tt and 100 C
(``signoff run signoff/tayres.toml`` of commit c418dbf, the core's schematic with its extraction's
capacitance and every other block extracted):

======================= ============== ============
Source                  Sampling (mV)  Hold (mV)
======================= ============== ============
OTA input pair          0.162          0.117
OTA PMOS loads          0.087          0.060
OTA NMOS cascodes       0.052          0.014
OTA PMOS cascodes       0.034          0.010
OTA tail                0.020          0.000
phi1a gates             0.051          0.024
input switches          0.042          0.000
reference switches      0.000          0.015
CMFB                    0.015          0.006
bias                    0.047          0.000
comparator              0.003          0.001
clock buffers           0.000          0.000
all of the stage        0.212          0.135
======================= ============== ============

The total is 0.251 mV rms against 0.3 mV. The load copy's own sampling noise (0.184 mV in hold) and
the 50 ohm sources (0.012 mV) belong to the next stage and the bench, so they are printed beside the
figure and not counted.

.. figure:: noise_spectrum.png

   Input-referred noise density of each phase at tt and 100 C, from
   ``signoff sim signoff/tayres.toml noise --corner tt`` (the core's schematic with its extraction's
   capacitance, every other block extracted, ``.noise`` estimate). The curves include the load copy
   and the bench, and the legend gives the stage's own share. Plot by ``doc/plots.py``.

Power
-----

At tt, 1.8 V and 5 MS/s the stage draws 0.667 mW from its supply (row 6, ``residue`` bench, every
block extracted). By block, from the block benches at tt of the same run:

=================================== ========== =======================================================
Block                               Power (mW) Run
=================================== ========== =======================================================
OTA with its bias generator         0.603      ``ota`` (335.0 uA from 1.8 V, OTA schematic, bias extracted)
comparator                          0.017      ``offset`` (9.3 uA, extracted, first mismatch sample)
clock buffers                       0.022      ``clkbuf`` (12.1 uA, extracted, the stage's clock loads)
CMFB, switches and the rest         0.026      the stage's total less the blocks above
=================================== ========== =======================================================

The bias generator draws 50 uA of it with its 10 uA reference, against the 40 uA that the plan's
table of blocks sets for it; the stage's power stays within row 6.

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
sampling instant            bench phi1a edge less the lead that ramps of both signs through ``aperture``
                            +0.5 V give on the whole stage
decision instant            bench phi1a edge plus the delay of the phi1a buffers            ``clkbuf``
comparator offset           offset search at the corner                                     ``offset``
noise                       the stage's own noise of each phase, input-referred             ``noise``
=========================== =============================================================== ===================

``model`` drives the model with a 4,096-sample full-scale sine at 1965/4096 of fsample (2.399 MHz),
quantizes the residue with an ideal quantizer of 1.95 mV steps over +/-0.6 V, adds the bit back and
prints ``sndr_db`` (noise drawn from the corner's seed), with ``sndr_noiseless_db`` beside it.
``agreement`` runs the ``ramp`` bench on the transistors at tt and the model on the same inputs with
the transistors' own bits and no noise, and prints ``rms_mv``. ``model_static`` keeps only the static
error and the capacitors, and runs in a minute or two at each corner.

At the slow corners the ``model`` bench of the whole run of commit c418dbf printed:

=============================== ========= =========
Figure                          ss_hot    ss_cold
=============================== ========= =========
CS, CF (pF)                     1.768     1.768
summing node's other load (pF)  0.423     0.442
beta                            0.447     0.444
hold-loop tau (ns)              4.41      2.61
slew rate (V/ns)                0.072     0.077
sampling lead (ns)              2.17      1.76
phi1a buffer delay (ns)         0.70      0.74
comparator offset (mV)          0.244     0.342
noise, sampling and hold (mV)   0.237,    0.247,
                                0.122     0.108
largest residue (V)             0.541     0.537
SNDR without noise (dB)         61.76     61.77
SNDR (dB)                       61.00     60.98
=============================== ========= =========

The ideal quantizer alone gives 62.0 dB on this sine (a perfect stage through the same code), so the
stage's static error and settling cost about 0.2 dB and its noise about 0.9 dB.

The model's linear settling has one time constant, that of the hold loop. The transistors' step
also has a slower tail of about 15 ns below a few millivolts at the slow corners (see the settling
plot), which at ss_cold still moves the residue by 0.05 mV in the last 10 ns of the hold. The model
leaves that tail out, and also the comparator's noise and the charge injection and clock coupling of
the switches.

Agreement. On the ``agreement`` ramp of commit 088ba45 at tt (core extracted, the other blocks on the
schematic) the model's residue sat above the transistors' by about 0.10 mV plus 0.015% of the
residue: 0.117 mV rms, 0.105 mV on average. The two causes were separated with copies of the
``residue`` and ``ramp`` decks run by ngspice outside signoff at tt on that run's netlists:

- The constant is the sampling instant. With inputs held at +/-0.5 V, where the residue is zero, the
  transistors leave 1.1 and 2.0 uV, so the switches' charge injection, the comparator's kickback and
  the summing nodes' asymmetry are negligible; and a falling ramp of the same slope reversed the sign
  of the difference (-0.087 mV against +0.103 mV at zero residue), which a static error cannot do.
  The model sampled at the bench's phi1a edge plus the buffer delay less (CS + CF + Cp)/gm, 1.470 ns
  ahead of the edge, while the stage samples 1.806 ns ahead of it: on the ramp's 0.3125 mV/ns that is
  0.105 mV. Of the 0.34 ns, 0.16 ns is the lag of the bottom plates behind the source through 50 ohm
  and the input switch, 0.09 ns is phi1a reaching its 50% point earlier in the stage than in the
  ``clkbuf`` bench, about 0.13 ns is the phi1a gates opening before that point, and -0.05 ns is the
  OTA's gm in the loop, 3% above the ``ota`` bench's. The lead is a property of the stage, so the
  model now takes it from a bench at the corner: the ``aperture`` bench drives the whole stage with
  ramps of 10 mV/ns that cross +0.5 V near the fall of phi1a, rising and falling in turn, and prints
  ``lead_ns`` from the difference of the held residues (a static error drops out of it). The model
  samples at the edge less that lead, in the SNDR run as in ``agreement``, and still decides at the
  edge plus the buffer delay.
- The slope, about 0.015% of the residue with the transistors' gain the lower, is not in the CS/CF
  ratio that the model reads, which is that of the netlist's MIM units and wiring (beta would have to
  fall from 0.438 to about 0.35 to explain it). With DC inputs at +/-0.4 V of residue, about 0.023 mV
  of it is the charge that the input pair's gate-drain capacitance draws as the drains follow the
  output (it acts as 0.09 fF more CF), 0.017 to 0.025 mV is the OTA's input in the stage, 8 to 12%
  above the ``ota`` bench's at the same output, and 0.03 to 0.04 mV was not separated. The model keeps
  this slope, 0.08 mV at the largest residue.

With every block extracted, ``aperture`` gives a lead of 1.79 ns at tt, and ``agreement`` reads
0.051 mV rms, -0.0001 mV on average and 0.090 mV at most, what is left being the slope
(``signoff run signoff/tayres.toml`` of commit c418dbf).

.. figure:: residue_tt.png

   Residue against input on the full-scale ramp at tt, transistors (every block extracted) and model given
   the transistors' bits, with their difference below. From
   ``signoff sim signoff/tayres.toml agreement --corner tt``. Plot by ``doc/plots.py``.

.. figure:: model_spectrum.png

   Output spectrum of the model's SNDR run at ss_hot (stage plus ideal quantizer), from
   ``signoff sim signoff/tayres.toml model --corner ss_hot``. Plot by ``doc/plots.py``.

Settling
--------

.. figure:: step_settling.png

   Residue error in the hold after full-scale steps, rising and falling, at each corner (every block
   extracted), from ``signoff sim signoff/tayres.toml step --samples 0``. The error at the end of the hold
   is mostly the OTA's static error and the capacitors' ratio. Plot by ``doc/plots.py``.

Second stage and correction
---------------------------

``mdac`` is the 1.5-bit second stage. It samples the S/H's residue r1 while the S/H holds, with its OTA
in unity feedback through gates on its early phase, so CS and CF (0.75 pF each, three MIM units of
250 fF) store the OTA's offset. As the early phase falls two comparators decide on r1 at the bottom
plates, against +0.25 V (``hi``) and -0.25 V (``lo``). In hold CF's bottom plate joins the output
and CS's goes to ``ref2p``, vcm or ``ref2m``, so the held output is r2 = 2 r1 - d2 x 1 V. A NOR latch
set by the hold phase and reset by the early phase keeps CF on the output from the start of the hold
until the OTA is back in unity feedback, so the OTA never runs open (failure note "Second stage's
output during the gaps between its phases"). The OTA, CMFB, bias generator, clock buffers and input
switches are the S/H's. Each comparator is a differential-difference preamplifier whose two pairs
compare inp with thp and inm with thm, so both sit balanced at the threshold, followed by the S/H's
dynamic latch and set-reset latch. The thresholds come from eight res_high_po units of 0.35 x 150 um
between the references, 1.20 Mohm at tt, which draw under 1 uA through the references' 50 ohm.

=========================== ========= ==================================================================
Port of ``mdac``            Direction Function
=========================== ========= ==================================================================
``inp``, ``inm``            in        r1 from the S/H
``outp``, ``outm``          out       r2, plus or minus 0.5 V nominal, loaded by a copy of the stage
``hi``, ``lo``              out       r1 above +0.25 V, r1 above -0.25 V; valid from 3 ns after the
                                      early phase falls until it rises again
``phi1``, ``phi1a``,        in        its own sampling, early and hold phases, driven with the
``phi2``                              system's phi2, phi2a and phi1
``ref2p``, ``ref2m``        in        1.4 V and 0.4 V, through 50 ohm
``vcm``                     in        0.9 V, through 50 ohm
``ibias``                   in        its own bias generator's reference, as for the S/H
``vdd``, ``vss``            supply
=========================== ========= ==================================================================

``correction`` (rtl/correction.sv) is synthesisable SystemVerilog, 136 cells after Yosys's generic
synthesis, 70 of them flip-flops with an asynchronous clear. The number of 1.5-bit stages is the
parameter ``STAGES`` (8, stages 2 to 9, with stage 10 as the flash).

=========================== ========= ==================================================================
Port of ``correction``      Direction Function
=========================== ========= ==================================================================
``clk``                     in        the sample rate, rising at 3T/4 (middle of the S/H's hold) and
                                      falling at T/4 (middle of the second stage's hold)
``rst_n``                   in        asynchronous clear of every register, active low
``d1``                      in        the S/H's bit, taken on the rising edge
``hi[8:0]``, ``lo[8:0]``    in        index i holds stage i + 2; odd stages on the rising edge, even
                                      stages (the second stage among them) on the falling edge
``code[9:0]``               out       code = 512 + 256 (2 D1 - 1) + sum of 2^(10 - k) d_k, clamped to 0
                                      to 1023, with d_k = +1 if hi, else 0 if lo, else -1; loaded on the
                                      rising edge 5 periods after the one that takes the sample's D1, and
                                      0 for the first 5 periods after reset
=========================== ========= ==================================================================

The rows of the two stages and the logic are in the results table above (Run ``mdac``). ``pipeline``
runs the S/H with every block extracted and its wires from the stage's extraction, ``mdac`` as its
load, a copy of ``mdac`` as that one's load, and the correction logic in Icarus through ngspice's
d_cosim on the transistors' D1, ``hi`` and ``lo``, over a staircase that crosses both ends of the
range, D1's change and both sides of each threshold. Stages 3 to 10 are ideal track-and-holds on the
bench side. Its error is the two-stage estimate (2 D1 - 1) 0.5 V + d2 0.5 V + r2/2 against the held
input, and its code error the largest distance of a code from the ideal code of the held input. Every
deck of the second stage prints at T/125. The second stage is not drawn yet, and there is no model of
the two stages, no flow for the logic and no agreement row yet (signoff/pending).

Layout
------

.. figure:: stage_layout.png

   The stage as one cell, ``tayres``, 189.2 x 356.0 um (67,355 um2), drawn by layout/tayres.tcl in
   Magic from the blocks that layout/core.tcl, bootstrap.tcl, refsw.tcl, comparator.tcl, clkbuf.tcl
   and bias.tcl draw, with each block's outline and name. Picture by ``layout/png.py --blocks`` from
   build/layout/tayres.gds.

The switches sit on the top row, mirrored about the vertical axis (``bootstrap`` and ``refsw`` for
``inp`` on the left, the same cells mirrored for ``inm`` on the right, ``clkbuf`` between them), the
comparator under the clock buffers on the axis, then the core (capacitor array above the OTA) and the
bias generator under it. Nothing is drawn over the capacitor array or the OTA's input pair: the clocks
reach the core's gate banks by metal trunks down both sides of the array, mirrored, and ``botp`` and
``botm`` run as mirrored metal3 buses between the switch row and the array. ``vdd`` enters at one pin
and splits there into two rails, one for the core and the bias generator and one for the switch row
and the comparator. ``make layout`` writes build/layout/tayres.gds and, through Magic, the abstract
view build/layout/tayres.lef (origin at the lower left corner, 94.6 um left of and 189.0 um below the
drawing's origin). signoff/stage.toml passes DRC, LVS and the abstract view's check on it.

Pins, in um from the cell's centre line (x) and from the drawing's origin (y), as the LEF gives them:

=========== ============ ====== ============================================
Pin         Edge         Layer  Position (centre)
=========== ============ ====== ============================================
``inp``     top          met2   x = -79.86
``refp``    top          met2   x = -33.85
``refm``    top          met2   x = -25.85
``phi1``    top          met2   x = -16.95
``phi1a``   top          met2   x = -5.15
``phi2``    top          met2   x = 6.65
``vcm``     top          met4   x = 21.10
``inm``     top          met2   x = 79.86
``d``       left         met3   y = 100.0
``vdd``     left         met4   y = -144.0
``vss``     right        met4   y = -145.0
``outp``    bottom       met4   x = -40.0
``ibias``   bottom       met2   x = -26.2
``outm``    bottom       met4   x = 40.0
=========== ============ ====== ============================================

.. figure:: core_layout.png

   The core (OTA, CMFB, CS and CF in common centroid with a dummy ring, and their gates), 154.4 x
   206.2 um with its metal4 exits, drawn by layout/core.tcl in Magic. Picture by ``layout/png.py``
   from build/layout/core.gds.

``make datasheet`` reruns the four simulations named in the captions and remakes every plot. The
PNGs in doc/ are committed with their generators. They were made on commit 7cd8aed, whose circuit is
that of the results above; its whole-stage benches printed at T/500 rather than T/250, which moves
the settling figure at ss_hot by 0.0007 mV.
