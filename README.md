# tayres

tayres is a fully differential mixed-mode sample-and-hold for the first stage of a 10-bit, 5 MS/s
pipelined ADC in SKY130 (sky130A), drawn at transistor level. While sampling, the OTA sits in unity
feedback and CS charges to the input less the OTA offset, with the output-side plate of CF held at vcm
so that CF stores the offset too. At the early falling edge of phi1a a comparator fed from the sampling
switches decides one bit. In hold the bottom plates of CS go to refp or refm by that bit, so the output
is Vin - Vref/2 or Vin + Vref/2 and the OTA swings only half of the 2 Vpp input range. The IP has no
logic, so there is no logic bench or flow. A Python model of the stage's errors and noise, with its
parameters from block benches at each corner, gives the SNDR behind an ideal quantizer. The datasheet
is doc/datasheet.rst.

```
                 p1                  p1a: unity feedback, CF plate at vcm
  inp -50R-[bootstrap]--botp--+--||-CS--+-- sumn --+-----------||-CF--+-- p1ab --+
                              |         |          |   +-----+        |          |
                              |      [refsw]       +---| -   |        |          |
                              |   refp/refm by d       | OTA |--------+----------+--> outp
                              |                    +---| +   |------------------------> outm
                        [comparator]-- d           |   +-----+   (mirror image for the inm side)
                              |                    |      ^ cmc
  inm -50R-[bootstrap]--botm--+--||-CS--+-- sump --+   [cmfb] senses outp, outm on p1 and p2

  [clkbuf]: phi1, phi1a, phi2 -> p1, p1a, p2 and complements      [bias]: ibias -> every bias voltage
```

## Results

The figures below come from two runs of `signoff`, as `make test` runs them in `.ci/run` on a clean
clone of commit b1301e9: `signoff run signoff/tayres.toml` (the whole stage at every corner, and the
model) and `signoff run signoff/core.toml` (the drawn core: DRC, LVS, extraction and row (1)). In both,
the core (OTA, CMFB, CS and CF with their gates) is the layout extracted by Magic with capacitance only,
and the other blocks are their schematics with junction areas and estimated wire loads. `loop` and
`noise` open the stage inside, so they build it from the core's blocks on the schematic, with every
capacitance of the extracted core added from benches/core_wires.spice (written by `make core-wires`
with layout/wires.py, held in step with the extraction by row wires_in_step); their rows are schematic
figures with the extraction's capacitance. Rows (7) sndr and sndr_static come from the Python model
with its parameters from block benches at the same corner, and agreement compares the model with the
extracted core. Each figure is the worst over the corners listed: tt (1.8 V, 27 C), ss_hot (1.62 V,
100 C), ss_cold (1.62 V, 0 C) and ff_cold (1.98 V, 0 C), with slow and fast passives at the extremes.
Both runs end SIGNOFF PASS. The datasheet (doc/datasheet.rst) gives every row at each corner.

