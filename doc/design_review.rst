Design review
=============

The plan was reviewed twice before circuit work, by reviewers who had only the specification and
the plan, and the first circuit was reviewed once it ran at every corner. Each finding below is a
failing case, with the fix that was taken and the bench or record of this project that now covers
it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A tuning law linear in the code cannot span the f0 spread in 4% steps; at the slow, hot
       corner the amplitude keeps rising to code 15 and the search finds no interior peak.
     - blocks the amplitude row
     - Binary segments move between the input and output side of one mirror, so the bias current
       follows (N0 + c)/(N0 - c) with c = code - 7.5.
     - ac record (f0 for every code and corner); row amplitude; trim tests without an interior peak
   * - Input pairs at gm/Id 6 need more than the 1.14 V supply under their tails at the slow, cold
       corner.
     - blocks every row at ss_cold
     - Pairs in moderate inversion, linearity from degeneration, vcm taken from the stack table.
     - op record (stack table)
   * - Trimmed to a fixed Gm/C, slow devices carry more current, and a stack sized at the slow, cold
       corner runs out of headroom when hot.
     - likely miss at ss_hot
     - Stacks sized on the largest trimmed current, thresholds on the coldest corner.
     - op record at ss_hot on its trimmed code
   * - Third-order distortion is worst where the trim leaves the least current (fast, cold), and a
       fixed degeneration could not meet it there while keeping tail headroom.
     - blocks the THD rows
     - Degeneration chosen from a window: HD3 of a unit at 112 mV peak at most -40 dB typical and
       -37 dB fast, cold, tuning exponent at least 0.35.
     - gm record; row thd at ff_cold
   * - The noise budget held only the transconductors; fold sinks, reference resistors and the
       buffer were left out.
     - blocks the noise row
     - Every source counted; input ratio k lowered to 0.5; reference impedance at most 200 ohm;
       capacitance named as the last lever, recorded before any change.
     - row noise; .noise listing by device
   * - The fold pole adds 13 to 17 mrad of excess phase and lifts Q to about 6, with a spread over
       the codes larger than the amplitude budget.
     - likely miss of the amplitude row
     - A series rppd with each integrating capacitor for phase lead; Q centred at 5 over the codes.
     - ac record (Q for every code and corner); row amplitude
   * - With the clock stopped, a DC solve leaves the sequencer in an unknown state, so the noise
       figure could belong to any level.
     - risk to the noise row
     - The noise bench sets level 4 by nodeset and fails unless the decoded state is level 4 with
       every control within 10% of a rail.
     - the noise bench's own state check
   * - Stepping on both clock edges would give a 40 MHz tone.
     - wording
     - One state per rising edge.
     - row function (SINAD at fclk/16)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The fold carries the pair currents as well as its own, and at 105 C its sinks alone use up
       the noise budget at 1.5 pF, while the 1.14 V stack leaves them no room for degeneration.
     - blocks the noise row
     - Held open in this cut: the capacitance stays at the specified 1.5 pF, the fold budget is
       closed in one table in the datasheet's design section, and the noise row stays pending with
       its measured figure. A larger capacitance is recorded before it is made.
     - row noise (pending)
   * - A drawn core of input devices and degeneration alone leaves the switches, polarity wiring,
       tails and decoupling of the time-variant transconductor without layout.
     - would hide layout effects
     - The whole of locsine_tvt is the drawn cell, held to DRC, LVS and extraction in a
       configuration of kind analog, and its extracted netlist runs in the tone bench.
     - signoff/locsine_tvt.toml (DRC, LVS, extraction, step levels of the drawn cell); tone bench
   * - A common-mode loop checked at code 8 alone misses the margin lost at code 14, where the slow
       corners trim to.
     - likely miss of the cmfb_pm row
     - The cmfb bench breaks each loop at every code from 1 to 14 and prints the lowest margin of
       each loop.
     - row cmfb_pm

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists and records, a run of the continuous integration
on a clean clone, and reruns of the noise bench with each device's own noise terms, node
admittances at 1 kHz and operating points at each corner's trimmed code.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The tone bench analysed 300 to 500 ns, under four of the biquad's 80 ns time constants. The
       decaying envelope put -46 to -51 dBc into the 15 and 25 MHz bins and biased the amplitude by
       -0.06 to -0.13 dB.
     - corrupts THD, SFDR and amplitude
     - The tone bench runs 850 ns and analyses the four whole periods after 650 ns; the power-up
       bench analyses the same periods.
     - tone bench; spectrum plot of the datasheet (largest bin away from the tone and its
       harmonics printed as skirt_dbc)
   * - Integrator gain 5Gu/Go was 13 to 37, because the fold's 0.3 um NMOS cascodes carried 89% of
       each node's conductance and sat in triode at ss_hot, code 14.
     - blocks the amplitude row
     - Fold node moved above the integrator nodes, PMOS common gates into cascoded NMOS pull-downs
       with 1.5 um cascodes.
     - ac record (integrator gain at each trimmed code); op record
   * - The series rppd with each integrating capacitor gave a lead set by R C alone, which moved
       0.81 to 1.23 times over the passive corners and could not follow the fold pole.
     - blocks the amplitude row
     - Most of the lead is now a gate capacitance in strong inversion into each pull-down cascode's
       source, which scales with the trimmed transconductance as the fold pole does; a 145 ohm series
       resistor is kept.
     - ac record; crossings record (tt with slow and fast passives); amplitude row
   * - x sat 72 to 85 mV above vcm at three corners, because the sinks had to find 7 to 12 uA beyond
       their share and the degenerated detector turned it into offset.
     - blocks the amplitude row
     - Four fifths of each pull-down fixed and matched to the fold source, the loop on the last
       fifth with a fourfold current gain.
     - ac record (x and y common mode); tone bench (x and y common mode of every run)
   * - At ff_cold and ss_hot the fold sinks, loads and returns gave 74 to 76% of the output noise
       power.
     - blocks the noise row
     - One degenerated long return per fold node in place of one in each unit, degenerated PMOS
       fold sources, units of eight input-array cells; the capacitance stays 1.5 pF per side.
     - noise row at the trimmed code; runs/noise.md (split by device role)
   * - At ss_hot the amplitude peak sat at code 14, next to code 15, which the search refuses.
     - yield loss in trim
     - Tuning law (14 + code)/(29 - code) with the ratio of units set so that every corner peaks
       inside codes 2 to 13.
     - ac record; crossings record; mismatch record
   * - The spectrum code analysed a record one sample short of whole periods without error.
     - corrupts a figure silently
     - The spectrum code refuses records that are not whole periods, and every caller asks it for
       the window.
     - spectrum tests

