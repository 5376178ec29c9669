# tayres

tayres is the front end of a 10-bit, 5 MS/s pipelined ADC in SKY130 (sky130A): a fully differential
mixed-mode sample-and-hold, `tayres`, a 1.5-bit second stage, `mdac`, and the digital error correction
of the whole pipeline, `correction`. The converter digitizes the output-voltage error of a digitally
controlled buck controller, so the front end is held to its input-referred error and noise.

The sample-and-hold samples with its OTA in unity feedback, so CS and CF store the OTA's offset, and a
comparator fed from the sampling switches decides D1 at the early falling edge of phi1a. In hold the
bottom plates of CS go to +Vref/2 or -Vref/2 by D1, so its residue r1 = Vin -/+ 0.5 V swings only half
of the 2 Vpp input range. It is drawn at transistor level as one cell that a converter can place.

`mdac` samples r1 while the S/H holds, again with its OTA in unity feedback through gates on its early
phase, on CS and CF of 0.75 pF each. Two comparators decide at that phase's fall whether r1 lies above
+0.25 V (`hi`) and above -0.25 V (`lo`), each a differential-difference preamplifier with the S/H's
latch, against levels from a ladder of 1.2 Mohm between `ref2p` (1.4 V) and `ref2m` (0.4 V). In hold CF
closes the loop and the CS plates go to `ref2p`, vcm or `ref2m`, so r2 = 2 r1 - d2 x 1 V with
d2 = +1, 0 or -1. It reuses the S/H's OTA, CMFB, bias generator, clock buffers and input switches
unchanged, and stays on its schematic for now.

`correction` is synthesisable SystemVerilog. It takes D1 and the odd stages' digits on the rising
edge of `clk` and the even stages' on the falling edge, delays each stage's digits in shift registers
so that the digits of one sample meet, and adds them as code = 512 + 256 (2 D1 - 1) + sum of
2^(10 - k) d_k for stages k = 2 to 10, clamped to 0 to 1023. D1 and d2 carry the same weight, so an
error of either stage's comparators up to the redundancy's limit leaves the code exact. The stages
after `mdac` are not built: the benches stand in for them on the bench side. A Python model of the
S/H's errors and noise, with its parameters from block benches at each corner, gives its SNDR behind
an ideal quantizer. The datasheet is doc/datasheet.rst.

```
            tayres (drawn)               mdac (schematic)               stages 3 to 10
 inp --50--+-> bootstrap -> CS/CF --+     +-> bootstrap -> CS/CF --+     (bench side, ideal:
 inm --50--+   OTA, CMFB            |     |   OTA, CMFB            |      track and hold on
           |   comparator -> d      +-r1--+   threshold -> hi, lo  +-r2--> phi1a or phi2a,
           |   refsw: refp/refm by d      |   dacsw: ref2p, vcm    |      thresholds at
           |   samples on phi1            |   or ref2m by hi, lo   |      +/-0.25 V)
           |   holds on phi2              |   samples on phi2      |          |
           |                              |   holds on phi1        |          |
           +--------------- d ------------+--------- hi, lo -------+---- hi3..lo10
                            |                         |                      |
                            v                         v                      v
      +-----------------------------------------------------------------------------------+
      | correction: D1 and odd stages on clk rising (3T/4), even stages on clk falling      |
      | (T/4); shift registers align one sample's digits; weighted sum clamped to 0..1023  |
      +-----------------------------------------------------------------------------------+
                                              |
                                              v  code[9:0], loaded 5 clk periods after D1
```

## Results

### Two stages and the correction logic