| Row | Limit | Worst value | Where | Source and run | Status |
|---|---|---|---|---|---|
| function_typ: residue error over a 12-input staircase | at most 0.98 mV | 0.342 mV | tt | extracted core, `signoff run signoff/tayres.toml` | met |
| function: the same at every corner | at most 0.98 mV | 0.428 mV | ss_hot | extracted core, `signoff run signoff/tayres.toml` | met |
| (1) settle: residue error after full-scale steps, 90 ns hold | at most 0.98 mV | 0.447 mV | ss_cold | extracted core, `signoff run signoff/tayres.toml`, `signoff run signoff/core.toml` | met |
| settle_mismatch: mean + 3 sigma of 20 samples | at most 0.98 mV | 0.757 mV | tt | extracted core, `signoff run signoff/tayres.toml` | met (attempt 2) |
| (2) swing: peak differential output on a full-scale ramp | at most 0.6 V | 0.529 V | ff_cold | extracted core, `signoff run signoff/tayres.toml` | met |
| (3) hold_pm: hold-loop phase margin | at least 60 deg | 88.9 deg | ss_cold | schematic with the extraction's capacitance, `signoff run signoff/tayres.toml` | met |
| sample_pm: sampling-loop phase margin | at least 60 deg | 75.6 deg | ss_cold | schematic with the extraction's capacitance, `signoff run signoff/tayres.toml` | met |
| (3) cmfb_pm: CMFB phase margin, worse phase | at least 50 deg | 91.9 deg | ff_cold | schematic with the extraction's capacitance, `signoff run signoff/tayres.toml` | met |
| (4) noise: input-referred, the stage's own devices, .noise estimate with sampled kT/C | at most 0.3 mV | 0.252 mV (sampling 0.211, hold 0.137) | tt, 100 C | schematic with the extraction's capacitance, `signoff run signoff/tayres.toml` | met |
| (5) offset: comparator offset sigma, 30 samples | at most 8 mV | 3.24 mV | tt | schematic, `signoff run signoff/tayres.toml` | met |
| (6) power: supply power of the stage | at most 0.8 mW | 0.674 mW | tt | extracted core, `signoff run signoff/tayres.toml` | met |
| (7) sndr: model, 2.4 MHz full-scale sine, ideal quantizer of 1.95 mV | at least 57 dB | 60.9 dB (61.0 at ss_hot) | ss_cold | model, parameters from block benches, `signoff run signoff/tayres.toml` | met |
| agreement: model against transistors on a 32-sample ramp, rms of the residues' difference | at most 0.4 mV | 0.117 mV (mean 0.106, largest 0.195) | tt | model against the extracted core, `signoff run signoff/tayres.toml` | met |
| startup: residue error in the 20th hold after power-up | at most 0.98 mV | 0.169 mV | ss_cold | extracted core, `signoff run signoff/tayres.toml` | met |
| settle_10msps (stretch): 40 ns hold at 10 MS/s | at most 0.98 mV | 0.538 mV | tt | extracted core, `signoff run signoff/tayres.toml` | met, gates nothing |

Rows of the project's own, from the same runs:

| Row | Limit | Worst value | Where | Source and run |
|---|---|---|---|---|
| coupling_sumn, coupling_sump: summing-node coupling, CS side minus CF side | at most 0.2 fF | 0.043 fF | every corner (one netlist) | extracted core, `signoff run signoff/core.toml` |
| coupling_clocks: coupling of p1 and of p2 to sumn minus that to sump | at most 0.05 fF | 0.000 fF | every corner (one netlist) | extracted core, `signoff run signoff/core.toml` |
| loop_cm, noise_cm: operating-point common mode under ac and .noise | at most 20 mV from vcm | 19.2 mV | tt, 100 C | schematic with the extraction's capacitance, `signoff run signoff/tayres.toml` |
| boot_ron, boot_flat: bootstrapped switch from 0.4 to 1.4 V | at most 150 ohm, 20% | 73.5 ohm, 10.6% | ss_hot | schematic, `signoff run signoff/tayres.toml` |
| refsw_ron, refsw_ron_low: reference switch at 1.15 V and 0.65 V | at most 300 ohm | 213 ohm | ss_hot | schematic, `signoff run signoff/tayres.toml` |
| ota_static: OTA static error at a 0.5 V residue | at most 0.40 mV | 0.149 mV | ss_hot | schematic, `signoff run signoff/tayres.toml` |
| ota_static_fast_hot: the same at ff, 1.62 V, 100 C | at most 0.40 mV | 0.168 mV | ff, 1.62 V, 100 C | schematic, `signoff run signoff/tayres.toml` |
| clock_lead_rise, clock_lead_fall: phi1a ahead of phi1 | at least 1 ns | 1.96 ns | ss_cold | schematic, `signoff run signoff/tayres.toml` |
| decision: comparator decision for 1 mV past its offset, 2 mismatch samples | at most 3 ns | 0.69 ns | tt | schematic, `signoff run signoff/tayres.toml` |
| decision_corners: the same without mismatch | at most 3 ns | 1.77 ns | ss_cold | schematic, `signoff run signoff/tayres.toml` |
| clock_load_p1a, clock_load_p1ab: the stage's load on the phi1a buffers, charge of an edge over the supply | at most 195 fF, 215 fF (the block benches' loads) | 176 fF, 196 fF | ss_hot | extracted core, `signoff run signoff/tayres.toml` |
| clock_load_p1, _p1b, _p2, _p2b: the same on the phi1 and phi2 buffers | at most 85, 115, 100, 100 fF | 77, 104, 92, 92 fF | ff_cold, ss_hot | extracted core, `signoff run signoff/tayres.toml` |
| sndr_static: SNDR of the model with the OTA's gain against swing and the capacitors alone | at least 57 dB | 61.8 dB | ss_cold | model, parameters from the `ota` and `mim` benches and the netlist, `signoff run signoff/tayres.toml` |
| wires_in_step: benches/core_wires.spice against the extraction | at most 0.01 fF | 0.0001 fF | one netlist | extracted core, `signoff run signoff/core.toml` |

