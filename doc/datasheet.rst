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
     - sequencer reset, active low, asynchronous. Reset holds every input unit at vcm. It must be
       held low until both supplies are up and asserted again after any disturbance of the
       sequencer, because the sequencer does not leave an illegal state without it and then makes
       no tone.
   * - trim0 to trim3
     - input
     - tuning code, static, 8 by default. The code must come from a trim search run at the
       temperature and supply at which the tone is used, and be searched again when either
       changes, because a code held across the temperature range misses the amplitude row.
   * - iref
     - input
     - 10 uA at 27 C, proportional to absolute temperature, sunk by the macro
   * - vcm
     - input
     - common mode of both integrators and of the idle input units, 0.40 V. The macro returns
       3.8 to 5.3 uA into it (op record).
   * - vrefp, vrefn
     - input
     - reference pair centred on vcm, 50.2 mV apart, source impedance at most 200 ohm
   * - outp, outn
     - output
     - the tone, into 1 pF differential and 50 fF to ground on each side

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supplies vdda and vddd
     - 1.14 to 1.26 V, equal
   * - Temperature
     - 0 to 105 C
   * - Clock
     - 320 MHz, full swing, rising edges step the sequence
   * - Bias current iref
     - 10 uA at 27 C, proportional to absolute temperature
   * - Reset
     - rst_n held low until vdda and vddd are up, and asserted again after any disturbance of the
       sequencer
   * - Trim
     - searched at the temperature and supply of use, and again when either changes
   * - Reference pair
     - 50.2 mV differential about vcm = 0.40 V, source impedance at most 200 ohm
   * - Load
     - 1 pF differential and 50 fF from each output to ground
   * - Tone amplitude
     - 200 mVpp at the pair above, in proportion to the pair up to 300 mVpp (200 mVpp at ss_cold);
       see the amplitude sweep

The corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 105 C, slow passives), ss_cold (1.14 V, 0 C,
slow passives) and ff_cold (1.26 V, 0 C, fast passives).

Results
-------

Every figure below names its netlist and the run that made it. The time-variant transconductor
is drawn, and "extracted" means its capacitance-extracted netlist in the whole circuit with every
other block as its schematic.

.. list-table:: Extracted core after trim; signoff sim of the tone bench at the four corners, 2026-12-24 00:11 UTC (runs/tone_CORNER.md)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - THD, harmonics 2 to 17 (dBc)
     - at most -45 at tt, -40
     - -56.14
     - -61.09
     - -55.48
     - -52.38
   * - Amplitude (dB re 200 mVpp)
     - within 0.5
     - -0.14
     - -0.11
     - +0.07
     - -0.37
   * - SFDR (dB)
     - stretch, at least 50
     - 56.18
     - 61.12
     - 55.51
     - 52.40
   * - Trim code, measurements
     - at most 6
     - 8, 6
     - 12, 6
     - 11, 6
     - 4, 6

The amplitude row also holds with fast transistors and passives at 105 C and 1.26 V, a crossing
that no locked corner holds, where the project's own row amplitude_ff_hot_high judges it: -0.03 dB
after trim at code 6, THD -55.88 dBc (runs/crossings.md, make crossings, 2026-12-24 01:32 UTC,
extracted core). Every crossing in the design table lands within 0.37 dB after trim.

.. list-table:: Extracted core; signoff sim of the powerup bench at the four corners, 2026-12-23 23:45 UTC (tt) and 2026-12-24 00:50 UTC, and of the cmfb bench, 00:16 to 01:01 UTC
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Tone at the default code 8 after power-up (mVpp)
     - 178 to 224 at tt
     - 190.15
     - 96.48
     - 118.36
     - 111.88
   * - SINAD at code 8 (dB)
     - at least 30
     - 44.67
     - 47.48
     - 45.79
     - 55.20
   * - Power-up to within 1 dB (ns)
     - at most 1000
     - 450.8
     - 300.8
     - 350.8
     - 250.8
   * - Power, both supplies (mW)
     - at most 2.5 at tt
     - 0.846
     - 0.926
     - 0.696
     - 0.875
   * - Common-mode loop phase margin, least over codes 1 to 14 and offsets (deg)
     - at least 55
     - 72.2
     - 64.6
     - 71.2
     - 71.4