Every figure in this table comes from the `.ci/run` on a clean clone of commit 273da03 with an empty
HOME on 8 cores (Run `mdac`: signoff/mdac.toml, which ends SIGNOFF OPEN, every failed item on the pending list). In `pipeline`, the S/H
simulates every block as the layout extracted by Magic with its wires from the stage's extraction, as
in `residue`; the second stage is on its schematic, with its own leaves (`mdac_caps`, `threshold`,
`dacsw`), the OTA and the CMFB as netlisted from xschem and its input switches, clock buffers and bias
generator extracted; `correction` runs in Icarus through ngspice's d_cosim. Each figure is the worst
over tt, ss_hot, ss_cold and ff_cold unless the row names fewer corners.

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| pipeline_function_typ: two-stage error referred to the input, (2 D1 - 1) 0.5 V + d2 0.5 V + r2/2 against the held input, over a 12-input staircase | at most 0.98 mV | 0.193 mV | tt | S/H extracted, second stage schematic | met |
| pipeline_function: the same at every corner | at most 0.98 mV | 0.297 mV | ss_cold | S/H extracted, second stage schematic | met |
| pipeline_codes: largest distance of a corrected code from the ideal code of the held input, the logic on the transistors' digits | at most 1 code | 0 codes | every corner | transistors and Icarus | met |
| mdac_mismatch: the second stage alone, error referred to the input, mean + 3 sigma of 20 samples | at most 0.98 mV | 0.799 mV (mean 0.438, sigma 0.120) | tt | second stage schematic | met |
| mdac_hold_pm: hold-loop phase margin | at least 60 deg | 89.5 deg | ff_cold | second stage schematic, opened | met |
| mdac_sample_pm: sampling-loop phase margin (the project's row) | at least 60 deg | 66.9 deg | ss_cold | second stage schematic, opened | met |
| mdac_cmfb_pm: CMFB phase margin, worse phase | at least 50 deg | 89.4 deg | ff_cold | second stage schematic, opened | met |
| mdac_startup: error in the 20th hold after power-up | at most 0.98 mV | 0.367 mV | ss_hot | second stage schematic | met |
| mdac_swing: largest r2, transitions included (the project's row) | at most 0.6 V | 0.568 V | ff_cold | second stage schematic | met |
| threshold_error_hi, threshold_error_lo: each threshold against its target, mean and 3 sigma of 30 samples (the project's rows) | within +/-30 mV | hi -22.1 to +22.0 mV (mean -0.07, sigma 7.36), lo -22.8 to +18.7 mV (mean -2.04, sigma 6.91) | tt | threshold schematic | met |
| threshold_systematic_hi, threshold_systematic_lo: the same without mismatch | within +/-30 mV | hi -0.68 mV, lo +0.68 mV | ff_cold | threshold schematic | met |
| dacsw_ron_refhi, dacsw_ron_reflo, dacsw_ron_vcm: reference gates of the second stage | at most 300 ohm | 183, 183, 186 ohm | ss_hot, ss_cold | dacsw schematic | met |
| dacsw_overlap, dacsw_select: gates on together, wrong selections | none | 0 ns, 0 | every corner | dacsw schematic | met |
| correction: codes that differ from the ideal code over 4,090 digit vectors with comparator offsets up to the redundancy's limits | none | 0 of 4,090 | one run | RTL in Icarus | met |
| correction_reset: output bits unknown at any edge, and set bits where the cleared code is due | none | 0 bits | one run | RTL in Icarus | met |
| pipeline_agreement, flow_setup_slow, flow_setup_fast, flow_hold_slow, flow_hold_fast, flow_routing | | not built | | | pending |

In the same `pipeline` runs r1's own error with the second stage as its load reaches 0.426 mV at ss_hot
and the second stage draws 0.652 mW from its supply at tt (0.583 to 0.716 mW over the corners). One
`pipeline` run at ss_hot took 36 minutes (2,183 s) in that CI run, which ran both large configurations
on every core at once.

Runs outside CI for the second stage, each with `signoff sim` on a copy of the tree:

- `make mdac-offset` plants 5 mV at the positive input of the second stage's OTA
  (tests/cases/mdac_ota_offset.patch) and runs `pipeline` at tt. On the circuit of commit 273da03 it moved the
  two-stage error of each sample by at most 0.134 mV against the run of commit 273da03 in CI
  (0.053 to 0.186 mV at vin = -0.02 V, 0.190 to 0.064 mV at -0.7 V), about 3% of the offset, where an
  offset left in would move it by about 125%. CS and CF store the offset, as the design review's
  finding M2 asks.
- The print step of T/125 was checked against T/250 with `pipeline` at ss_hot on the design before
  the sampling-loop compensation of the second stage, against the T/125 run of an earlier whole run
  of signoff/mdac.toml whose comparator latches were one resize behind: the two-stage error of each
  sample moved by at most 0.0024 mV (0.2580 against 0.2556 mV at vin = -0.99 V), against the 0.02 mV
  allowed. A repeat on the final design was started and stopped unfinished to keep the machine free
  for CI, so the check stands on that earlier circuit only.

### The sample-and-hold

Unless a row says otherwise, every figure below comes from one `.ci/run` on a clean clone of commit c418dbf with an empty HOME
on 8 cores, which runs `signoff run` on each configuration in signoff/ (the Run column names it):

- `tayres`: signoff/tayres.toml, the whole stage at every corner, and the model. Every whole-stage
  bench (`residue`, `step`, `ramp`, `startup`, `clock_load`, `aperture`) simulates every block as the
  layout extracted by Magic with capacitance only (the core, both bootstrapped switches, both
  reference switches, the comparator, the clock buffers and the bias generator), in the stage and in
  its load copy, with the wires between the blocks from the stage's extraction
  (benches/stage_wires.spice, written by `make stage-wires` with layout/stage_wires.py and held in
  step with the extraction by row stage_wires_in_step of signoff/stage.toml). `loop` and `noise` open
  the stage inside the core, so they build the core from its blocks on the schematic with every
  capacitance of its extraction added (benches/core_wires.spice, row wires_in_step of
  signoff/core.toml), and take every other block extracted. The block benches (`offset`,
  `switches`, `clkbuf`, `decision`) simulate their blocks extracted; `ota` simulates the OTA's
  schematic, which is drawn only inside the core.
- `stage`: signoff/stage.toml, the stage drawn as one cell and extracted whole, flat, in the
  `residue` bench with its load copy, with DRC, LVS and the abstract view's check.
- `core`, `bootstrap`, `refsw`, `comparator`, `clkbuf`, `bias`: each drawn block alone, with DRC, LVS
  and its row.

Rows (7) sndr and sndr_static come from the Python model with its parameters from block benches at the
same corner, and agreement compares the model with the whole stage of extracted blocks. Each figure
is the worst over the corners listed: tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C), ss_cold (1.62 V,
0 C) and ff_cold (1.98 V, 0 C), with slow and fast passives at the extremes. Every run ends SIGNOFF
PASS. The datasheet (doc/datasheet.rst) gives every row at each corner.

| Row | Limit | Worst value | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| function_typ: residue error over a 12-input staircase | at most 0.98 mV | 0.333 mV | tt | every block extracted, stage wires | `tayres` | met |
| function: the same at every corner | at most 0.98 mV | 0.422 mV | ss_hot | every block extracted, stage wires | `tayres` | met |
| function on the stage extracted whole, flat | at most 0.98 mV | 0.422 mV | ss_hot | stage extracted whole | `stage` | met |
| (1) settle: residue error after full-scale steps, 90 ns hold | at most 0.98 mV | 0.433 mV | ss_hot | every block extracted, stage wires | `tayres` | met |
| settle_mismatch: mean + 3 sigma of 20 samples | at most 0.98 mV | 0.675 mV | tt | every block extracted, stage wires | `tayres` | met |
| (2) swing: peak differential output on a full-scale ramp | at most 0.6 V | 0.526 V | ff_cold | every block extracted, stage wires | `tayres` | met |
| (3) hold_pm: hold-loop phase margin | at least 60 deg | 88.0 deg | ss_cold | core schematic with its extraction's capacitance, other blocks extracted | `tayres` | met |
| sample_pm: sampling-loop phase margin | at least 60 deg | 75.4 deg | ss_cold | core schematic with its extraction's capacitance, other blocks extracted | `tayres` | met |
| (3) cmfb_pm: CMFB phase margin, worse phase | at least 50 deg | 91.9 deg | ff_cold | core schematic with its extraction's capacitance, other blocks extracted | `tayres` | met |
| (4) noise: input-referred, the stage's own devices, .noise estimate with sampled kT/C | at most 0.3 mV | 0.251 mV | tt temp=100 | core schematic with its extraction's capacitance, other blocks extracted | `tayres` | met |
| (5) offset: comparator offset sigma, 30 samples (the run of commit 273da03, after the repair) | at most 8 mV | 3.24 mV | tt | comparator and clock buffers extracted | `tayres` | met |
| (6) power: supply power of the stage | at most 0.8 mW | 0.667 mW | tt | every block extracted, stage wires | `tayres` | met |
| (7) sndr: model, 2.4 MHz full-scale sine, ideal quantizer of 1.95 mV | at least 57 dB | 60.98 dB | ss_cold | model, parameters from block benches | `tayres` | met |
| agreement: model against transistors on a 32-sample ramp, rms of the residues' difference | at most 0.4 mV | 0.051 mV | tt | model against the stage of extracted blocks | `tayres` | met |
| startup: residue error in the 20th hold after power-up | at most 0.98 mV | 0.163 mV | ss_cold | every block extracted, stage wires | `tayres` | met |
| settle_10msps (stretch): 40 ns hold at 10 MS/s | at most 0.98 mV | 0.549 mV | tt fsample=10000000.0 | every block extracted, stage wires | `tayres` | met at tt only, fails at ss_hot (3.20 mV, run outside CI below), gates nothing |

Rows of the project's own, from the same runs:

| Row | Limit | Worst value | Where | Source | Run |
|---|---|---|---|---|---|
| coupling_sumn, coupling_sump: summing-node coupling, CS side minus CF side | at most 0.2 fF | 0.043 fF | one netlist | extracted core | `core` |
| the same on the stage extracted whole | at most 0.2 fF | 0.043 fF | one netlist | extracted stage | `stage` |
| coupling_clocks: coupling of p1 and of p2 to sumn minus that to sump | at most 0.05 fF | 0.000 fF | one netlist | extracted core and extracted stage | `core`, `stage` |
| loop_cm: operating-point common mode under ac | at most 20 mV from vcm | 5.34 mV | ff_cold | core schematic with its extraction's capacitance, other blocks extracted | `tayres` |
| noise_cm: the same under .noise | at most 20 mV from vcm | 2.13 mV | tt temp=100 | core schematic with its extraction's capacitance, other blocks extracted | `tayres` |
| boot_ron: bootstrapped switch from 0.4 to 1.4 V | at most 150 ohm | 68.0 ohm | ss_hot | extracted bootstrap | `bootstrap`, `tayres` |
| boot_flat: its variation over that range | at most 20% | 12.8 % | ss_hot | extracted bootstrap | `tayres` |
| refsw_ron: reference switch at 1.15 V | at most 300 ohm | 197 ohm | ss_hot | extracted refsw | `refsw`, `tayres` |
| refsw_ron_low: the same at 0.65 V | at most 300 ohm | 206 ohm | ss_hot | extracted refsw | `tayres` |
| ota_static: OTA static error at a 0.5 V residue, e/beta (the run of commit 273da03; earlier runs printed half of it) | at most 0.40 mV | 0.290 mV | ss_hot | schematic of the OTA | `tayres` |
| ota_static_fast_hot: the same at ff, 1.62 V, 100 C (the run of commit 273da03) | at most 0.40 mV | 0.323 mV | ff, 1.62 V, 100 C | schematic of the OTA | `tayres` |
| clock_lead_rise: phi1a ahead of phi1, rising | at least 1 ns | 2.08 ns | ff_cold | extracted clock buffers with the stage's clock loads | `clkbuf`, `tayres` |
| clock_lead_fall: the same, falling | at least 1 ns | 2.07 ns | ff_cold | extracted clock buffers with the stage's clock loads | `tayres` |
| decision: comparator decision for 1 mV past its offset, 2 mismatch samples | at most 3 ns | 1.04 ns | tt sample 1 | extracted comparator and clock buffers | `tayres` |
| decision_corners: the same without mismatch (the run of commit 273da03, after the repair) | at most 3 ns | 1.93 ns | ss_cold | extracted comparator and clock buffers | `comparator`, `tayres` |
| bias_startup: every bias current against its final value 1 us after vdd has risen in 1 us | within 5% | 0.011 % | ss_hot | extracted bias generator | `bias` |
| clock_load_p1a: the stage's load on the p1a buffer, charge of an edge over the supply | at most 245 fF (the block benches' load) | 221 fF | ss_hot | every block extracted, stage wires | `tayres` |
| clock_load_p1ab: the stage's load on the p1ab buffer, charge of an edge over the supply | at most 280 fF (the block benches' load) | 256 fF | ss_hot | every block extracted, stage wires | `tayres` |
| clock_load_p1: the stage's load on the p1 buffer, charge of an edge over the supply | at most 165 fF (the block benches' load) | 150 fF | ff_cold | every block extracted, stage wires | `tayres` |
| clock_load_p1b: the stage's load on the p1b buffer, charge of an edge over the supply | at most 192 fF (the block benches' load) | 176 fF | ff_cold | every block extracted, stage wires | `tayres` |
| clock_load_p2: the stage's load on the p2 buffer, charge of an edge over the supply | at most 163 fF (the block benches' load) | 149 fF | ff_cold | every block extracted, stage wires | `tayres` |
| clock_load_p2b: the stage's load on the p2b buffer, charge of an edge over the supply | at most 165 fF (the block benches' load) | 150 fF | ff_cold | every block extracted, stage wires | `tayres` |
| sndr_static: SNDR of the model with the OTA's gain against swing and the capacitors alone | at least 57 dB | 61.79 dB | ss_hot | model, parameters from the `ota` and `mim` benches and the netlist | `tayres` |
| wires_in_step: benches/core_wires.spice against the core's extraction | at most 0.01 fF | 0.0001 fF | one netlist | extracted core | `core` |
| stage_wires_in_step: benches/stage_wires.spice against the stage's extraction | at most 0.01 fF | 0.0001 fF | one netlist | extracted stage | `stage` |