Noise (row 4) counts the stage's own devices. The charge that each phase freezes is taken from the
current through the unity-feedback gates, and in hold it is the charge that the load copy samples at
the fall of phi2a. The shares that are printed beside it and not counted are the load copy's own
devices (0.184 mV in hold, 0.001 mV in sampling) and the bench's sources (0.012 mV in sampling). The figure is an estimate from `.noise`
in each frozen phase, because ngspice has no periodic noise analysis.

signoff/pending lists no open item: every row of the specification is met. settle_mismatch, which the
extracted core first missed by 0.014 mV, is met since the clock tracks were moved away from the summing
buses (attempt 2, failure note "Mismatch settling on the extracted core"). Outside CI, `make crossings`
runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst,
extracted core): settle is met at all four (0.595 mV at worst, fast devices at 100 C and 1.62 V),
while the 10 MS/s stretch row, which gates nothing, misses at fast devices, 100 C and 1.62 V
(2.70 mV) and at slow devices with fast passives (2.88 mV).

Planted faults, each a patch that signoff applies to a copy: tests/faults/clkbuf_phi1a_from_phi1.patch
(the phi1a buffer chain fed from phi1) turns clock_lead_rise from met to missed,
tests/faults/bias_cascode_tail_short.patch (the long device under the NMOS cascode bias diode drawn
3 um long instead of 7 um, which takes about 20 dB off the OTA's gain) turns the model's sndr_static
from met to missed at ss_hot and ss_cold (the row's corners; at tt and ff_cold the fault leaves the
`ota` bench no crossing, failure note "Model fault voided at tt and ff_cold"), and
tests/faults/core_cf_column_on_sump.patch (one CF column of the array on the
other summing node) fails the core's LVS. All three are caught in the runs above.

## Behavioural model

model/ holds the model of the stage in Python (numpy and scipy). For each sample the comparator decides
on the input at the instant phi1a falls at the gates (the bench clock's edge plus the delay of the
phi1a buffers), against its offset. The charge on CS lags that instant by the aperture
(CS + CF + Cp)/gm, since the OTA in unity feedback supplies CS's current through its own output. The
held output solves vout = CS/CF (vin - vplate) - e(vout)/beta, where e is the OTA's input against its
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
| comparator offset | `offset` |
| noise of each phase, the stage's own devices | `noise` |
| MIM unit capacitance at the corner | `mim` |

Three command benches in signoff/tayres.toml run it: `model` prints sndr_db for a 4,096-sample
full-scale sine at 1965/4096 of fsample behind an ideal quantizer of 1.95 mV steps over +/-0.6 V;
`agreement` runs the `ramp` bench on the transistors at tt and the model on the same inputs with the
transistors' bits and no noise, and prints rms_mv; `model_static` keeps only the static error and the
capacitors and runs in seconds at the slow corners, which the model's fault aims at. To run one while designing:

    signoff sim signoff/tayres.toml model --corner ss_hot      # about 4 minutes
    signoff sim signoff/tayres.toml agreement --corner tt      # about 8 minutes

The model leaves out the charge injection of the switches, the comparator's noise and the slower
settling tail that the transistors show at the slow corners (0.05 mV in the last 10 ns of the hold at
ss_cold). The SNDR counts the stage's own noise and not the load copy's, which belongs to the next
stage. The tests in tests/test_model.py and tests/test_spectrum.py check the equations, the parameter
reading, the decks' set-up at a corner and the SNDR code against cases with known answers. One case is a listed miss: an
8,192-sample record of 3,930 periods, which repeats the 4,096-sample record, is rejected by the SNDR
code (`xfail` in tests/test_spectrum.py), while the same length with 3,931 periods passes.

## Layout of the core

![core layout](doc/core_layout.png)

`make layout` runs layout/core.tcl in Magic and writes build/layout/core.gds, 154.4 x 204.2 um. CS and
CF share one array of 8 x 3 units of 250 fF inside a ring of 26 dummy units on vss. Every capacitor
has two columns placed symmetrically about the array's centre (CSp, CFp, CSm, CFm, CFm, CSm, CFp, CSp),
and the top plates are the summing nodes. The OTA sits on the array's axis below it, with its input
pair in ABBA order over BAAB, and the phi1a, plate and CMFB gates sit in mirrored banks on each side.
From the extracted netlist (`python3 layout/coupling.py`, held by rows coupling_sumn, coupling_sump and
coupling_clocks of signoff/core.toml):

| Summing node | Wiring capacitance | CS side minus CF side | Coupling to p1 | Coupling to p2 |
|---|---|---|---|---|
| sumn | 202.5 fF | +0.043 fF | 0.269 fF | 0.079 fF |
| sump | 200.7 fF | +0.040 fF | 0.269 fF | 0.079 fF |

About 66 fF of each node's wiring is Magic's count of the metal4 contact over each unit's bottom plate,
equal on the CS and CF sides. The CS-CF balance rests on a trim of the CS columns' bottom-plate straps
in layout/core.tcl (`trim`), which must be tuned again after any change near the summing nodes. p1 and
p2 switch after phi1a has isolated the summing nodes, so a difference in their coupling to the two
nodes is an offset in the hold (1.8 V times the difference over CF); the banks' clock tracks sit
6.6 um under the sumn bus for that reason.

## Use

On a fresh machine with the tools below, from a clone:

    make         # netlists the schematics, draws the core and runs the residue bench at typical
    make test    # signoff run on every configuration in signoff/, then the open items

`make test` is what `.ci/run` calls. It makes a virtual environment in build/venv with numpy, scipy,
pytest and matplotlib at the versions in model/requirements.txt (`make venv`, from the Python package
index), runs the tests of the project's own code with pytest (tests/), draws the core (`make layout`),
then runs `signoff run` on signoff/core.toml and signoff/tayres.toml and prints the open items. On a
clean clone with an empty HOME on 8 cores, the whole `.ci/run` of commit b1301e9 took 1324 s, of which
the core's rows took 96 s and the whole stage's 1006 s; the longest single runs are the ramp bench on
the extracted core (459 s at ff_cold) and the agreement bench (423 s at tt, with its own ramp). The
last line of each `signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list in signoff/pending.

`make datasheet` reruns the `agreement`, `step`, `model` and `noise` benches named in the datasheet's
captions (about 16 minutes) and remakes its plots with doc/plots.py and layout/png.py. After a whole
run, `build/venv/bin/python doc/results.py` rewrites the datasheet's table of results (doc/results.rst)
from build/signoff.

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's
ranges that the four corners do not reach, and writes doc/crossings.rst.

The project needs these tools on PATH: `signoff` (the sign-off command, which runs the benches at each
corner, checks DRC, LVS and extraction of the drawn core, and judges every row), `xschem`, `ngspice`,
`magic`, `netgen` and `klayout`, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (`ota`, `cmfb`, `caps`, `bootstrap`, `comparator`, `refsw`, `clkbuf`, `bias`), and the xschemrc |
| spice/ | `core.spice` (OTA, CMFB, capacitors and the phi1a gates) and `tayres.spice` (the whole stage) |
| layout/ | `core.tcl` (the core in Magic), `coupling.py` (summing-node coupling of the extraction), `wires.py` (the extraction's capacitances for the opened stage), `png.py` (the layout picture) |
| benches/ | ngspice decks, one a bench, the shared stimulus, the stage's clock loads for the block benches (`clock_loads.spice`), the generated `core_wires.spice`, and `crossings.py` with its corners |
| signoff/ | `tayres.toml` and `core.toml`, the locked `tayres.limits.toml` and `core.limits.toml`, and `pending` |
| model/ | the behavioural model: the stage's equations (`stage.py`), its parameters from block benches and the netlist (`parameters.py`), the decks' set-up at a corner (`decks.py`), the benches' stimulus (`stimulus.py`), the SNDR code (`spectrum.py`) and the command benches (`bench.py`) |
| tests/ | tests of the model, the SNDR code, the coupling and wiring scripts, their cases, and the planted faults (faults/) |
| doc/ | the datasheet with its plots and their generators (`plots.py`, `results.py`), design review, the crossings record and failure notes |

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
