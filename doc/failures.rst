Design failures
===============

Each failure met while the circuit was brought up, with its cause and the fix. Figures name the
run that showed them.

Excess phase lifted Q
---------------------

The first biquad, with 25 uA in each fold branch, ran at Q = 7.7 instead of 5 (AC response of
the whole circuit at tt, code 8). The fold node collects the drains of 8.5 unit transconductors
and the input array, about 150 fF, so its pole sat near 600 MHz and added about 35 mrad at each
integrator. The fold branches now carry 63 uA and the series resistor of each integrating
capacitor was raised to about 185 ohm; Q is 5.1 at tt, code 8, in the same run.

Fold loads in triode
--------------------

The first fold loads (2 um / 2 um PMOS) needed 0.54 V of drain-source voltage and sat in triode,
carrying 44 uA where 58 uA was meant (operating point at tt, code 8). They were widened to
24 um / 1 um, and the load-cascode gate is now made by a triode and a diode replica that track the
load's saturation voltage.

Common mode pulled by the signal
--------------------------------

With undegenerated pairs in the common-mode detector, the 112 mV differential swing at x lifted
the node's common mode by 40 mV above vcm in the first whole-circuit transient at tt. The
detector's pairs had a linear range below the swing, so each side's rectified error added up. The
pairs now have split tails and a source resistor (gm*R near 2).

Sequencer state lost in the noise operating point
-------------------------------------------------

With .nodeset on the flop outputs alone, the noise bench's operating point came out at level 0:
ngspice could not solve the circuit by direct Newton iteration, and its gmin stepping drops the
nodesets. The noise bench now gives every node of the sequencer a nodeset, written from a
transient of the synthesised netlist, and takes the operating point by a transient from those
values, which keeps the flops' state. Its state check then passes at every corner.

Sequencer too slow to simulate
------------------------------

The first sequencer held 16 flip-flops (648 transistors) and took most of the CPU time of every
whole-circuit transient: a 200 ns run of it alone took 170 s. It now holds six flops, with the
polarity register on the falling clock edge so that the output decode cannot glitch.

Common mode held off vcm by the detector's low gain
---------------------------------------------------

With its pairs degenerated, the common-mode detector turns the current that the fold sinks must
find beyond their nominal 1:10 ratio (about 20 uA at tt, from the ratio errors of loads, returns
and tails) into a common-mode error: node x sat 72 mV above vcm at tt, code 9, in the operating
point of the whole circuit, which costs the tails their headroom. A 1:12 ratio brought tt to
within 3 mV but left x 69 mV low at ss_hot, code 13, where Q fell to 2.0, so the ratio stays at
1:10. The fix is more detector transconductance, or a fixed sink share matched to the loads, in a
later revision.

Stack out of saturation at ss_hot
---------------------------------

At ss_hot the trim raises every current about 1.75 times (code 13), and the fold cascodes and the
unit tails lose saturation: Q of the biquad falls to 3.2 (ac record), so the trimmed tone is about
3 dB low. Wider tails (24 um) and cascodes (32 um), with their bias replicas, moved the DC margins
from -85 mV to -40 mV, which is not enough. The amplitude row stays open with this figure.

Degeneration segments drawn short
---------------------------------

The first drawn core gave unit 0 a degeneration of 30 um against the schematic's 31.67 um (LVS of
`signoff run signoff/locsine_tvt.toml`): segments of 15.835 and 27.145 um came out 15.0 and 27.0 um,
because Magic reads at most three decimals. The segment lengths are now whole hundredths of a
micrometre and every coordinate of the script is written with three decimals.

Tail gate line against the pads
-------------------------------

With gate vias on, the kit's two-finger generator put the tails' metal-2 gate line 0.105 um from
the pads, a spacing error (M2.b) in the KLayout deck. The gate line stays on metal 1, the vias
sit over the gates, and the metal-2 landings are 0.74 um by 0.2 um to meet the minimum area (M2.d).

Tone record analysed before the biquad settled
----------------------------------------------

The first tone bench analysed 300 to 500 ns of each transient, under four of the biquad's
80 ns time constants (2Q/w0). The decaying envelope put -46 to -51 dBc into the 15 and 25 MHz
bins, about -56 dBc into the harmonic bins at ff_cold, and biased the amplitude by -0.06 to
-0.13 dB; the spectrum fell 20 dB a decade on each side of the tone. The bench now runs 850 ns
and analyses the four whole periods after 650 ns, eight time constants in; the power-up bench
analyses the same four periods of a 950 ns run. On the first circuit the settled record gave
THD -68.2 dBc, SFDR 68.3 dB and the largest bin away from the tone and its harmonics at
-84.7 dBc at tt, code 9 (make tone, 2026-12-21 23:31 UTC).