Noise (row 4) counts the stage's own devices. The charge that each phase freezes is taken from the
current through the unity-feedback gates, and in hold it is the charge that the load copy samples at
the fall of phi2a. The shares that are printed beside it and not counted are the load copy's own
devices (0.184 mV in hold) and the bench's sources (0.012 mV in sampling). The
figure is an estimate from `.noise` in each frozen phase, because ngspice has no periodic noise
analysis. The frozen operating point sits 2.1 mV from vcm (row noise_cm; failure note "Common
mode of the frozen noise operating point").

The comparator was repaired after that run. Its decision had slowed from 1.77 ns on the schematic to
2.92 ns drawn at ss_cold, because the latch's own wiring was charged by a latch pair with little
overdrive; wider preamplifier loads and latch tail bring it to 1.93 ns in the run of commit 273da03
(failure note "Decision time of the drawn comparator"). The rise of its offset sigma from 3.24 to
4.34 mV was separated by simulation as sampling spread of 20 draws, not the drawing, which adds about
2% (failure note "Comparator offset after drawing"); the run of commit 273da03 reads 3.24 mV. The
bias generator draws 50 uA with its reference, against the 40 uA that the plan's table of blocks sets
for it (row 6 is met at 0.667 mW).

For the S/H, signoff/pending lists no open item: every row of the specification is met, with every block drawn and
extracted. The second stage's open items are listed above, and signoff/pending also holds the second stage's layout, the two-stage model, the flow and its reset test, the known-answer cases that the new benches' own arithmetic still lacks, and CI's concurrency (at most nproc simulations at once). Outside CI, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (doc/crossings.rst, made on commit 7cd8aed, with every block extracted and the
earlier print step of T/500): settle is met at all four (0.578 mV at worst, fast devices at 100 C and
1.62 V), while the 10 MS/s stretch row, which gates nothing and is met at tt only, fails at ss_hot
and misses at fast devices, 100 C and 1.62 V (2.68 mV) and at slow devices with fast passives (2.86 mV).
The ss_hot figure is from a run outside CI, `signoff sim signoff/tayres.toml step --corner ss_hot --at
fsample=10e6` in the clean clone of commit 7c1bdfb (every block extracted, stage wires): 3.20 mV at the
end of the 40 ns hold, against 0.549 mV at tt in the same way (the nominal run of each; the mismatch
samples that the command also started were stopped unfinished); CI runs the row at tt alone.

Planted faults, each a patch that signoff applies to a copy, each caught in the runs above:

| Fault | Patch | What it does | Caught by |
|---|---|---|---|
| clkbuf_phi1a_from_phi1 | tests/faults/clkbuf_phi1a_from_phi1.patch | the phi1a buffer chain fed from phi1, in the schematic and the layout | clock_lead_rise missed at every corner, 0.08 to 0.15 ns (`tayres`) |
| bias_cascode_tail_short | tests/faults/bias_cascode_tail_short.patch | the long device under the NMOS cascode bias diode 3 um long instead of 7 um, which takes about 20 dB off the OTA's gain | sndr_static missed at every corner, 51.1 to 56.1 dB (`tayres`) |
| core_cf_column_on_sump | tests/faults/core_cf_column_on_sump.patch | one CF column of the array on the other summing node | LVS of the core (`core`) |
| stage_refsw_select_copied | tests/faults/stage_refsw_select_copied.patch | the inm side's reference switch wired as a copy of the inp side's, so both bottom plates take the same reference | LVS of the stage (`stage`) |
| correction_mdac_weight_128 | tests/faults/correction_mdac_weight_128.patch | the second stage's digit weighted 128 codes instead of 256 in rtl/correction.sv | correction, 1,474 failing codes (`mdac`, run of commit 273da03) |
| correction_missing_reset | tests/faults/correction_missing_reset.patch | the output register left out of the reset | correction_reset, unknown and set bits after reset (`mdac`, run of commit 273da03) |

## Floorplan of the sample-and-hold

The block diagram is the floorplan of the drawn stage, `tayres`, 189.2 x 356.0 um (layout/tayres.tcl;
picture in doc/stage_layout.png), with the signal running from the top edge to the bottom one:

```
 top edge:  inp          refp refm  phi1 phi1a phi2   vcm                         inm
          +------------------------------------------------------------------------------+
          | [bootstrap]  [refsw]        [clkbuf]             [refsw]    [bootstrap]      |
          |  inp->botp    botp to       phi1, phi1a, phi2    botm to    inm->botm        |
          |  on p1        refp/refm     -> p1, p1a, p2       refp/refm  on p1            |
          |               by d          and complements      by db      (mirrored)       |
          |                            [comparator]                                      |
          |                             botp - botm at p1a                               |
      d <-+                             -> d, db to both refsw                           |
          |  ===== botp bus (metal3) =====          ===== botm bus (metal3) =====        |
          | trunks +----------------------- core -----------------------+ trunks         |
          | p1a    | capacitor array, columns CSp CFp CSm CFm CFm CSm    | p1a           |
          | p1ab   | CFp CSp, in a ring of dummies; top plates are the   | p1ab          |
          | vcm    | summing nodes sumn and sump                         | vcm           |
          | p1     | phi1a gates   OTA (telescopic cascode)  phi1a gates | p2            |
          | p1b    |               and CMFB                              | p2b           |
          |        +-----------------------------------------------------+               |
    vdd ->+                          [bias]  ibias -> every bias voltage                 +<- vss
          +------------------------------------------------------------------------------+
 bottom edge:         outp         ibias                          outm
```

`vdd` enters at one pin and splits there into two rails, one for the core and the bias generator and
one for the switch row and the comparator. Nothing is drawn over the capacitor array or the OTA's input
pair.

## Behavioural model

model/ holds the model of the stage in Python (numpy and scipy). For each sample the comparator decides
on the input at the instant phi1a falls at the gates (the bench clock's edge plus the delay of the
phi1a buffers), against its offset. The stage holds its input as it was a lead ahead of the bench's
phi1a edge, which the `aperture` bench measures on the whole stage with ramps of both signs. The held
output solves vout = CS/CF (vin - vplate) - e(vout)/beta, where e is the OTA's input against its
output swing, and then settles from 0 V by slewing and one time constant. The stage's own noise of each
phase is added from a fixed seed. Every parameter comes from a block bench that the model runs at the
corner through signoff's header and netlist, and the capacitors (MIM units and extracted wiring of each
summing node) from that netlist:

