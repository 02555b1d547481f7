# locsine

locsine is an on-die stimulus macro on IHP SG13G2 (sg13_lv devices, 1.2 V). It makes a 20 MHz
differential tone of 200 mVpp, locked to one sixteenth of a 320 MHz clock, to test the ADCs and
anti-alias filters that sit beside it. A time-variant input transconductor turns a DC reference
pair into a 16-step sinewave current, a fully differential OTA-C biquad (Q near 5, 1.5 pF of
cap_cmim per integrator side) filters it, and a source follower drives the 1 pF input of the
ADC under test. A 4-bit code tunes every transconductor together and centres the filter on the
tone. The whole generator is hand-written SPICE on the kit's devices; its sequencer is
SystemVerilog synthesised to the kit's standard cells.

```
 vrefp, vrefn ──► time-variant transconductor ──► x ─┬─ GmB (2 units, x to x)
                  31 cells in 4 units, 12:10:7:2     │  GmC (10 units, x to y) ──► y ──► source followers ──► outp, outn
                     ▲ pos, neg, zero                │  GmD (10 units, y to x) ◄── y         (1 pF across)
 clk, rst_n ──► sequencer (6 flops)             at x and at y: fold stage with phase lead, one return, CMFB; 1.5 pF per side
 iref, trim[3:0] ──► 4-bit segment-swapping bias ──► every unit, return, fold, CMFB;  untrimmed copy ──► buffer
```

## Results

Every figure is from the schematic netlists (no block is drawn yet), made by
`signoff run signoff/locsine.toml` on 2026-12-21 at 20:30 UTC with the netlists of this revision;
worst corner in bold where a row fails. Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 105 C),
ss_cold (1.14 V, 0 C), ff_cold (1.26 V, 0 C).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| THD after trim, typical (dBc) | at most -45 | -60.0 | | | | met |
| THD after trim (dBc) | at most -40 | -60.0 | -60.5 | -53.5 | -49.7 | met |
| amplitude after trim (dB re 200 mVpp) | within 0.5 | +0.10 | **-3.65** | -1.62 | +1.72 | open |
| trim code chosen | | 9 | 13 | 13 | 4 | |
| trim measurements | at most 6 | 6 | 6 | 6 | 6 | met |
| amplitude before trim, code 8 (dB) | stretch | -0.15 | -8.45 | -7.40 | -2.78 | printed |
| SFDR after trim (dB) | stretch, at least 50 | 48.9 | 60.7 | 51.8 | 38.3 | printed |
| tone at code 8, typical (mVpp) | 178 to 224 | 196.4 | | | | met |
| SINAD at code 8 (dB) | at least 30 | 45.2 | 56.4 | 37.6 | 41.5 | met |
| power-up to within 1 dB (ns) | at most 1000 | 300 | 200 | 350 | 350 | met |
| power, both supplies (mW) | at most 2.5 | 1.04 | | | | met |
| step levels, 30 mismatch samples (%) | at most 5 | 1.18 to 1.43 | | | | met |
| output noise, 10 kHz to 200 MHz (uVrms) | at most 400 | 670 | 629 | 558 | **709** | open |
| CM loop phase margin, codes 1 to 14 (deg) | at least 55 | 76.1 | 76.0 | 76.4 | 74.4 | met |
| model against transistors (dB) | at most 3 | | | | | not built |
| sequencer bench, reset, slack, routing | | | | | | not built |

The noise figure is an estimate from .noise with the clock stopped and the sequencer held at
level 4. The tone figures come from a 4-period record after 300 ns, so part of the filter's
settling is still in it; it costs SFDR most (the 15 MHz bin at tt). `signoff/pending` holds every
open row with its reason. The block records are `runs/ac.md` (f0 and Q for every code and corner),
`runs/gm.md` (unit transconductor) and `runs/op.md` (stack margins), each made by its make target.

## Tools and set-up

The project needs the machine's ngspice, Yosys (with read_slang), Magic, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3, the klayout module of `$PYTHON_EXE` and `signoff`, the tested sign-off command. `signoff run` judges every row of
the specification on the transistors; its last line is the verdict, and only a last line of
`SIGNOFF PASS` is signed off. While rows stay open it ends `SIGNOFF OPEN`, and `signoff/pending`
lists each open row with its best figure.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make tone` | builds the sequencer, runs the tone bench at the typical corner (trim search, THD, amplitude, trim code) and writes `build/tone_spectrum.png` |
| `make test` | the test command: builds everything from source, runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Benches that no row locks write their records to `runs/`, each with the command and date that made
it: `make ac` (f0, Q, tone gain, integrator gain and common mode at every code and corner), `make gm`
(the unit transconductor), `make op` (least margin of every device over a whole-circuit transient),
`make crossings` (the shortest block benches at the crossings of transistor, passive and supply
corners), `make noise` (the noise split by device role) and `make mismatch` (the tone bench at tt
over 10 fixed-seed mismatch samples, each with its own trim). `make layout` draws the time-variant
transconductor with Magic into `build/layout/`, and `make layout-png` draws its picture.

## Contents

| Folder | Contents |
|---|---|
| `netlist/` | one block a file: locsine (top), tvt, gm, fold, cmfb, bias, buffer |
| `layout/` | the Magic script that draws locsine_tvt from the kit's device generators, and its helpers |
| `rtl/` | the sequencer and the scripts that turn its synthesis into a SPICE netlist of kit cells |
| `benches/` | decks and command benches of the specification's rows, and the block benches |
| `locsine/` | spectrum of a coherent record and the production trim search |
| `signoff/` | configurations of the whole macro and of the drawn core, the locked limits, the pending list |
| `tests/` | Python tests, their cases, and the planted faults |
| `doc/` | datasheet, design review, design failures, plots |
| `runs/` | records of the block benches, the noise split, the mismatch run and the crossings |