Spectrum of a record that is not whole periods
----------------------------------------------

The spectrum code accepted a record one sample short of whole periods and reported an SFDR of
35 dB for a tone whose harmonics were 46 dB down: the leakage of the cut period fills the
neighbouring bins. It now refuses any record that does not hold a whole number of periods of
the tone, and every caller (tone, power-up and plot) asks it for the record's window; unit
tests hold a short record, a long record and a whole one.

Noise taken at one code at every corner
---------------------------------------

The noise bench ran code 8 at every corner, not the code that the trim chooses there, so its
figure at ss_hot and ff_cold came from a biquad off 20 MHz. It now sweeps the codes at 20 MHz
in the same deck, takes the code of largest gain and runs .noise there, and prints the code. On
the first circuit that gave 672, 615.6, 572 and 698.6 uVrms at tt, ss_hot, ss_cold and ff_cold
at codes 9, 13, 13 and 4 (make noise, runs/noise.md of the first circuit).

Noise plot named after the code sweep
-------------------------------------

With the code sweep's ac analyses in the same control block, ngspice numbers the integrated
noise plot on from the ac plots, so a deck that names it (setplot noise2) read the wrong plot.
The bench leaves the integrated plot current after .noise and names no plot.

Tone transient stopped at a clock edge
--------------------------------------

On a clean clone the tone bench of the first circuit stopped at 77 ns of its ff_cold run at
code 8 (timestep too small at a clock edge, with the node clk named), so the THD, amplitude and
trim rows had no value at ff_cold and the sign-off failed (.ci/run on 2026-12-22). The same deck
runs through with the step held to at most 200 ps, a sixteenth of the clock period, at about 10%
more CPU time, but with that limit the redesigned circuit stopped in the same way at tt, code 3,
after 27 ns (.ci/run, 2026-12-22 07:05 UTC), and ran through with 100 ps. The tone and power-up
benches now hold the step to 100 ps, and the tone bench runs a transient that still stops with too
small a step once more at 50 ps, saying so in its log. With the redesigned fold the
operating point at full supply failed at ss_cold, code 8, and, with starting values for the
integrator, fold and output nodes, still at code 10: gmin and source stepping both gave up. The tone
bench now takes the operating point by a 2 us transient from those starting values (optran), which
converges at that code in 10 s.

Noise row over three circuits
-----------------------------

The first circuit gave 557.7 to 708.7 uVrms (signoff run of 2026-12-21 20:30 UTC, code 8 at every
corner) and 572 to 698.6 uVrms at the trimmed codes (noise bench with the code sweep, first
circuit), against 400 uVrms. Its fold sinks, loads and returns gave about three quarters of the
noise power, because the fold node sat below the integrator nodes with no room to degenerate them
and every unit had a return of its own.