| Parameter | Bench |
|---|---|
| OTA input against output swing, gm, gate capacitance | `ota` |
| hold-loop time constant, 1/(2 pi f_u) | `loop` |
| slew rate, the steepest output slope of a full-scale step (a low estimate where the settling is linear) | `step` |
| delay of the phi1a buffers | `clkbuf` |
| sampling instant: the lead ahead of the bench's phi1a edge | `aperture` |
| comparator offset | `offset` |
| noise of each phase, the stage's own devices | `noise` |
| MIM unit capacitance at the corner | `mim` |

Three command benches in signoff/tayres.toml run it: `model` prints sndr_db for a 4,096-sample
full-scale sine at 1965/4096 of fsample behind an ideal quantizer of 1.95 mV steps over +/-0.6 V;
`agreement` runs the `ramp` bench on the transistors at tt and the model on the same inputs with the
transistors' bits and no noise, and prints rms_mv; `model_static` keeps only the static error and the
capacitors, runs in a minute or two at each corner, and is what the bias fault turns from met to
missed. To run one while designing:

    signoff sim signoff/tayres.toml model --corner ss_hot
    signoff sim signoff/tayres.toml agreement --corner tt

The model leaves out the charge injection of the switches, the comparator's noise and the slower
settling tail that the transistors show at the slow corners (0.05 mV in the last 10 ns of the hold at
ss_cold). Against the transistors it keeps a gain about 0.015% high (the input pair's gate-drain
charge and the OTA's input in the stage, the datasheet's section on the model). The SNDR counts the
stage's own noise and not the load copy's, which belongs to the next stage. The tests in
tests/test_model.py and tests/test_spectrum.py check the equations, the parameter reading, the decks'
set-up at a corner and the SNDR code against cases with known answers. One case is a listed miss: an
8,192-sample record of 3,930 periods, which repeats the 4,096-sample record, is rejected by the SNDR
code (`xfail` in tests/test_spectrum.py), while the same length with 3,931 periods passes.

