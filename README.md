# tayres

tayres is a fully differential mixed-mode sample-and-hold for the first stage of a 10-bit, 5 MS/s
pipelined ADC in SKY130 (sky130A), drawn at transistor level. While sampling, the OTA sits in unity
feedback and CS charges to the input less the OTA offset, with the output-side plate of CF held at vcm
so that CF stores the offset too. At the early falling edge of phi1a a comparator fed from the sampling
switches decides one bit. In hold the bottom plates of CS go to refp or refm by that bit, so the output
is Vin - Vref/2 or Vin + Vref/2 and the OTA swings only half of the 2 Vpp input range. The IP has no
logic, so there is no logic bench or flow.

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

Every figure below is from a run of `signoff` on the schematic (transistors with junction areas,
estimated wire loads and estimated MIM bottom-plate parasitics). Nothing here is from an extracted
layout or from the model yet: both are open items. The run is named in the last column.

All figures come from `signoff run signoff/tayres.toml` as `make test` runs it on the schematic; the
run inside `.ci/run` on a clean clone gave the same figures. Each is the worst case over the corners listed. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C), ss_cold
(1.62 V, 0 C) and ff_cold (1.98 V, 0 C), with slow and fast passives at the extremes.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| function_typ: residue error over a 12-input staircase | at most 0.98 mV | 0.268 mV | tt | met |
| function: the same at every corner | at most 0.98 mV | 0.437 mV | ss_hot | met |
| (1) settle: residue error after full-scale steps, 90 ns hold | at most 0.98 mV | 0.457 mV | ss_hot | met on the schematic; the row asks for the extracted core, not drawn yet |
| settle_mismatch: mean + 3 sigma, 20 samples | at most 0.98 mV | 0.669 mV | tt | met on the schematic, as above |
| (2) swing: peak differential output on a full-scale ramp | at most 0.6 V | 0.546 V | ff_cold | met |
| (3) hold_pm: hold-loop phase margin | at least 60 deg | 90.1 deg | ff_cold | met |
| sample_pm: sampling-loop phase margin | at least 60 deg | 75.9 deg | ss_cold | met |
| (3) cmfb_pm: CMFB phase margin, worse phase | at least 50 deg | 89.8 deg | ff_cold | met |
| (4) noise: input-referred, .noise estimate with sampled kT/C | at most 0.3 mV | 0.365 mV | tt, 100 C | open |
| (5) offset: comparator offset sigma, 30 samples | at most 8 mV | 3.25 mV | tt | met |
| (6) power: supply power of the stage | at most 0.8 mW | 0.442 mW | tt | met |
| (7) sndr: model, 2.4 MHz input | at least 57 dB | none | ss_hot, ss_cold | open: no model yet |
| agreement: model against transistors on a ramp | at most 0.4 mV | none | tt | open: no model yet |
| startup: residue error in the 20th hold after power-up | at most 0.98 mV | 0.138 mV | ss_cold | met |
| settle_10msps (stretch): 40 ns hold at 10 MS/s | at most 0.98 mV | 1.07 mV | tt | printed, gates nothing |

Rows of the project's own, from the same run:

| Row | Limit | Worst value | Where |
|---|---|---|---|
| loop_cm, noise_cm: operating-point common mode under ac and .noise | at most 20 mV from vcm | 12.4 mV | tt, 100 C |
| boot_ron, boot_flat: bootstrapped switch from 0.4 to 1.4 V | at most 150 ohm, 20% | 73.5 ohm, 10.6% | ss_hot |
| refsw_ron, refsw_ron_low: reference switch at 1.15 V and 0.65 V | at most 300 ohm | 213 ohm | ss_hot |
| ota_static: OTA static error at a 0.5 V residue | at most 0.40 mV | 0.163 mV | ss_hot |
| ota_static_fast_hot: the same at ff, 1.62 V, 100 C | at most 0.40 mV | 0.159 mV | ff, 1.62 V, 100 C |
| clock_lead_rise, clock_lead_fall: phi1a ahead of phi1 | at least 1 ns | 1.99 ns | tt |
| decision: comparator decision for 1 mV past its offset | at most 3 ns | 0.66 ns | tt, 2 samples |

The open rows and the parts not built yet are listed in signoff/pending, with their reasons.

## Use

On a fresh machine with the tools below, from a clone:

    make         # netlists the schematics and runs the residue bench at typical
    make test    # signoff run on every configuration in signoff/, then the open items

`make test` is what `.ci/run` calls; on 8 cores the whole of `.ci/run` takes about 25 minutes, most of it in the 32-sample ramp and the 20 mismatch samples of the step bench. The last line of each `signoff run` is its verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending, which `make test` prints.

The project needs these tools on PATH: `signoff` (the sign-off command, which runs the benches at each
corner and judges every row), `xschem`, `ngspice`, and the sky130A kit under `$PDK_ROOT` (default
/opt/pdk).

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (`ota`, `cmfb`, `caps`, `bootstrap`, `comparator`, `refsw`, `clkbuf`, `bias`), and the xschemrc |
| spice/ | `core.spice` (OTA, CMFB, capacitors and the phi1a gates) and `tayres.spice` (the whole stage) |
| benches/ | ngspice decks, one a bench, and the shared stimulus |
| signoff/ | `tayres.toml`, the locked `tayres.limits.toml`, and `pending` |
| doc/ | design review, design notes and failure notes |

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
