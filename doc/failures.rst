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