## Layout

![stage layout](doc/stage_layout.png)

`make layout` runs one Magic script a drawn block, each sourcing layout/draw.tcl (rectangles, wires,
vias, kit devices, rows of fingers, channel tracks, pins), and writes build/layout/NAME.gds; then
layout/tayres.tcl places the blocks and draws every wire between them, and writes
build/layout/tayres.gds and its abstract view build/layout/tayres.lef. The stage is 189.2 x 356.0 um.
Each script takes its device sizes from one table at its top. The matching that each block needs:

| Block | Script | Size (um) | Matching |
|---|---|---|---|
| core | layout/core.tcl | 154.4 x 206.2 | CS and CF in one array of 8 x 3 units of 250 fF in common centroid (CSp, CFp, CSm, CFm, CFm, CSm, CFp, CSp by column) inside a ring of dummy units; the OTA's input pair ABBA over BAAB; mirrored gate banks |
| bootstrap | layout/bootstrap.tcl | 34.7 x 48.5 | drawn once, placed twice mirrored; its boosted nodes (the boost capacitor's top, the switch gate) stay inside the cell, and no wire of the stage crosses the cell: the stage's metal2 reaches it only at its ports, 0.3 um inside its edge (read from the GDS with KLayout) |
| refsw | layout/refsw.tcl | 19.0 x 22.5 | drawn once, placed twice mirrored |
| comparator | layout/comparator.tcl | 41.6 x 23.3 | input pair and preamplifier loads in common centroid with dummies; ringed by substrate taps |
| clkbuf | layout/clkbuf.tcl | 38.4 x 15.7 | the three chains drawn by one procedure, each with its true and complement drivers side by side in the same columns and tracks; ringed by substrate taps |
| bias | layout/bias.tcl | 58.7 x 40.5 | PMOS mirror units of 12 um fingers in common-centroid order (D A B D C D B A D) with a dummy island at each end, their cascodes in the same order; the NMOS devices one finger each in one row with dummies at both ends, not interleaved |

The plan's wiring rules hold in layout/tayres.tcl: nothing over the capacitor array or the OTA's input
pair, the clocks down both sides of the array by mirrored trunks, `botp` and `botm` as mirrored
metal3 buses, `vdd` as two rails joined at the pin. On the stage's extraction the summing nodes'
coupling stays as on the core's (rows coupling_sumn, coupling_sump and coupling_clocks of
signoff/stage.toml):

