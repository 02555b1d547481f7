locsine datasheet
=================

locsine makes a 20 MHz differential sinewave of 200 mVpp from a DC reference pair, locked to one
sixteenth of a 320 MHz clock, for testing ADCs and anti-alias filters on the same die. It is built
on IHP SG13G2 with sg13_lv devices and runs from 1.14 to 1.26 V over 0 to 105 C. The time-variant
transconductor is drawn, and its extracted netlist stands in the whole circuit wherever a figure
says so; every other block is its schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vss
     - supply
     - analog supply, 1.14 to 1.26 V, and ground
   * - vddd
     - supply
     - sequencer supply, at the same voltage as vdda
   * - clk
     - input
     - 320 MHz clock, full swing; one step of the sequence on every rising edge
   * - rst_n
     - input
     - sequencer reset, active low, asynchronous; reset holds every input unit at vcm
   * - trim0 to trim3
     - input
     - tuning code, static; 8 is the default
   * - iref
     - input
     - 10 uA at 27 C, proportional to absolute temperature, sunk by the macro
   * - vcm
     - input
     - common mode of both integrators and of the idle input units, 0.40 V
   * - vrefp, vrefn
     - input
     - reference pair centred on vcm, 53.6 mV apart, source impedance at most 200 ohm
   * - outp, outn
     - output
     - the tone, into 1 pF differential and 50 fF to ground on each side

Results
-------

.. list-table:: Schematic, signoff run of 2026-12-21 20:30 UTC
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - THD after trim (dBc)
     - at most -45 at tt, -40 elsewhere
     - -60.0
     - -60.5
     - -53.5
     - -49.7
   * - Amplitude after trim (dB re 200 mVpp)
     - within 0.5
     - +0.10
     - -3.65
     - -1.62
     - +1.72
   * - Trim code chosen, measurements
     - at most 6
     - 9, 6
     - 13, 6
     - 13, 6
     - 4, 6
   * - SINAD at code 8 (dB)
     - at least 30
     - 45.2
     - 56.4
     - 37.6
     - 41.5
   * - Power-up to within 1 dB (ns)
     - at most 1000
     - 300
     - 200
     - 350
     - 350
   * - Output noise, 10 kHz to 200 MHz, .noise estimate (uVrms)
     - at most 400
     - 670
     - 629
     - 558
     - 709
   * - Common-mode loop phase margin, codes 1 to 14 (deg)
     - at least 55
     - 76.1
     - 76.0
     - 76.4
     - 74.4

At tt the untrimmed tone at code 8 is 196.4 mVpp and both supplies draw 1.04 mW with the clock
running. Over 30 mismatch samples at tt the cumulative step levels stay within 1.18 to 1.43% of
sin(k pi/8). The amplitude and noise rows are not met yet; the model and the sequencer's own bench
and flow are not built.

Design
------

The design follows the order of the design flow in Barragán et al., "Guidelines for the Efficient
Design of Sinewave Generators for Analog/Mixed-Signal BIST" (Section II, Fig. 2): the trade-offs
first, then the filter that sets the tone, then the input stage that feeds it.

Trade-offs
~~~~~~~~~~

The tone frequency is fixed by the clock, so the only quantity that has to be tuned is the
filter's f0, and that is done with one code for the whole macro. The amplitude is not trimmed: it
follows from the reference pair, the ratio of the input transconductance to the damping
transconductance, and the buffer gain, so Q must hold its value at every corner's trimmed code.

At 1.14 V the stack over and under each integrator node is the binding constraint, and the noise of
the fold stage that closes each node is the binding cost. The fold branch must carry more than the
peak current into the integrating capacitor, about 17 uA at the slow corners, so the fold devices
cannot be made quiet by starving them, and the capacitance is held at about 1.5 pF per side.

The design aims are closed in one table, at each corner's trimmed code and at the crossings. The
integrator gain is Gm over each node's loss conductance at 1 kHz, and the margin is the least
vds - vdsat of any device other than switches, logic and replicas over 200 ns of a whole-circuit
transient, signal peaks included. The aims are an integrator gain of at least 200, Q within 4% of
5, both common modes within 15 mV of vcm, the amplitude peak inside codes 2 to 13 and a margin of
50 mV.

.. list-table:: Design table (schematic; ac, op, crossings and noise records of 2026-12-22, the op and crossings records at a 57.2 mV reference pair; THD from .ci/run of 2026-12-22 08:24 UTC, extracted core)
   :header-rows: 1

   * - Corner (code)
     - Gain x / y
     - Q (error)
     - x / y common mode (mV)
     - Least margin (mV), devices under 50 mV
     - THD after trim (dBc), margin (dB)
     - Noise (uVrms)
   * - tt (7)
     - 427 / 276
     - 4.78 (-4.4%)
     - -7.0 / -1.4
     - 27.8 (unit pairs), 51
     - -54.42, 9.4
     - 404.5
   * - ss_hot (12)
     - 323 / 214
     - 4.80 (-4.1%)
     - -4.7 / -0.1
     - 7.6 (fold common gates), 118
     - -61.43, 21.4
     - 436.3
   * - ss_cold (11)
     - 671 / 339
     - 4.72 (-5.7%)
     - -5.2 / +3.2
     - 37.2 (buffer sources), 2
     - -55.95, 15.9
     - 365.9
   * - ff_cold (3)
     - 401 / 278
     - 4.76 (-4.7%)
     - -7.5 / -2.6
     - 13.3 (unit pairs), 65
     - -50.82, 10.8
     - 406.8
   * - ss, 0 C, 1.14 V, fast passives (5)
     - 450 / 295
     - 5.04 (+0.8%)
     - -2.5 / +4.8
     - 37.2 (buffer sources), 2
     - not run
     - not run
   * - ff, 105 C, 1.14 V, slow passives (13)
     - 39 / 48
     - 5.08 (+1.7%)
     - +22.6 / +14.3
     - -110.7 (returns), 75
     - not run
     - not run
   * - ss, 105 C, 1.14 V, fast passives (6)
     - 254 / 192
     - 5.19 (+3.7%)
     - -9.5 / -2.8
     - 5.4 (fold common gates), 74
     - not run
     - not run
   * - tt, slow passives (10)
     - 488 / 291
     - 4.57 (-8.6%)
     - -5.1 / -0.4
     - 32.7 (fold common gates), 46
     - not run
     - not run
   * - tt, fast passives (4)
     - 365 / 257
     - 4.90 (-2.0%)
     - -7.3 / -1.5
     - 22.2 (unit pairs), 54
     - not run
     - not run