.. list-table:: Schematic; trim search of the tone bench (2026-12-24 00:11 UTC) and make noise (2026-12-24 00:55 UTC)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Trim search at the chosen code, amplitude (dB) and THD (dBc)
     -
     - -0.53, -57.98
     - -0.51, -63.60
     - -0.37, -56.87
     - -0.73, -54.00
   * - Amplitude before trim, code 8 (dB)
     -
     - -0.53
     - -6.42
     - -4.64
     - -5.13
   * - Output noise, 10 kHz to 200 MHz, .noise estimate (uVrms)
     - at most 400
     - 404.2
     - 435.5
     - 371.9
     - 404.1

Over 10 mismatch samples of the whole circuit at tt, each with its own trim search, every sample
chooses code 8, the amplitude after trim is -0.29 to -0.02 dB and THD -56.14 to -54.13 dBc
(runs/mismatch.md, make mismatch from 2026-12-24 00:17 UTC, extracted core).

Over 30 mismatch samples at each corner the cumulative step levels of the extracted core stay 1.17
to 1.42% from sin(k pi/8) against a limit of 5% (signoff sim of the steps bench at the four
corners, 2026-12-24 01:09 to 01:22 UTC).

.. list-table:: Model against the extracted core at the model's code; make model, 2026-12-24 01:21 UTC (runs/model.md)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Code
     -
     - 7
     - 12
     - 11
     - 3
   * - Model THD (dBc)
     -
     - -54.51
     - -60.72
     - -54.96
     - -49.78
   * - Transistor THD (dBc)
     -
     - -56.52
     - -61.09
     - -55.48
     - -52.42
   * - Agreement (dB)
     - at most 3
     - 2.01
     - 0.37
     - 0.52
     - 2.64
   * - Model amplitude (dB re 200 mVpp)
     -
     - -0.643
     - -0.249
     - -0.091
     - -0.947
   * - Transistor amplitude (dB re 200 mVpp)
     -
     - -0.621
     - -0.105
     - +0.067
     - -0.977

The sequencer's own figures come from its Icarus bench and its flow (signoff sim of the logic bench,
2026-12-22 15:33 UTC, and of the flow bench, 17:05 UTC), and from the reset bench, which runs the
kit-cell netlist in ngspice with reset asserted in each step (signoff sim at every corner,
2026-12-23 05:48 to 06:04 UTC).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - Bench failures, RTL and kit-cell netlist, 125 checks each
     - 0
     - 0
   * - Outputs unknown after reset
     - 0
     - 0
   * - Largest excursion of an off switch control on reset entry (mV), tt, ss_hot, ss_cold, ff_cold
     - at most 500
     - 239.5, 200.6, 199.0, 225.8
   * - Setup slack, slow and fast Liberty, 5% derate (ns)
     - at least 0
     - 0.128
   * - Hold slack (ns)
     - at least 0
     - 0.191
   * - Detailed-route violations
     - 0
     - 0

Trim program
------------

The production trim finds the code of largest tone amplitude with at most six measurements. The
search must run at the temperature and supply at which the tone is used, and again when either
changes. At a fixed code f0 falls as the die warms, so a code found at one end of the temperature
range misses the amplitude row at the other. It
starts at code 8 and narrows a Fibonacci interval that holds codes 0 to 15, and it rejects a part
whose amplitude is largest at code 0 or 15, because such a part has no interior peak. On a tester
each probe is one amplitude measurement at the code that the search asks for. Off line it runs on
a table of measurements:

.. code-block:: text

   python -m locsine.trim measurements.csv

