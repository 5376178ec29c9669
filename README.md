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

RESULTS_TABLE

## Use

On a fresh machine with the tools below, from a clone:

    make         # netlists the schematics and runs the residue bench at typical
    make test    # signoff run on every configuration in signoff/, then the open items

`make test` is what `.ci/run` calls. The last line of each `signoff run` is its verdict: only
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