Review of the corner-closed circuit
-----------------------------------

The circuit whose rows were met on the extracted core at every corner but noise was reviewed from
its netlists and records, a run of the continuous integration on a clean clone, operating points
and node admittances at ss_hot's top codes and at the crossings, the noise bench with one change at
a time, a sine-driven whole-circuit transient, the drawn cell alone with and without its extracted
capacitance, the model's tests and ablations, the logic bench and the flow. The second revision of
the biquad answers rows 16 to 22 and 28; the model, flow and drawn-core rows are later work.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_hot Q went 4.88, 5.15 and 5.88 at codes 13 to 15 as the returns left saturation and
       their Cgd grew on the fold node; with 8% more capacitance the peak moves to code 15, which
       the search refuses.
     - yield loss in trim
     - Returns with at most 0.2 V of degeneration at code 15 and slow passives; a tuning law
       (23 + code)/(25 - code) that keeps every corner's and crossing's peak inside codes 2 to 13.
     - ac record (Q at every code, monotonic at every corner); crossings record; trim search test
       on the ac record's curves with f0 shifted by -7 to +7%
   * - Fast transistors at 105 C, 1.14 V and slow passives put the fold nodes at 0.536 V, with the
       returns, common gates and pull-downs out of saturation and integrator gains of 39 and 48.
     - blocks the rows at a legal crossing
     - The fold node is held by a common-gate replica on a divider, whatever the PMOS threshold.
     - crossings record (ac, op and the trimmed tone)
   * - Q followed neither passive corner: -8.6% at tt with slow passives, +3.7% and +0.574 dB after
       trim at ss_hot with fast passives.
     - blocks the amplitude row at a crossing
     - A larger gate-capacitance lead, which follows the transistors, beside a 73 ohm series
       resistor, which follows the passives.
     - ac record; crossings record with the trimmed tone
   * - The units' HD3 sets THD: -35.8 dB at 112 mV at ff_cold's trimmed code, SFDR 50.83 dB there.
     - stretch row fails on some parts
     - Open after three recorded attempts (design failures, unit third harmonic).
     - gm record; tone bench
   * - The fold pull-downs' noise was said not to be a headroom limit: an rppd pull-down gave
       389.0 uVrms at ss_hot.
     - blocks the noise row
     - The rppd pull-down costs the integrator gain (61 to 65); the pull-downs stay MOS, the units'
       tails feed a centre tap, and the row stays open (design failures).
     - noise row (pending); runs/noise.md by role
   * - 40% of the current was in the buffer, 4% of the noise power.
     - margin left unspent
     - Buffer at 80 uA a side with 90 um followers, sized from its HD3 at 300 mVpp.
     - power row; op record (current by block)
   * - The CMFB's range was one-sided: 3.0 uA more sink collapsed x by 117 mV at tt, code 7.
     - risk to every row on some parts
     - A slow second pair integrates the common-mode error; the controlled share idles at 5 uA or
       more; the cmfb bench offsets every pull-down by 2.55 uA either way and fails beyond 15 mV.
     - cmfb bench (row cmfb_pm)
   * - The model agrees only where it was tuned, at 200 mVpp, and its form is not the
       specification's.
     - agreement row is a calibration
     - Not yet covered: the model in the specification's form.
     - not yet covered (model bench, sweep record)
   * - The flow routes its own synthesis of the RTL, not the netlist that the benches simulate.
     - timing signed off on another netlist
     - Not yet covered: the flow on the simulated netlist, or an equivalence proof.
     - not yet covered (flow bench)
   * - The logic bench excused every move on reset entry.
     - check weakened
     - A timed reset bench on the kit-cell netlist at every corner; the logic bench excuses only
       the bits that it covers.
     - reset bench (row reset_entry); logic bench
   * - At 400 mVpp at ss_cold the tone breaks up, and the sweep record said "Failures: None".
     - overload unspecified, record wrong
     - A largest amplitude of 300 mVpp, a transistor point there at every corner, and a record
       that names every point whose tone does not stay a tone.
     - sweep record
   * - The drawn core's buses run the whole row in one order, with unequal loads per unit and no
       substrate ring.
     - layout quality
     - Not yet covered: mirrored, shielded buses and a ring in the drawn core.
     - not yet covered (sign-off of the drawn cell, centroid test)
   * - The cmfb bench reused a failed measure's old value across codes.
     - check could pass silently
     - Each code's measures are destroyed before it is measured, and a code without a crossing
       stops the run with an error.
     - cmfb bench
   * - At ff, 105 C, 1.26 V pairs in triode raised Q 6.9%, +0.49 dB after trim.
     - amplitude row 0.01 dB from failing
     - Fold node referred to vcm and the pairs, not the supply.
     - row amplitude_ff_hot_high; crossings record