The file holds a header line ``code,amplitude`` and one line for each measured code, the code an
integer from 0 to 15 and the amplitude a positive number in any unit. A code may appear once. The
program prints ``code = N``, ``measurements = M`` and each measured amplitude, and it exits with
status 2 and a message that names the line for a malformed file or a missing code. In the tone
bench the same search drives whole-circuit transients on the schematic core. At tt it measures
codes 8, 3, 11, 6, 9 and 7 and chooses code 8 (runs/tone_tt.md, signoff sim of the tone bench,
2026-12-24 00:11 UTC). Each measurement took 3.5 to 4.8 CPU minutes there, so ``make tone`` takes
about 40 minutes. It shows each measurement as it finishes.

Error and noise model
---------------------

``locsine/model.py`` drives an ideal biquad H(s) with a 16-step input. Its f0, Q and gain are
fitted to the ac response at every code. The steps are the transconductor's currents averaged over
each clock step of a transient with the sequencer running and node x held, scaled by the held
full-scale current, so they carry the units' different switching delays as well as the held level
errors. The unit transconductor's cubic, fitted over 150 mV, acts inside the biquad's state
equations on the node that drives each unit. Each fold node is a state of its own: the net current
charges the node's capacitance, the common gates take it to the integrating capacitor through a tanh
whose third-order term is fitted, and a conductance loses part of it. Only the common gates' distortion is added to the fitted response,
because H(s) already holds the fold's linear pole. The buffer's gain and cubic and the rms output
noise of .noise complete it. The model gives amplitude, THD over harmonics 2 to 17, SFDR and SINAD
at a code and reference.

The model bench takes every parameter from block simulations at the corner and runs one
whole-circuit transient at the code of the model's amplitude peak. The clocked steps, the fold
stages, the held full scale and the noise are simulated at that code. The unit's cubic follows its
tail current. At the model's code its a3/a1 is -0.82 /V^2 at ss_hot and -4.85 /V^2 at ff_cold (HD3
at 112 mV peak of -51.8 and -36.4 dB), and the model's third harmonic is -60.79 and -49.79 dBc
there against -61.12 and -52.44 dBc of the transistors (runs/model.md, make model, 2026-12-24
01:21 UTC). The model's code is its own amplitude peak, 7 at tt and 3 at ff_cold, where the
search on the schematic chose 8 and 4.

Amplitude sweep
~~~~~~~~~~~~~~~

``make sweep`` runs the model at each corner's model code with the reference pair scaled for tones
of 25 to 400 mVpp, and puts whole-circuit transients of the extracted core beside it at the
references of 50, 200, 300 and 400 mVpp (runs/sweep.md and runs/sweep.csv, make sweep from
2026-12-24 01:26 UTC, on the parameters of make model at 01:09 to 01:14 UTC). At 200 mVpp the two
agree within 2.8 dB at every corner, and at 50 mVpp within 1.6 dB (-67.8 to -70.1 dBc for the
transistors, -67.7 to -70.4 dBc for the model).

