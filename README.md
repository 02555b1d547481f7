# locsine

locsine is an on-die stimulus macro on IHP SG13G2 (sg13_lv devices, 1.2 V). It makes a 20 MHz
differential tone of 200 mVpp, locked to one sixteenth of a 320 MHz clock, to test the ADCs and
anti-alias filters that sit beside it. A time-variant input transconductor turns a DC reference
pair into a 16-step sinewave current, a fully differential OTA-C biquad (Q near 5, 1.5 pF of
cap_cmim per integrator side) filters it, and a source follower drives the 1 pF input of the
ADC under test. A 4-bit code tunes every transconductor together and centres the filter on the
tone. The code is searched at the temperature and supply at which the tone is used, and rst_n must
be held low until both supplies are up, because the sequencer makes no tone from an illegal state
(datasheet, ports and operating conditions). The whole generator is hand-written SPICE on the kit's devices; its sequencer is
SystemVerilog synthesised to the kit's standard cells.

```
 vrefp, vrefn ──► time-variant transconductor ──► x ─┬─ GmB (2 units, x to x)
                  31 cells in 4 units, 12:10:7:2     │  GmC (10 units, x to y) ──► y ──► source followers ──► outp, outn
                     ▲ pos, neg, zero                │  GmD (10 units, y to x) ◄── y         (1 pF across)
 clk, rst_n ──► sequencer (6 flops)             at x and at y: fold stage with phase lead, one return, CMFB; 1.5 pF per side
 iref, trim[3:0] ──► 4-bit segment-swapping bias ──► every unit, return, fold, CMFB;  untrimmed copy ──► buffer
```

## Results

The tone figures are from `signoff sim signoff/locsine.toml tone` at the four corners
(2026-12-24 00:11 UTC, `runs/tone_CORNER.md`), on the netlists of this revision. The time-variant
transconductor is drawn (`layout/tvt.tcl`), and its extracted netlist stands in the whole circuit
in every bench except the trim search, which runs on the schematic as it will on silicon, and the
noise estimate, which the specification takes from the schematic. Every other block is its
schematic. Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 105 C), ss_cold (1.14 V, 0 C), ff_cold
(1.26 V, 0 C). The datasheet names the run of every other row.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| THD after trim (dBc) | at most -45 tt, -40 | -56.14 | -61.09 | -55.48 | -52.38 | extracted core | met |
| amplitude after trim (dB re 200 mVpp) | within 0.5 | -0.14 | -0.11 | +0.07 | -0.37 | extracted core | met |
| amplitude before trim, code 8 (dB) | | -0.53 | -6.42 | -4.64 | -5.13 | schematic | printed |
| trim code chosen, measurements | at most 6 | 8, 6 | 12, 6 | 11, 6 | 4, 6 | schematic search | met |
| SFDR after trim (dB) | stretch, at least 50 | 56.18 | 61.12 | 55.51 | 52.40 | extracted core | met |
| output noise, 10 kHz to 200 MHz (uVrms) | at most 400 | **404.2** | **435.5** | 371.9 | **404.1** | schematic | open |
| tone at code 8 after power-up (mVpp), SINAD (dB) | 178 to 224 at tt, at least 30 | 190.15, 44.67 | 96.48, 47.48 | 118.36, 45.79 | 111.88, 55.20 | extracted core | met |
| power-up to within 1 dB (ns) | at most 1000 | 450.8 | 300.8 | 350.8 | 250.8 | extracted core | met |
| power, both supplies (mW) | at most 2.5 at tt | 0.846 | 0.926 | 0.696 | 0.875 | extracted core | met |
| CM loop phase margin, least over codes 1 to 14 and sink offsets (deg) | at least 55 | 72.2 | 64.6 | 71.2 | 71.4 | extracted core | met |
| step levels over 30 mismatch samples (%) | at most 5 | 1.18 to 1.40 | 1.20 to 1.39 | 1.17 to 1.42 | 1.17 to 1.41 | extracted core | met |
| mismatch, 10 samples at tt (runs/mismatch.md, make mismatch from 2026-12-24 00:17 UTC) | | amplitude -0.29 to -0.02 dB, THD -56.14 to -54.13 dBc, code 8 in every sample | | | | extracted core | printed |
| model THD against transistors (dB) | at most 3 | 2.01 | 0.37 | 0.52 | 2.64 | model, extracted core | met |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL and kit cells | met |
| sequencer reset entry, largest excursion of an off switch control (mV) | at most 500 | 239.5 | 200.6 | 199.0 | 225.8 | kit cells in SPICE | met |
| sequencer setup, hold slack (ns), route violations | at least 0, 0 | 0.128, 0.191, 0 | | | | routed, slow and fast Liberty | met |