The integrator gain and common mode meet their aims at the four corners. Q sits 4.1 to 5.7% low on
the schematic, whose time-variant transconductor carries no wire load; the extracted core adds 41
and 36 fF at the fold nodes of x, and its trimmed tone is about 0.4 dB (5%) above the schematic's
at the same code, which puts Q near 5 (tone bench). Two crossings miss: with fast transistors hot
at 1.14 V and slow passives the trim reaches code 13, the degenerated returns drop 0.38 V and leave
saturation with the common gates, and the integrator gain falls to 39, and with typical transistors
and slow passives the series resistors' lead grows with R C and Q falls a further 4%. The 50 mV
margin is met only at ss_cold. These stand in signoff/pending.

The filter
~~~~~~~~~~

The biquad has two integrator node pairs, x and y, each with its own fold stage, common-mode loop
and 1.5 pF of cap_cmim from each node to ground. With Gm the current into one node per volt of
differential input, f0 = GmC / (pi C) and Q = GmC / GmB with GmC = GmD. GmB is two units and GmC
and GmD ten each. A unit is eight cells of the input array: a PMOS pair (3.84 um / 1 um) with split
tails and a 47.5 um rppd between its sources. The unit current tunes Gu with an exponent of 0.38 to
0.47, and its HD3 at 112 mV peak is -35.8 dB at ff_cold and -41.9 to -51.2 dB elsewhere (gm record).

The pair currents of each node meet at a fold node near 0.6 V (0.58 V at ff_cold to 0.65 V at
ss_cold), where a degenerated PMOS source adds 25 uA at 27 C and one long degenerated NMOS return
takes the tail currents back out. PMOS common gates carry the branch and the signal down into the
integrator node, which cascoded NMOS pull-downs hold (1.5 um cascodes). Four fifths of each pull-down
are fixed and matched to the source; the common-mode loop drives the last fifth with a fourfold
current gain, so the node pairs stay within 10.5 mV of vcm in every run of the trim search at the
four corners (tone bench).

The fold pole's lag is cancelled by a lead that scales with it. A 22 um square cmim from the
opposite node drives the gate of an NMOS in strong inversion whose drain and source sit on the
pull-down cascode's source, so its gate capacitance injects a current into the node through the
cascode. Its gate is held near the supply through a long PMOS in triode. A 145 ohm rppd in series
with each integrating capacitor adds a smaller lead that grows with the passives.

The bias moves binary segments of 1, 2, 4 and 8 units between the input and the output side of one
NMOS mirror over a fixed 14 units on each side, so the unit current is iref (14 + code) / (29 - code).
Each code moves f0 by 3.4 to 5.1% (1.9% from code 14 to 15 at ss_hot), and every corner's and
crossing's amplitude peak lies inside codes 2 to 13 (ac record, crossings record).

The input stage
~~~~~~~~~~~~~~~

The time-variant transconductor holds 31 cells of the same kind as the units', in four units of 12,
10, 7 and 2 cells, whose cumulative levels 12/31, 22/31, 29/31 and 1 stand for sin(k pi/8) with
errors of 1.15%, 0.36% and 1.26%. Every unit stays biased; the sequencer connects its inputs to the
reference pair, either way round, or to vcm, so one unit switches at each step and the polarity
changes only at level 0. With 31 cells against the 80 of GmD the input ratio is k = 31/80, and the
reference pair sits 53.6 mV apart for the 200 mVpp tone. Each reference line has 2 pF of decoupling.
The tail currents of the array leave through the fold stage's return at node x.

The sequencer holds a thermometer code of the level, a direction bit and a polarity bit that is
clocked on the falling edge, so that it changes only in the middle of the zero step and the output
gates cannot glitch. It is synthesised with Yosys to the kit's cells, and that netlist runs in every
whole-circuit simulation.

Layout
~~~~~~

The time-variant transconductor is drawn by a Magic script from the kit's device generators: its 31
cells in one mirrored common-centroid row with a dummy at each end, the degeneration as rppd segments
beside them, the 24 input and polarity switches beside the reference lines, and two 36.5 um cmim
squares for the reference decoupling. It measures 16002 um2, passes the kit's DRC and LVS, and its
capacitance-only extraction runs in the tone bench at the code that the search chooses on the
schematic (signoff/locsine_tvt.toml).

Plots
-----

.. image:: tone_spectrum.png

Spectrum of the trimmed tone at tt, code 9, from the tone bench of the signoff run of 2026-12-21
20:30 UTC (4-period record after 300 ns). The skirt around the tone is the filter's settling, which
the short record still holds.