The second circuit moved the fold node about 0.23 V above the integrator nodes, with degenerated
PMOS sources feeding PMOS common gates, cascoded NMOS pull-downs, one long degenerated return per
node and units of eight input-array cells. It gave 411.1 uVrms at tt and 414.4 uVrms at ff_cold
(the noise bench of this revision on that circuit's netlists, `signoff sim signoff/locsine.toml
noise --corner tt,ff_cold --schematic`, 2026-12-22 05:15 UTC).

The third circuit, this revision, lengthened the pull-down cascodes to 1.5 um and shortened the
phase-lead bias. It gives 365.9 to 436.3 uVrms, worst at ss_hot code 11 (make noise, 2026-12-22
05:12 UTC). The fold pull-downs give 28 to 34% of the noise power, the returns 11 to 13% and the
fold sources 7.5 to 10%, against 37 to 43% from the transconductors. The pull-downs carry the whole
fold branch of about 25 uA, which must stay above the peak integrating current (up to 17 uA at
the slow corners), and they sit 0.17 V above ground under their cascodes, so at 1.14 V there is no
room to degenerate them. The capacitance is held at about 1.5 pF per side, so the noise row stays
open with 436.3 uVrms as its best figure.

Extracted core louder than the schematic
----------------------------------------

With the reference pair at 57.2 mV, set from the schematic's trim search, the search found +0.20 dB
at tt, code 7, and +0.15 dB at ss_hot, code 12, but the tone of the extracted core at the same codes
was +0.59 dB and +0.56 dB, over the amplitude row (signoff sim signoff/locsine.toml tone at tt and
ss_hot, 2026-12-22 06:45 UTC). The extracted core adds 41 and 36 fF at the fold nodes of x, where
the schematic has no wire load of its own, and the slower fold pole lifts Q by about 5%. The search
stays on the schematic, as the trim program will run on silicon with codes found there, so the
reference pair is now set for the extracted core, 53.6 mV; the schematic's search figures sit about
0.4 dB below the extracted ones.

Power-up record still drifting
------------------------------

In the power-up bench at tt, code 8, the tone's envelope peaks at 218 mVpp 550 ns after the ramp and
falls by about 0.5 mVpp every 50 ns up to 900 ns (reference pair 57.2 mV), while the tone bench,
which starts from the operating point, gives 201.4 mVpp at the same code. The phase-lead gates charge
through their long PMOS with a time constant near 0.6 us, and the supply ramp pulls them down with
the integrator nodes, so Q stays high for about a microsecond after power-up. The startup row is met
against either amplitude, but the power-up bench's tone amplitude at code 8 is high by up to 0.6 dB.
A faster bias for the lead gates is the repair, with the lead re-centred.

Model THD under the transistors at the slow corners
---------------------------------------------------

The first model (held levels from the steps bench, H(s) fitted to the ac response at every code,
the unit's cubic inside the biquad's state equations, the buffer's gain and cubic) agrees with the
extracted core within 0.75 dB at tt and 0.91 dB at ff_cold, but gives -68.55 dBc against -61.80 at
ss_hot and -60.39 against -55.95 at ss_cold (model bench, 2026-12-22 14:26 to 15:34 UTC). There the
unit's cubic is weak (HD3 -51.2 and -44.8 dB at 112 mV, gm record), refitting the unit and the
buffer over 80, 120 and 150 mV moves the model by under 0.7 dB, and the transistors show a second
harmonic near -78 dBc that the model puts at -112. The distortion then comes from a block that the
model does not hold, most likely a fold or input device near the edge of saturation at the signal
peaks (op record: 118 devices under 50 mV of margin at ss_hot). This is the first recorded attempt
at the model agreement row.

Two sources were then found at ss_hot, code 11, on the same extracted core (block transients and
dc sweeps at ss_hot, 2026-12-22 19:50 to 20:20 UTC, whose decks became the model bench's clocked
and fold benches). The first is the
clocked transconductor. Its current, averaged over each clock step of a transient with the
sequencer running and node x held, has a third harmonic of -39.4 dB and a fifth of -37.2 dB against
-65.9 and -59.0 dB for the held levels. Each unit's input switch charges a gate capacitance in
proportion to the unit's cell count, so the four units settle after different delays. Those
clocked steps alone bring the model to -66.09 dBc, with its second and fifth harmonics at the
transistors' levels. The second is the fold stage. Its weakly inverted common gates swing the fold
nodes by 28 mV at the tone, with a third harmonic of -40 dB, and the fold node's capacitance draws
a distorted current in quadrature. The stage driven at 20 MHz gives -48.1 dB of HD3 against -50.2
dB from its dc transfer. The model now holds both. The step currents come from the clocked
transient at the model's code, and each fold node is a state with the common gates' cubic, its
loss and its pole, fitted to the stage's dc transfer and its response at the tone. The agreement is
1.17 dB at tt, 0.08 at ss_hot, 1.48 at ss_cold and 1.50 at ff_cold (make model, 2026-12-22 20:48
UTC). That fold cubic ran away beyond its fitted range at the sweep's 400 mVpp point at ff_cold,
so the common gates' transfer is now a tanh with the same third-order term, which gives 1.02,
0.33, 0.68 and 1.46 dB (make model, 21:41 UTC, runs/model.md). The row is met.

Resistor pull-downs without integrator gain
-------------------------------------------

The second revision of the biquad first replaced the fixed part of each fold pull-down by an rppd of
6.75 kohm under its cascode, with an 8R replica in the bias. The noise bench gave 390.0 uVrms at
ss_hot, but the integrator gain fell to 65 and 61 at tt and 61 and 56 at ss_hot (scratch runs of the
noise bench and of benches/blocks.py, 2026-12-23 03:20 UTC), because a cascode over a resistor gives
only its own gm/gds, 23 to 47 at lengths of 1.5 to 6 um. With the resistor and the controlled part
each under a cascode of its own the gain was 46 to 76 (03:33), and a long pull-down straight on the
integrator node gave about 30. The noise of a lower gain is not comparable, since the noise bench
follows the tone gain. These are the three recorded attempts of this revision at the noise row
through the pull-downs. The pull-downs stay MOS in weak inversion under their cascodes.

Noise follows Q
---------------

With the new fold-node bias, returns and lead, Q came to within 0.7% of 5 at the trimmed codes and
the noise rose to 414.8 to 453.9 uVrms (noise bench at the four corners, 04:30 to 04:34 UTC),
against 365.9 to 436.3 at Q 4.72 to 4.80. The noise over the tone gain was unchanged (251.5 against
253.5 at ss_hot, 235.0 against 232.9 at tt). The units' centre tails then took 12 to 40 uVrms off
the tails' share (noise bench on the old fold, 04:45 to 04:51 UTC). On the whole revision the noise
is 403.6, 435.3, 371.8 and 404.6 uVrms at tt, ss_hot, ss_cold and ff_cold (make noise,
runs/noise.md), about 4% under the first cut at equal Q, and the row stays open with these figures.

Unit third harmonic at the fast, cold corner
--------------------------------------------

Three changes of the unit were tried against -45 dB of HD3 at 112 mV at ff_cold's lowest trimmed
code (scratch unit sweeps, 03:10 to 03:30 UTC). A longer rppd (65 um a unit) gave -41.4 dB, but
ss_hot then needs 7.44 uA a side, where the tails are 46 mV in triode. A triode PMOS as the
degeneration, gate on vcm, gave -44.8 dB with ss_hot at 7.27 uA and needs a vcm port on the cell.
The same with the gate 0.1 to 0.2 V below vcm gave -46.6 and -48.7 dB with ss_hot at 8.8 and 9.5 uA.
The rppd follows the passive corners, so the degeneration is 1.5 times stronger at ss_hot than at
ff_cold, and reaching -45 dB at ff_cold pushes ss_hot past its stack. The unit keeps its rppd
(HD3 -36.2 dB at ff_cold code 3, gm record).

Common tail out of headroom
---------------------------

A common tail into the split degeneration removes the tail noise from the differential output, but
it drops I R / 2 under the tail and left it 93 mV in triode at ss_hot, code 15 (03:30 UTC). The cell
now keeps a third of its tail current in the split tails and feeds two thirds into the centre tap,
whose noise reaches both sources alike. At ss_hot the centre tails then have the least margin of the
unit (op record).

Fold node too high for fast, hot pairs
--------------------------------------

The first bias of the fold node from a common-gate replica on a PTAT-lifted divider put the fold
nodes at 0.69 V at ss_hot and at fast transistors, 105 C, 1.14 V with slow passives, where the
common gates kept 156 to 168 mV beyond vdsat with no signal and the unit pairs were 88 mV in triode
(operating points, 06:30 UTC). The ac sweep there found no peak below code 15 and a tone gain of
0.62. The common gates' vdsat hardly moves with temperature, so the lift is now nine fingers over a
lower divider tap: the fold nodes sit near 0.6 V at every corner, and the crossing trims to code 12
with Q 4.88 (ac sweeps, 06:43 UTC). Between the common gates and the pairs there is about 70 mV to
share at fast PMOS and 105 C, which the signal swing exceeds, so neither keeps 50 mV at the signal
peaks there.

Cascode bias from a triode replica
----------------------------------

The triode-replica bias of the pull-down cascodes put the pull-down 36 mV in triode with fast NMOS
at 105 C (04:03 UTC). The replica now stands on a tap of the supply, which holds the pull-downs at
0.17 to 0.19 V.

Controlled share too small for the mismatch
-------------------------------------------

With the integrating common-mode loop, the cmfb bench's offset of three sigma of sink current (2.55
uA) made the x loop fail at ss_cold from code 8 to code 14 and at ff_cold from code 1 to code 12
(cmfb bench, 06:13 UTC and a scratch merge with the new fold, 05:28 UTC): the controlled share idled
at only 1.6 to 3.5 uA. The fixed part of each pull-down is now 14 fingers instead of 16, and the
controlled share idles at 5.1 to 9.5 uA at every corner and crossing at codes 1 and 14 (operating
points, 06:46 UTC).

Buffer current
--------------

The buffer was cut from 120 uA a side. At 60 uA its HD3 at 300 mVpp was -59.3 dBc at ss_cold, and
at 80 uA with 60 um followers its noise share was 5.1% at ss_hot, so it runs at 80 uA with 90 um
followers (buffer bench, 03:38 to 04:37 UTC).

Reset entry glitch larger than thought
--------------------------------------

A transient of the kit-cell sequencer had kept pos0 to pos2 under 0.78 mV on reset entry. The reset
bench, with every output loaded by its switch gates and reset asserted in each of the 16 steps,
shows the pos control of every unit that is on rising by 199 to 240 mV for about 50 ps when reset is
asserted in the negative half (signoff sim of the reset bench at the four corners, 05:48 to 06:04
UTC). Reset clears the polarity and the level together, and the inverted level inside each nor2b
lags the polarity's fall. An off switch has its channel at vrefn or above, so its gate-source
voltage stays under -0.13 V and it does not conduct. The logic bench now excuses only those bits.

Headroom at the signal peaks
----------------------------

The aim of 50 mV beyond vdsat for every device at the signal peaks through code 15 was tried three
ways in this revision. Eight times wider tails and four times wider pairs brought the unit's tail and
pair margins together to 87 mV at 7.4 uA a side with the fold node at 0.623 V, against 100 mV
needed (scratch unit sweeps, 2026-12-23 03:40 UTC). Under the integrator node, cascode and pull-down
need two vdsat floors of 0.137 V and two margins, 0.375 V, against a trough of 0.35 V at 105 C, so
the cascode bias was moved to a supply tap that splits the room evenly (04:03 UTC), which leaves
each about 25 mV. Over the node, the fold-node bias was set three times (0.61 to 0.65 V, 0.69 V at
code 13, and near 0.6 V), and at fast PMOS and 105 C the 70 mV between the common gates' vdsat and
the pairs' drains is less than the signal swing whatever the split (design failure above). The op
record of the revision has 13, 130, 5 and 57 devices under 50 mV at tt, ss_hot, ss_cold and ff_cold
(2026-12-23 07:13 UTC), so the aim stays open with these figures.

Power-up creep of the phase lead
--------------------------------

The power-up bench's tone at code 8 kept rising for a microsecond after the ramp because the
phase-lead gates charged through long PMOS in triode. Three changes were tried. A diode from the
supply now charges each gate within the ramp, and the fold-source and common-gate replicas run at 20
and 10 uA so that they slew their gates back within 100 ns. The tone then starts 100 ns after the
ramp, but it still rises from 196.4 to 206.3 mVpp between 600 and 900 ns at tt (power-up bench,
2026-12-23 05:16 UTC), because the diode's current falls off as the gate nears its level. With the
replicas' sink on the pull-down bias instead of iref the tone came only at 500 ns (05:08 UTC). A
pull-down bias four times faster left the creep as it was, 181.8 to 191.7 mVpp at a 50.2 mV
reference pair (07:11 UTC). The startup row is met (450.8 ns at tt), and the aim stays open with
these figures.

Integrator gain of y at the hot crossings
-----------------------------------------

The crossings record of the revision (make crossings, 2026-12-23 09:08 UTC) gives y an integrator
gain of 198, 187 and 186 with fast transistors and slow passives, slow transistors and fast
passives, and the kit's sf, all at 105 C and 1.14 V, against the aim of 200; the four corners give
220 or more. Operating points at sf_hot code 9 against tt code 8 (scratch op runs, 09:25 UTC) put
about 70% of y's loss conductance in the pull-down branch seen through its cascode, 1.21 against
0.83 uS, because the cascode's gm/gds is only 22 and the pull-downs' gds rises from 23 to 29 uS hot.
The common-gate branch doubles, 0.54 against 0.23 uS, as the unit pairs' gds at the fold node
doubles at fast PMOS and 105 C. A longer cascode keeps its vdsat in weak inversion and raises its
gm/gds, and three ac sweeps of the whole circuit at the corners and crossings tried it (scratch
netlist copies, 09:30 to 09:50 UTC). Cascodes of 3 um at the same W/L, with their bias replica
alike, gave y a gain of 229 to 238 at the hot crossings, but with less loss Q rose to +6.7% at
ss_hot with fast passives. With the series resistors lengthened to 95 ohm as well, y's gain was 229
or more everywhere and Q went from -4.0% (tt, slow passives) to +4.7% (ss, 0 C, fast passives). At
2.25 um and 84 ohm y's gain was 208 to 256 at the hot crossings and Q -3.5% to +4.7%. The longer
cascode takes the loss out of the node, and Q then follows the passives through the series
resistors' lead further than the 4% band allows, so the aim stays open with the circuit's figures
above.

Return degeneration at code 15 with slow passives
-------------------------------------------------

The returns' rppd drops 0.198 V at ss_hot and 0.217 V with fast transistors at 105 C, 1.14 V and
slow passives at code 15, against the aim of at most 0.2 V (op record, make op, 2026-12-23 09:15
UTC). The drop is the resistor, largest with slow passives, times the return's current at code 15,
and the return at y carries 60.5 uA at that crossing's trimmed code 12 against 55.3 uA at ss_hot's
code 12 (scratch op runs, 09:25 UTC). A shorter rppd with a narrower channel, as the returns were
sized for ss_hot, has not been tried at this crossing, and the aim stays open with these figures.

Slow settling of a large tone at ss_cold
----------------------------------------

The sweep record (make sweep, 2026-12-23 09:08 UTC) lists ss_cold at 300 mVpp with a bin off the
tone's multiples at -45.80 dBc against the aim of -60 dBc below the largest amplitude. The same
transient run on to 1.45 us (scratch run, 09:50 UTC) shows the tone overshooting to 313.4 mVpp near
450 ns and settling to 305.6 mVpp; the sidebands fall below -60 dBc from 1 us and to -78.1 dBc from
1.25 us. At 200 mVpp the tone has settled by 650 ns. The slow part has not been found, so the
datasheet states 200 mVpp as the largest amplitude at ss_cold and the aim stays open.

Phase margin read a whole turn high
-----------------------------------

The cmfb bench at ss_hot (signoff sim, 2026-12-23 10:50 to 11:16 UTC) stopped at code 14 with 2.55
uA of extra sink, where y's loop phase at the crossing read +245.9 degrees, a margin of 425.9. cph
unwraps the phase point by point, and it added a whole turn where the phase swings fast below the
crossing. The bench now takes the crossing's phase into -360 to 0 degrees, so a lag past -180 still
gives a negative margin. The same point then gives 65.9 degrees (a rerun of that code and offset
alone, 11:20 UTC), between the 66.9 and 67.5 degrees of the other two offsets.

Q with fast transistors hot at 1.26 V
-------------------------------------

With fast transistors and passives at 105 C and 1.26 V the tone bench chose code 8 on the schematic
and the extracted core gave +0.486 dB, 0.014 dB inside the amplitude row (signoff sim of the tone
bench at ff_cold taken to 105 C, 2026-12-23 23:01 to 23:28 UTC). Q was 5.343 (+6.9%) at the ac
sweep's trimmed code 7 there, against 5.131 at 1.14 V (scratch ac sweeps, 23:03 UTC). The fold
node hung from a supply tap and rose 41 mV from 1.14 to 1.26 V, while the pairs' sources, vcm plus
a low PMOS threshold, rose 14 mV. The unit pairs sat 18 mV in triode with no signal and their
gate-drain capacitance grew from 0.15 fF at ff_cold to 1.85 fF a side (operating points, 23:05
UTC), which added 1.2 degrees to the loop's lag at 20 MHz (node admittances, 23:04 UTC). With the
tap fed from a fixed 1.14 V in a scratch netlist, Q fell to 5.123 at code 6 (23:06 UTC). The
divider now runs from a copy of the pairs' sources to vcm, so the fold node follows vcm and a
seventh of the PMOS threshold but not the supply, and it returns about 4.5 uA into vcm. At the
crossing the pairs keep 9 mV with no signal (operating points, 23:37 UTC), Q is 5.111 (+2.2%) at
code 6 and the tone after trim is -0.034 dB (crossings record, make crossings, 2026-12-24 01:32
UTC). Typical and slow transistors at 105 C and 1.26 V gave -0.006 and -0.225 dB before the change
(the same signoff sim runs) and give -0.172 and -0.297 dB now. The noise at ss_hot moved from 435.3
to 435.5 uVrms (make noise, 00:55 UTC).