The amplitude row also holds with fast transistors and passives at 105 C and 1.26 V, a crossing
that no locked corner holds and that the project's own row `amplitude_ff_hot_high` judges: -0.03 dB
after trim at code 6 (`runs/crossings.md`, `make crossings`, 2026-12-24 01:32 UTC, extracted core).
The noise figure is an estimate from .noise with the clock stopped and the sequencer held at
level 4, at the code of largest gain at 20 MHz (`make noise`, 2026-12-24 00:55 UTC); `runs/noise.md`
splits it by device role. The tone figures come from 4 whole periods after 650 ns, eight time
constants of the biquad. The largest amplitude is 300 mVpp (datasheet, amplitude sweep).
`signoff/pending` holds every open row and aim with its best figure, and `signoff/locsine_tvt.toml`
signs off the drawn core on its own (DRC, LVS, capacitance extraction and the step levels over 30
mismatch samples).

## Tools and set-up

The project needs the machine's ngspice, Yosys (with read_slang), Magic, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3, the klayout module of `$PYTHON_EXE` and `signoff`, the tested sign-off command. `signoff run` judges every row of
the specification on the transistors; its last line is the verdict, and only a last line of
`SIGNOFF PASS` is signed off. While rows stay open it ends `SIGNOFF OPEN`, and `signoff/pending`
lists each open row with its best figure.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make tone` | builds the sequencer and runs the tone bench at the typical corner (or `CORNER=ss_hot` and so on): the trim search, then THD and amplitude at the chosen code. It takes about 40 minutes, shows each measurement as it finishes, and records the run in `runs/tone_CORNER.md` |
| `make test` | the test command: builds everything from source, runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Benches that no row locks write their records to `runs/`, each with the command and date that made
it: `make ac` (f0, Q, tone gain, integrator gain and common mode at every code and corner), `make gm`
(the unit transconductor), `make op` (least margin of every device over a whole-circuit transient,
the current of each block at tt, the returns' drop at code 15 and the current into vcm), `make crossings` (ac, gm and op
at the crossings of transistor, passive and supply corners, and the tone bench's trim search and
trimmed tone at each, ten crossings in about two hours with `LOCSINE_WORKERS=4` beside other runs), `make noise` (the noise split by device role) and `make mismatch` (the tone bench at tt
over 10 fixed-seed mismatch samples, each with its own trim). `make layout` draws the time-variant
transconductor with Magic into `build/layout/`, and `make layout-png` draws its picture. `make flow`
places and routes the sequencer with the kit's OpenROAD flow in `build/flow/` and prints its worst
setup and hold slack over the slow and fast Liberty corners and its detailed-route violations, the
figures of the flow bench. `make logic` runs the sequencer's self-checking bench in Icarus on the RTL
and on the kit-cell netlist. `make model` runs the model bench at every corner (about 15 minutes, with
the four corners at once and two ngspice runs each) and records the model's agreement with the transistors in `runs/model.md`; `make sweep`
and `make montecarlo` run the model on its parameters, against the reference with four transistor
points at each corner and over 1,000 draws of the steps bench's mismatch spread. `make plots` draws
the datasheet's curves in `doc/` from the records in `runs/`. `LOCSINE_WORKERS` sets how many one-thread ngspice runs
`make ac`, `gm`, `op`, `crossings` and `sweep` start at once (3 unless given).

## Contents

| Folder | Contents |
|---|---|
| `netlist/` | one block a file: locsine (top), tvt, gm, fold, cmfb, bias, buffer |
| `layout/` | the Magic script that draws locsine_tvt from the kit's device generators, and its helpers |
| `rtl/` | the sequencer and the scripts that turn its synthesis into a SPICE netlist of kit cells |
| `flow/` | the sequencer's OpenROAD configuration, constraints and timing script |
| `benches/` | decks and command benches of the specification's rows, and the block benches |
| `locsine/` | spectrum of a coherent record, the production trim search, and the error and noise model |
| `signoff/` | configurations of the whole macro and of the drawn core, the locked limits, the pending list |
| `tests/` | Python tests, their cases, and the planted faults |
| `doc/` | datasheet, design review, design failures, plots |
| `runs/` | records of the block benches, the tone at each corner, the model, its sweep and Monte Carlo, the noise split, the mismatch run and the crossings |