The largest amplitude is 300 mVpp at tt, ss_hot and ff_cold, where every bin off the tone's
multiples stays below -60 dBc (-70.5, -69.1 and -73.4 dBc), and 200 mVpp at ss_cold. At ss_cold the
300 mVpp tone is still settling in the bench's window from 650 ns, where its sideband at 15 MHz
reaches -44.7 dBc. A longer record of the same run falls below -60 dBc from 1.05 us and to -74.4 dBc
from 1.25 us (a scratch run of the sweep's transient to 1.45 us, 2026-12-24 02:06 UTC), so the tone
settles there, about twice as slowly as the bench allows. At 400 mVpp the tone breaks up there
(transistors 325.04 mVpp with a 15 MHz spur at -22.32 dBc, the model 66.27 mVpp), and the tone
compresses at every corner.

Step-error Monte Carlo
~~~~~~~~~~~~~~~~~~~~~~

``make montecarlo`` draws 1,000 sets of held-state deviations at each corner from the covariance of
the steps bench's 30 mismatch samples and runs the model on each at the model's code, with the code
held (runs/montecarlo.md, make montecarlo from 2026-12-24 01:26 UTC, on the parameters of make
model at 01:09 to 01:14 UTC). Nearly all of the spread is an offset common to every state, 376 to
473 nA sigma, which moves only the output's dc level. The steps' shape varies far less, so THD and
SFDR hardly move.

.. list-table:: Model over 1,000 mismatch draws of the step currents, at the model's code
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Amplitude, nominal and sigma (dB)
     - -0.643, 0.061
     - -0.249, 0.041
     - -0.091, 0.067
     - -0.947, 0.071
   * - THD, nominal and worst (dBc)
     - -54.51, -53.85
     - -60.72, -60.35
     - -54.96, -54.38
     - -49.78, -48.96
   * - Draws within 0.5 dB of 200 mVpp
     - 7
     - 1,000
     - 1,000
     - 0

The amplitude figures are at one code for every draw, the model's code. At tt and ff_cold that is
code 7 and code 3, one below the trim search's choice, where the nominal amplitude is already -0.64
and -0.95 dB, so few or no draws land within 0.5 dB there. The spread itself is 0.04 to 0.07 dB
sigma. On silicon the trim program searches each die, so a die whose step currents move its
amplitude picks another code.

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
cannot be made quiet by starving them, and the capacitance is held at about 1.5 pF per side. Under
each integrator node the cascode and the pull-down need about 0.375 V at 105 C against a trough of
0.35 V, and a resistor in place of the pull-down costs the integrator gain, so the pull-downs sit
in weak inversion. Over the node the common gates and the pairs share about 30 mV beyond their
vdsat at fast PMOS and 105 C with no signal, less than the signal swing (operating points of the
schematic, 2026-12-23 23:37 UTC).

The design aims are closed in one table, at each corner's trimmed code and at the crossings. The
integrator gain is Gm over each node's loss conductance at 1 kHz, and the margin is the least
vds - vdsat of any device other than switches, logic and replicas over 200 ns of a whole-circuit
transient, signal peaks included. The aims are an integrator gain of at least 200, Q within 4% of
5, both common modes within 15 mV of vcm, the amplitude peak inside codes 2 to 13, a margin of 50
mV, SFDR after trim of at least 55 dB, THD after trim of at most -55 dBc at tt, and noise of at most
380 uVrms. At a crossing where the tone bench's search on the schematic chose another code than the
ac record, the table gives both.

.. list-table:: Design table. Gain, Q and common mode from the ac record (corners, make ac, 2026-12-23 23:50 UTC) and the crossings record (make crossings, 2026-12-24 01:32 UTC), schematic; margin from the op record (make op, 2026-12-24 01:41 UTC) and the crossings record; THD, SFDR and amplitude after trim on the extracted core from the tone bench (corners, signoff sim, 2026-12-24 00:11 UTC) and the crossings record; noise from make noise, 2026-12-24 00:55 UTC, schematic
   :header-rows: 1

   * - Corner (code)
     - Gain x / y
     - Q (error)
     - x / y common mode (mV)
     - Least margin (mV), devices under 50 mV
     - THD (dBc), SFDR (dB) after trim
     - Amplitude after trim (dB)
     - Noise (uVrms)
   * - tt (8)
     - 454 / 294
     - 5.032 (+0.6%)
     - +0.9 / +1.0
     - 29.3 (fold common gates), 13
     - -56.14, 56.18
     - -0.14
     - 404.2
   * - ss_hot (12)
     - 344 / 223
     - 5.001 (+0.0%)
     - +1.3 / +1.5
     - 7.3 (unit centre tails), 134
     - -61.09, 61.12
     - -0.11
     - 435.5
   * - ss_cold (11)
     - 626 / 347
     - 5.020 (+0.4%)
     - +1.0 / +1.2
     - 40.5 (fold pull-downs), 5
     - -55.48, 55.51
     - +0.07
     - 371.9
   * - ff_cold (3, tone 4)
     - 422 / 294
     - 4.909 (-1.8%)
     - +0.5 / +0.6
     - 17.0 (fold common gates), 45
     - -52.38, 52.40
     - -0.37
     - 404.1
   * - ss, 0 C, 1.14 V, fast passives (5, tone 6)
     - 428 / 302
     - 5.181 (+3.6%)
     - +1.2 / +1.4
     - 34.6 (fold pull-downs), 9
     - -50.68, 50.69
     - +0.21
     - not run
   * - ff, 105 C, 1.14 V, slow passives (12)
     - 342 / 200
     - 4.884 (-2.3%)
     - +0.8 / +0.8
     - -34.5 (pull-down bias diode), 75
     - -59.55, 59.59
     - -0.36
     - not run
   * - ss, 105 C, 1.14 V, fast passives (6, tone 7)
     - 244 / 189
     - 5.187 (+3.7%)
     - +1.5 / +1.8
     - 0.5 (fold pull-downs), 70
     - -57.40, 57.43
     - +0.15
     - not run
   * - tt, slow passives (10, tone 11)
     - 497 / 303
     - 4.843 (-3.1%)
     - +0.8 / +1.0
     - 36.1 (fold common gates), 9
     - -58.22, 58.28
     - -0.34
     - not run
   * - tt, fast passives (5)
     - 389 / 275
     - 5.114 (+2.3%)
     - +0.9 / +1.1
     - 23.6 (fold common gates), 13
     - -53.23, 53.25
     - -0.13
     - not run
   * - sf, 105 C, 1.14 V (9)
     - 264 / 187
     - 5.143 (+2.9%)
     - +1.6 / +1.7
     - -13.3 (fold common gates), 70
     - -58.22, 58.23
     - +0.05
     - not run
   * - fs, 105 C, 1.14 V (9)
     - 324 / 220
     - 5.016 (+0.3%)
     - +0.6 / +0.9
     - -17.9 (pull-down bias diode), 74
     - -59.60, 59.66
     - -0.16
     - not run
   * - ff, 105 C, 1.26 V, fast passives (6)
     - 271 / 178
     - 5.111 (+2.2%)
     - +0.4 / +0.6
     - -40.0 (unit pairs), 75
     - -55.88, 55.92
     - -0.03
     - not run
   * - tt, 105 C, 1.26 V (8, tone 9)
     - 307 / 206
     - 4.972 (-0.6%)
     - +1.0 / +1.1
     - -6.4 (unit pairs), 71
     - -59.30, 59.40
     - -0.17
     - not run
   * - ss, 105 C, 1.26 V, slow passives (12)
     - 354 / 227
     - 4.900 (-2.0%)
     - +1.6 / +1.6
     - 18.8 (fold pull-downs), 68
     - -61.05, 61.16
     - -0.30
     - not run

Q, the common modes and the amplitude meet their aims at every corner and crossing, and Q rises
monotonically with the code at each. Every amplitude peak lies inside codes 2 to 13 (ac record,
crossings record), and the trim search lands within 0.5 dB of its peak in at most six
measurements on every corner's ac curve with f0 shifted by up to 7% either way, except at ss_hot
shifted down by 7%, where the peak moves to code 15 (tests/test_trim_shift.py). The integrator gain
of y falls to 178 to 189 at the three hot crossings with fast PMOS or fast passives. The returns'
rppd drops 0.198 V at ss_hot, 0.209 V with slow transistors at 105 C and 1.26 V, and 0.217 V with
fast transistors hot and slow passives at code 15 (op record). Unit HD3 at 112 mV peak is -36.2 dB
at ff_cold's trimmed code against an aim of -45 dB (gm record), and SFDR is lowest where the unit's
HD3 is worst, at ff_cold and at the two crossings with fast passives and low codes (HD3 -36.5 and
-39.1 dB, crossings record).
These, the margin and the noise stand in signoff/pending.

With 2.55 uA of extra sink or source at every pull-down, 3.3 sigma of the spread measured at
ss_hot code 14, both common modes stay within 2.6 mV of vcm at every corner at codes 1 to 14, and
the common-mode loops keep 64.6 degrees of phase margin or more there (cmfb bench at every corner,
2026-12-24 00:16 to 01:01 UTC). The macro draws 0.846 mW at tt from both supplies (power-up bench,
2026-12-23 23:45 UTC). Of the 648.1 uA from vdda the buffer takes 174.1 uA, the units 147.6 uA, the
bias 119.0 uA and the fold stages 105.4 uA (op record).

The filter
~~~~~~~~~~

The biquad has two integrator node pairs, x and y, each with its own fold stage, common-mode loop
and 1.5 pF of cap_cmim from each node to ground. With Gm the current into one node per volt of
differential input, f0 = GmC / (pi C) and Q = GmC / GmB with GmC = GmD. GmB is two units and GmC
and GmD ten each. A unit is eight cells of the input array: a PMOS pair (3.84 um / 1 um) whose
47.5 um rppd degeneration is split in two halves. A third of the tail current feeds each source
through split tails, and two thirds feed the centre tap, where their noise reaches both sources
alike and leaves the differential output. The unit current tunes Gu with an exponent of 0.37 to
0.47, and its HD3 at 112 mV peak is -36.2 dB at ff_cold and -43.2 to -51.9 dB elsewhere (gm record).

The pair currents of each node meet at a fold node about 0.2 V above vcm, where a degenerated PMOS
source adds 25 uA at 27 C and one long return takes the tail currents back out. The return's rppd
drops up to about 0.2 V at code 15 with slow passives (0.198 to 0.217 V, op record), and its narrow
channel takes the rest of the room, so the returns stay saturated through code 15 at every corner.
The fold node is set by a replica of the common gates on a divider from a copy of the pairs' sources
to vcm. It sits 0.17 to 0.23 V above the integrator nodes, follows a seventh of the PMOS threshold
and does not follow the supply, because fast pairs at 105 C and 1.26 V would otherwise sit in triode
and their gate-drain capacitance would raise Q. The divider returns 3.8 to 5.3 uA into vcm (op
record). PMOS common gates carry the branch and the signal down into the integrator node, which
cascoded NMOS pull-downs hold. Fourteen fingers of each pull-down are fixed; the common-mode loop
drives the rest, which idles at 5 uA or more at every corner and code. The loop's detector pairs
feed a diode, and a slow second pair integrates the remaining common-mode error into the same diode,
so the node pairs stay within 2 mV of vcm at every trimmed code (ac record) and within 15 mV with
2.55 uA of extra sink or source at every pull-down (cmfb bench).

The fold pole's lag is cancelled by two leads. A 23.7 um square cmim from the opposite node drives
the gate of an NMOS in strong inversion whose drain and source sit on the pull-down cascode's
source, so its gate capacitance injects a current into the node through the cascode; this lead
follows the transistors. Its gate is charged from the supply by a diode and then floats. A 73 ohm
rppd in series with each integrating capacitor adds a lead that follows the passives. Q is within
1.8% of 5 at every corner's trimmed code and rises monotonically with the code (ac record).

The bias moves binary segments of 1, 2, 4 and 8 units between the input and the output side of one
NMOS mirror over 10 fixed units on the input side and 23 on the output side, so the unit current is
iref (23 + code) / (25 - code). The current steps grow with the code as the units' tuning exponent
falls, so each code moves f0 by 3.2 to 3.9% at the four corners, and every corner's and crossing's
amplitude peak lies inside codes 2 to 13 (ac record, crossings record). The buffer's PMOS followers
run at 80 uA each, with HD3 at 300 mVpp of -67.5 to -75.2 dBc over the corners (a transient of the
buffer alone into its load, 2026-12-23 06:38 UTC, which is not a committed bench).

The input stage
~~~~~~~~~~~~~~~

The time-variant transconductor holds 31 cells of the same kind as the units', in four units of 12,
10, 7 and 2 cells, whose cumulative levels 12/31, 22/31, 29/31 and 1 stand for sin(k pi/8) with
errors of 1.15%, 0.36% and 1.26%. Every unit stays biased; the sequencer connects its inputs to the
reference pair, either way round, or to vcm, so one unit switches at each step and the polarity
changes only at level 0. With 31 cells against the 80 of GmD the input ratio is k = 31/80, and the
reference pair sits 50.2 mV apart for the 200 mVpp tone. Each reference line has 2 pF of decoupling.
The tail currents of the array leave through the fold stage's return at node x.

The sequencer holds a thermometer code of the level, a direction bit and a polarity bit that is
clocked on the falling edge, so that it changes only in the middle of the zero step and the output
gates cannot glitch. Reset entry is the exception. Reset clears the polarity and the level together,
and each pos gate (nor2b) inverts the level one stage behind the polarity, so in the negative half
the pos control of every unit that is on rises by up to 240 mV, for about 50 ps at tt, before it
settles. The switch stays off, because its channel sits at vrefn or above. The sequencer is
synthesised with Yosys to the kit's cells, and that netlist runs in every whole-circuit simulation.

Layout
~~~~~~

The time-variant transconductor is drawn by a Magic script from the kit's device generators: its 31
cells in one mirrored common-centroid row with a dummy at each end, a row of centre tails above the
well tie with the units' centre taps on four buses, the degeneration as rppd segments beside them,
the 24 input and polarity switches beside the reference lines, and two 36.5 um cmim squares for the
reference decoupling. It measures 17693 um2, passes the kit's DRC and LVS, and its
capacitance-only extraction runs in the tone bench at the code that the search chooses on the
schematic (signoff/locsine_tvt.toml).

Not met
-------

One row of the specification is open. The output noise is 404.2, 435.5 and 404.1 uVrms at tt,
ss_hot and ff_cold against 400 (make noise, 2026-12-24 00:55 UTC), after three circuits and three
recorded attempts of the second revision (design failures). The fold pull-downs give 28 to 34% of
the noise power. They must carry the fold branch above the peak integrating current, they sit in
weak inversion under their cascodes for headroom at 105 C, and an rppd in their place costs the
integrator gain, while the capacitance is held at about 1.5 pF per side.

Design aims that stay open, each with its figure in signoff/pending and in the design table:

* Devices under 50 mV beyond vdsat at the signal peaks at every corner and crossing.
* Unit HD3 at 112 mV peak of -36.2 dB at ff_cold against -45 dB, and with it SFDR of 52.40 dB at
  ff_cold against 55 dB.
* y's integrator gain of 178 to 189 at three hot crossings against 200.
* The returns' drop at code 15 of 0.217 V with fast transistors hot and slow passives and 0.209 V
  with slow transistors at 105 C and 1.26 V, against 0.2 V.
* The tone at 300 mVpp at ss_cold, whose sideband reaches -44.7 dBc against -60 dBc in the
  bench's window, because it settles only after about 1 us.
* The power-up tone, which still rises by about 5% between 600 and 900 ns at tt while the
  phase-lead gates settle.

Plots
-----

.. image:: tone_spectrum.png

Trimmed tone at tt with the extracted core, code 8, 4 periods from 650 ns (runs/tone_tt.md and
runs/tone_spectrum_tt.csv, signoff sim of the tone bench, 2026-12-24 00:11 UTC).

.. image:: amplitude_code.png

Tone amplitude against code at each corner, estimated from the ac response of the schematic with
every input unit on (runs/ac.md, make ac, 2026-12-23 23:50 UTC), with the trim search's transient
measurements of the schematic core marked at each corner (runs/tone_CORNER.md, signoff sim of the
tone bench at the four corners, 2026-12-24 00:11 UTC). The ac estimate sits up to about 0.5 dB under
the transient.

.. image:: f0_q_code.png

f0 and Q against code at each corner, schematic (runs/ac.md, make ac, 2026-12-23 23:50 UTC). The
band marks Q within 4% of 5.

.. image:: noise_density.png

Differential output noise density at each corner's code, .noise estimate with the clock stopped
(runs/noise_density.csv, make noise, 2026-12-24 00:55 UTC).

.. image:: tvt_layout.png

The drawn time-variant transconductor (make layout-png).

.. image:: thd_amplitude.png

THD against the tone's amplitude at each corner's model code, from the model, with the transistor
points of the extracted core (runs/sweep.csv, make sweep from 2026-12-24 01:26 UTC). A cross marks a
model point whose largest spur is above the tone.

The curves are made by ``make plots`` from the records in runs/.