| Summing node | Wiring capacitance | CS side minus CF side | Coupling to p1 | Coupling to p2 |
|---|---|---|---|---|
| sumn | 202.5 fF | +0.043 fF | 0.269 fF | 0.079 fF |
| sump | 200.7 fF | +0.040 fF | 0.269 fF | 0.079 fF |

About 66 fF of each node's wiring is Magic's count of the metal4 contact over each unit's bottom plate,
equal on the CS and CF sides. The CS-CF balance rests on a trim of the CS columns' bottom-plate straps
in layout/core.tcl (`trim`), which must be tuned again after any change near the summing nodes. p1 and
p2 switch after phi1a has isolated the summing nodes, so a difference in their coupling to the two
nodes is an offset in the hold (1.8 V times the difference over CF). The pins and their places are in
the datasheet's section on the layout.

## Views

| View | Files | Made by |
|---|---|---|
| schematics of the leaves | xschem/NAME.sch and .sym (`ota`, `cmfb`, `caps`, `bootstrap`, `comparator`, `refsw`, `clkbuf`, `bias`, and the second stage's `mdac_caps`, `threshold`, `dacsw`) | drawn in xschem; `make netlists` writes build/xschem/NAME.spice |
| SPICE of the core and the stage | spice/core.spice (OTA, CMFB, capacitors and the phi1a gates), spice/tayres.spice (the stage, devices only), spice/mdac_core.spice, spice/threshold_ladder.spice and spice/mdac.spice (the second stage) | source, not generated; the reasons for the sizes beside the devices |
| correction logic | rtl/correction.sv (synthesisable), rtl/correction_cosim.sv (its one-vector wrapper for ngspice's d_cosim), rtl/correction_tb.sv and rtl/correction_reset_tb.sv (Icarus testbenches) | source, not generated; `make` compiles build/rtl/correction_cosim.vvp with Icarus for the `pipeline` bench, and `make rtl-check` runs both testbenches, the d_cosim check deck and a Yosys synthesis |
| layout scripts | layout/draw.tcl (the drawing procedures), layout/core.tcl, bootstrap.tcl, refsw.tcl, comparator.tcl, clkbuf.tcl, bias.tcl (one a drawn block), layout/tayres.tcl (the stage) | source, not generated; each takes its sizes from one table at its top |
| GDS and abstract view | build/layout/NAME.gds for each drawn block, build/layout/tayres.gds and build/layout/tayres.lef | `make layout` (Magic); not committed |
| extracted netlists | build/signoff/CONFIG/netlists/CELL.spice | `signoff run` (Magic extraction with capacitance); not committed |
| wires from the extractions | benches/core_wires.spice (the core's capacitances for the opened stage), benches/stage_wires.spice (the wires between the blocks) | `make core-wires` (layout/wires.py), `make stage-wires` (layout/stage_wires.py); committed with their generators, held in step by rows wires_in_step and stage_wires_in_step |
| benches | benches/*.sp, one ngspice deck a bench, with the shared stimulus and loads | source, not generated; run by `signoff run` and `signoff sim` |
| model | model/*.py | source, not generated; run by the `model`, `agreement` and `model_static` benches; model/pipeline.py (the converter's ideal pipeline with comparator offsets) and model/correction_bench.py drive the logic's benches |
| datasheet | doc/datasheet.rst, doc/results.rst and the PNG plots in doc/ | source, not generated, except doc/results.rst and the plots: doc/results.py writes results.rst from a whole run, `make datasheet` remakes the plots (doc/plots.py, layout/png.py) |

## Use

On a fresh machine with the tools below, from a clone:

    make         # netlists the schematics, draws every block and the stage, runs the pipeline bench at typical
    make test    # the project's tests, then signoff run on every configuration in signoff/, then the open items

`make test` is what `.ci/run` calls. It makes a virtual environment in build/venv with numpy, scipy,
pytest and matplotlib at the versions in model/requirements.txt (`make venv`, from the Python package
index), runs the tests of the project's own code with pytest (tests/), draws every block and the stage
(`make layout`), then runs `signoff run` on signoff/tayres.toml and signoff/mdac.toml in the background,
each with a run on every core, while the small configurations (bias, bootstrap, clkbuf, comparator,
core, refsw, stage) run beside them one after another, two runs at a time, and prints the open items.
On 8 cores that is up to 18 runs at once, not the at most nproc that the plan asks (signoff/pending,
ci-concurrency). On a clean clone with an empty HOME on 8 cores, the whole `.ci/run` of commit 7c1bdfb
took 5868 s (exit 0), against 3589 s for commit 273da03, whose circuits, benches and Makefile are the
same: the `pipeline` runs took 58 to 63 minutes each against 36 to 41, so the machine ran slower (failure
note "Ramp and model runs past signoff's time-out in CI"). Its minutes per bench, each the sum over the
bench's run folders of the time from a folder's first file to its last write, one ngspice thread a
run (the commands `model` and `agreement` run their block benches one after another):

| Configuration | Bench | Runs | Run-minutes | Longest run (min) |
|---|---|---|---|---|
| `mdac` | pipeline | 4 | 245 | 63.4 |
| `mdac` | mdac_step | 24 | 190 | 9.6 |
| `tayres` | step | 25 | 189 | 8.2 |
| `mdac` | threshold | 34 | 148 | 5.1 |
| `tayres` | ramp | 4 | 121 | 31.3 |
| `tayres` | model | 2 | 69 | 36.9 |
| `tayres` | offset | 30 | 67 | 2.7 |
| `tayres` | startup | 4 | 63 | 16.3 |
| `tayres` | residue | 4 | 59 | 15.6 |
| `stage` | residue | 4 | 54 | 14.2 |
| `mdac` | mdac_startup | 4 | 53 | 13.7 |
| `tayres` | clock_load | 4 | 53 | 13.4 |
| `mdac` | mdac_loop | 4 | 43 | 11.9 |
| `tayres` | loop | 4 | 38 | 10.6 |
| `core` | step | 5 | 29 | 6.4 |
| `tayres` | agreement | 1 | 29 | 28.8 |
| `mdac` | dacsw | 4 | 24 | 6.0 |
| `tayres` | ota | 5 | 17 | 14.0 |
| `tayres` | noise | 1 | 12 | 12.2 |
| `comparator` | decision | 4 | 8 | 2.5 |
| `tayres` | model_static | 4 | 7 | 5.4 |
| `tayres` | decision | 4 | 5 | 1.5 |
| the rest | switches, clkbuf, bias_startup, correction, correction_reset, wires, coupling, stage_wires, and the six planted faults | | 14 | 1.0 |
| all | | | 1536 | |

Since up to 18 runs shared 8 cores, a run-minute here is about half a core-minute: the whole run had
at most 8 x 97.8 = 782 core-minutes, against the plan's aim of 250 for the whole `.ci/run`. No single run's
CPU time was recorded. Before the second stage, the whole `.ci/run` of commit c418dbf took 1279 s: `make venv`, the tests and
every configuration, with signoff/tayres.toml ending about 1,250 s after the start (its rows 1,233 s)
and the small configurations ending after about 12 minutes beside it; the longest single runs were the
`model` bench at ss_cold (508 s, with the block benches that it runs) and the `ramp` bench (459 s). The
whole-stage transients print at T/250 (0.8 ns at 5 MS/s), which moved the `step` figure at ss_hot by
0.0002 mV from T/2000 to T/1000, 0.000003 mV from T/1000 to T/500 and 0.0007 mV from T/500 to T/250
(failure note "Whole run past 30 minutes with every leaf extracted"). `.ci/run` calls `make venv` and
`make test` only, since `make test` runs the main job's bench among the rest. The last line of each
`signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in signoff/pending.

`make datasheet` reruns the `agreement`, `step`, `model` and `noise` benches named in the datasheet's
captions and remakes its plots with doc/plots.py and layout/png.py. After a whole run,
`build/venv/bin/python doc/results.py` rewrites the datasheet's table of results (doc/results.rst)
from build/signoff.

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's
ranges that the four corners do not reach, and writes doc/crossings.rst.

The project needs these tools on PATH: `signoff` (the sign-off command, which runs the benches at each
corner, checks DRC, LVS, extraction and the abstract view of the drawn blocks and the stage, and
judges every row), `xschem`, `ngspice`, `magic`, `netgen` and `klayout`, and the sky130A kit under
`$PDK_ROOT` (default /opt/pdk).

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (`ota`, `cmfb`, `caps`, `bootstrap`, `comparator`, `refsw`, `clkbuf`, `bias`, `mdac_caps`, `threshold`, `dacsw`), and the xschemrc |
| spice/ | `core.spice` (OTA, CMFB, capacitors and the phi1a gates), `tayres.spice` (the whole stage, devices only), `mdac_core.spice`, `threshold_ladder.spice` and `mdac.spice` (the second stage) |
| rtl/ | the correction logic, its d_cosim wrapper and its two Icarus testbenches |
| layout/ | `draw.tcl` (the drawing procedures), one script a drawn block (`core.tcl`, `bootstrap.tcl`, `refsw.tcl`, `comparator.tcl`, `clkbuf.tcl`, `bias.tcl`), `tayres.tcl` (the stage), `coupling.py` (summing-node coupling of an extraction), `wires.py` and `stage_wires.py` (the extractions' capacitances for the benches), `png.py` (the layout pictures) |
| benches/ | ngspice decks, one a bench, the shared stimulus, the stage's clock loads for the block benches (`clock_loads.spice`), the generated `core_wires.spice` and `stage_wires.spice`, and `crossings.py` with its corners |
| signoff/ | one configuration a drawn block (`core`, `bootstrap`, `refsw`, `comparator`, `clkbuf`, `bias`), `stage.toml` (the stage drawn whole), `tayres.toml` (the whole stage at every corner, and the model), `mdac.toml` (the two stages and the correction logic), the locked NAME.limits.toml beside each, and `pending` |
| model/ | the behavioural model: the stage's equations (`stage.py`), its parameters from block benches and the netlist (`parameters.py`), the decks' set-up at a corner (`decks.py`), the benches' stimulus (`stimulus.py`), the SNDR code (`spectrum.py`) and the command benches (`bench.py`) |
| tests/ | tests of the model, the SNDR code, the coupling and wiring scripts, their cases (cases/), and the planted faults (faults/) |
| doc/ | the datasheet with its plots and their generators (`plots.py`, `results.py`), the design review, the crossings record and failure notes (failures/) |

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inm` | in | analog input, driven through 50 ohm |
| `outp`, `outm` | out | residue, loaded by a copy of the stage |
| `d` | out | comparator bit, valid from 3 ns after phi1a falls until phi1a rises again |
| `phi1`, `phi1a`, `phi2` | in | non-overlapping clocks, CMOS levels |
| `refp`, `refm`, `vcm` | in | references (vcm +/- 0.25 V) and common mode (0.9 V) |
| `ibias` | in | the bench sinks 10 uA x fsample / 5 MS/s from this pin |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

`mdac` has the same ports under its own names, so the same clock buffers and stimulus serve it:

| Port | Direction | Function |
|---|---|---|
| `inp`, `inm` | in | r1 from the S/H |
| `outp`, `outm` | out | r2 = 2 r1 - d2 x 1 V, loaded by a copy of the stage |
| `hi`, `lo` | out | r1 above +0.25 V, r1 above -0.25 V, valid from 3 ns after its phi1a falls until it rises again |
| `phi1`, `phi1a`, `phi2` | in | its sampling, early and hold phases, driven with the system's phi2, phi2a and phi1 |
| `ref2p`, `ref2m`, `vcm` | in | 1.4 V, 0.4 V and 0.9 V, each through 50 ohm |
| `ibias` | in | its own bias generator's reference, 10 uA x fsample / 5 MS/s |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

`correction`:

| Port | Direction | Function |
|---|---|---|
| `clk` | in | the sample rate, rising at 3T/4 and falling at T/4 of the S/H's clock period |
| `rst_n` | in | asynchronous clear of every register, active low |
| `d1` | in | the S/H's bit, taken on the rising edge |
| `hi[8:0]`, `lo[8:0]` | in | index i holds stage i + 2; odd stages are taken on the rising edge, even stages (the second stage among them) on the falling edge |
| `code[9:0]` | out | the corrected code, loaded on the rising edge 5 periods after the one that takes its sample's D1 (latency 5 periods); 0 for the first 5 periods after reset |
