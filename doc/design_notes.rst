Design notes
============

These notes keep what was learned while the circuit was built: the switch
figures that placed the levels, each design failure with its cause and fix,
the measured CPU time of the long benches, and every attempt at a limit that
is still missed. Figures name the run that made them. Circuit figures came
from the schematic until int1 was drawn. Since then every figure says whether
int1 was the schematic or its extraction.

Commits named in these notes
----------------------------

The work of issue 12 was made as a series of commits (446c43d to 01a5df0,
with 4368609 recording the CI run of 01a5df0) in a session whose work did not
land: its machine was shut down while its hand-in was checked, and the work
came back as uncommitted changes. It was committed again, in the commits from
7ab4b0c to the commit that adds this section. They hold the work tree that
came back, which has the changes of the last of those commits; the commit that
adds this section adds only this section and a sentence on it in the README
and the datasheet, and a later commit records the CI run of that tree. The
hashes 446c43d, a2c23b3, a210b11,
faf0343, a347047, a43766c, 868e3b8, 0009987, 3b63fe9, 7d253a7, 9cd21cd,
468d02a, cc2a7f7, d4261c6, f18e082 and 01a5df0 in these notes, the README and
the datasheet name those lost commits and the runs made on them; none is in
this repository's history. The runs themselves are not repeated here except
the clean-clone CI run (section CI time for a two-core machine, the run of the
recommitted tree).

Switch on-resistance at the slow corner
---------------------------------------

On-resistance of a transmission gate (nfet 10 um, pfet 20 um, L 0.15 um), of
each device alone with full gate drive, and of an nfet of 10 um whose gate is
held one supply above the signal, at ss, -40 C, 1.62 V. Made by
``sizing/switches.py`` (``make tables``, ``build/sizing/switches.csv``),
schematic level, one device each.

.. list-table::
   :header-rows: 1

   * - Signal (V)
     - Gate (kOhm)
     - nfet (kOhm)
     - pfet (kOhm)
     - Bootstrapped nfet (kOhm)
   * - 0.1
     - 0.082
     - 0.082
     - 658,000
     - 0.075
   * - 0.2
     - 0.093
     - 0.093
     - 705,000
     - 0.077
   * - 0.3
     - 0.109
     - 0.109
     - 758,000
     - 0.078
   * - 0.4
     - 0.137
     - 0.137
     - 824,000
     - 0.080
   * - 0.5
     - 0.190
     - 0.190
     - 1,230,000
     - 0.081
   * - 0.6
     - 0.332
     - 0.332
     - 165,000
     - 0.082
   * - 0.7
     - 1.02
     - 1.02
     - 12,500
     - 0.083
   * - 0.8
     - 8.15
     - 8.21
     - 1,270
     - 0.084
   * - 0.9
     - 80.2
     - 193
     - 138
     - 0.085
   * - 1.0
     - 15.7
     - 11,900
     - 15.8
     - 0.086
   * - 1.1
     - 2.46
     - 480,000
     - 2.46
     - 0.087
   * - 1.2
     - 0.81
     - 825,000
     - 0.81
     - 0.088
   * - 1.3
     - 0.45
     - 769,000
     - 0.45
     - 0.089

The gate is useless between about 0.8 and 1.05 V, so every switch that settles
a large capacitor sits at 0.1, 0.2 or 0.7 V on an nfet or at 1.3 V on a pfet,
and the inputs use bootstrapped nfets. The levels of the architecture were
kept.

Design failures
---------------

Fingered devices in the kit's binned models
   An inverter with an nfet of 6.72 um in four fingers stopped with "u0 at
   current temperature is not positive", and an nfet of 5.6 um, nf 4, L 2 um
   with "Pclm is not positive". ngspice picks the bin by total width while the
   model evaluates one finger, which lands outside that bin. Every device is now
   a single finger, and ratios are set by repeating instances.

Narrow, very long pfet at the slow corner
   The bias start-up's weak pull-up, a pfet of 0.42/20 um, fails the BSIM4
   parameter check (negative Pclm) at ss, -40 C in an operating point. Its
   length is now 15 um, which passes at every corner.

Transient step of the whole-loop bench
   With ``tran 0.2n`` ngspice limits its step to 0.2 ns, and ten cycles took a
   minute, so 288 cycles would take half an hour. A step bound of 2 ns keeps
   the same edges, because the sources' breakpoints still force small steps
   there, and cut the run to about a third.

First OTA: replica and cascode bias
   The first replica for vbref used a narrow nfet against wide sinks and left
   cmc 127 mV off. One unit geometry for every mirrored device brought the
   difference to 3 to 5 mV. The PMOS cascode bias sank into triode at ss and
   left the top sources 0.07 V above VDSAT; a 2/2 sink into a 0.42/2 diode
   left 0.28 V (later shortened to 0.42/1.25, section on the cascode bias of
   the first OTA). At ff the fold nodes sat too high for a 0.5 V output; a vcn
   diode of L 3.5 um puts them at 0.26 to 0.29 V.

Loop-gain measurement in the sampling phase
   A single voltage injection misread the PH1 loop gain, where the impedance
   ratio at the break is about 0.5. ``ota1_ac`` and ``ota2_ac`` use
   Middlebrook's voltage and current injections, checked against a loop with a
   known answer.

Second OTA: slewing through Ci2
   At the start of PH2 the summing nodes jump and Ci2 first kicks the outputs
   the wrong way, so the largest step slews about 1 V differential. With a
   10 uA tail the error 90 ns after the step was 0.28% at ss. The tail is now
   15 uA and the sinks 12.5 uA a side, which brings the error under 0.1% at
   3.5 uA of bias. The unity-gain frequency is therefore 27 MHz at ss, above
   the 12 MHz that linear settling would need.

Bias generator
   The first start-up sensed a node that couples up during the supply ramp
   and let go before the loaded reference node had charged; it now senses the
   reference node itself. A strong start-up device overshot the supply current
   to over 1 mA, and the recovery then set the settling time; it is now a
   0.42/8 um nfet. The core's pair first used one wide device, which the
   narrow-width threshold shift made look stronger than ten repeated units;
   it is now ten units. A cascode on the pair cut the supply sensitivity of
   the core current from 7 to 13% to about 1% between 1.62 and 1.98 V, and
   larger mirror areas cut the output current's mismatch sigma from 26% to
   about 9%. The start-up bench integrates with Gear's method, because the
   trapezoidal rule rang on the supply current by about 5% and the 2% band
   never closed.

Second integrator's sampling gate
   The first ``int1_gain`` runs showed steps near x1 = ±0.3 V where the
   summing-node error moved the wrong way. There one output of int1 sits near
   0.95 V, where the 20/40 um gate that samples x1 onto Cs2 has about 40 kOhm at
   ss, so Cs2 was still about 4e-4 short of settled at the end of PH1 and int1
   was still sourcing current when the error was read. The gate is now 40/80 um
   (20 kOhm at 0.9 V), and the steps are monotonic.

Resolution of the gain staircase
   At reltol = 1e-4 the summing-node error of ``int1_gain`` carried about 10 uV
   of solver noise against a 16 uV step, which gave a false least gain. The
   bench runs at reltol = 1e-5 and steps x1 by 0.1 V, which doubles the error
   step and halves the run.

Comparator trip points and the solver
   At the default reltol of 1e-3 the decision dithered over ±4 mV around the
   threshold and the bench reported a negative hysteresis of up to 5 mV. At
   reltol = 1e-4 the trapezoidal rule still dithered over 1.4 mV at ss. The
   bench runs at reltol = 1e-4 with Gear's method, which agrees with Gear at
   reltol = 1e-6 within one 0.2 mV step of the ramp.

Comparator bench time
   A ramp over ±42 mV at 0.2 mV a clock took 845 clocks and about 45 s a run,
   66 CPU minutes for 30 samples at three corners. The trip points lie within
   ±12 mV at three sigma, so the ramp now spans ±21 mV (425 clocks, about 22 s a
   run). A trip point outside the span fails the run instead of passing it.

First OTA slew rate
   ota1 slews about 10 V/us rising and 15 V/us falling per output at ss,
   against the 20 V/us of the budget, and its worst PH2 step settles to 0.1% in
   100 ns at ss (73 ns at ff). Reaching 20 V/us into the 1.9 pF at ss would take
   about 150 uA of core current, near 290 uW, against the 200 uW budget. It was
   left as it is, because the loop benches meet their rows at every corner
   with it; the budget line stays missed and no specification row depends on
   it alone.

Ci1 as large plates
   Ci1 was first six plates of 21.76 um a side, each with the area of 120
   units. The kit's MIM model grows every edge by 0.055 um (ff) to 0.245 um
   (ss), which moves a large plate far less than a unit, so a1 came out 8.5%
   low at ff and 8.8% high at ss (``trim_weights`` x1 steps of 0.183, 0.200
   and 0.218 V at ff, tt and ss). Ci1 is now 720 units a side, like Cs1 and
   Cdac1.

Start of the trim weight bench at ff
   With two settling cycles the code-0 reference of ``trim_weights`` still
   held the end of the common-mode loop's start at ff, and every weight came
   out 0.54 units high (``signoff run``, first whole run). The bench now
   settles for twelve cycles, and the largest error at ff is 0.016 units.

Span of the gain staircase
   In the first whole CI run after Ci1 became unit plates (``.ci/run`` on a
   clean clone of the commit that made that change), every one of the 30
   ``int1_gain`` runs ended without a figure: the x1 step at ss was 0.099 V,
   so the six rising cycles stopped at +0.595 V, and the measurement refuses
   a staircase that does not reach both ends of the ±0.6 V swing. The bench
   now starts x1 at +0.9 V from its initial condition and walks it down for
   16 cycles to about -0.70 V. The first three steps, which still carry the
   start from the initial condition, lie above the swing and are not used.
   The walk is 17 cycles against the 19 of the old up-and-down walk.
   ``signoff sim … int1_gain --corner ss_n40C_1v62 --samples 2``: swing
   +0.899 to -0.704 V, least gain 70.88 and 70.97 dB (schematic).

Bench CPU time
   Each bench's time was estimated before its run from the number of clock
   cycles and the cost of a cycle in an earlier run. ``loop_dc`` (288 cycles
   of the whole modulator at a 2 ns step bound) took 7 min 42 s, 8 min 29 s
   and 8 min 11 s of CPU time at tt, ss and ff with Ci1 as six large plates
   (``signoff sim``, one corner a run), and was estimated at 8 to 11 minutes
   with Ci1 as 1,440 unit plates. Measured with the unit plates, schematic,
   one ngspice thread a run:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Run
        - Time a run
      * - ``loop_dc`` tt_027C_1v80
        - the first whole CI run with Ci1 as unit plates (eight runs sharing
          eight cores), from the deck's writing to the end of its log
        - 556 s
      * - ``loop_dc`` ss_n40C_1v62
        - the same
        - 590 s
      * - ``loop_dc`` ff_085C_1v98
        - the same
        - 547 s
      * - ``loop_dc`` ff_085C_1v98
        - ``signoff sim … loop_dc --corner ff_085C_1v98 -j 1``, alone, user
          CPU time
        - 660 s
      * - ``loop_trim`` tt_027C_1v80, codes +31 and -31
        - whole CI run
        - 563 and 568 s
      * - ``trim_weights``, three corners
        - whole CI run
        - 115 to 127 s
      * - ``int1_gain`` ss_n40C_1v62, one mismatch sample
        - ``signoff sim … --samples 2 -j 2``, user CPU time over two
        - 149 s
      * - ``int1_gain`` ss_n40C_1v62, all 30 samples
        - ``signoff sim … int1_gain --corner ss_n40C_1v62 -j 8``, user CPU
          time over 30 (12 min 25 s wall)
        - 182 s
      * - ``comp_offset``, one mismatch sample
        - whole CI run, 90 runs
        - 25 s on average

   The two loop figures of ff differ by a fifth with the same deck; the
   cause was not looked into. That first whole CI run with the unit plates
   took 26 minutes on 8 cores (1564 s from ``.ci/run`` to its end), of which the sign-off's rows took
   1376 s and its fault 172 s.

Verdict line of the test command
   ``make test`` first looked for a last line of exactly ``SIGNOFF OPEN`` or
   ``SIGNOFF PASS``, but the sign-off writes the design's name and a summary
   after the verdict, so the clean-clone CI run of commit b81333a ended
   SIGNOFF OPEN and still failed ``make``. The pattern now takes the verdict
   word followed by a space or the line's end.

Common-mode servo of the common-mode loop benches
   ``cm1_ac`` and ``cm2_ac`` need a DC path to cmc that leaves the AC sweep
   alone. Through a 1e12 ohm resistor and a servo gain of 100, the switch
   junctions' gmin pulled cmc off, and the output common mode of ``cm1_ac`` at
   tt sat at 0.793 V (ph2) and 0.779 V (ph1) against its 0.8 V target. A gain
   of 1000 brought it to 0.799 and 0.798 V. The servo now reaches cmc through
   a 1e12 H inductor with a gain of 10, which holds 0.8005 V in both states,
   and the ph1 margin moved from 86.20 to 86.23 degrees between the first and
   the last form. At every corner of ``cm1_ac`` and at ss of ``cm2_ac`` the
   operating point needs ngspice's true gmin stepping after its dynamic gmin
   stepping fails, and then converges (schematic, ``signoff sim`` at tt).

Start of the rewritten gain staircase at ff
   The first form of ``int1_gain`` with its own phases started x1 from an
   ``.ic`` on the outputs and summing nodes. That left cmc to the switch
   junctions' gmin, about 1.07 V at ff, and the first cycles pulled the outputs
   down, so x1 was held at only +0.52 V and the staircase spanned -0.888 to
   +0.521 V, which the measurement refused. The bench now starts from
   operating-point aids that fade out between 0.1 and 1.1 ns (the summing
   nodes driven for x1 = +0.75 V, cmc for a 0.8 V output common mode), with the
   time axis shifted so that t = 0 lies in ph2. At ff the walk then spans
   +0.737 to -0.673 V with a least gain of 64.69 dB (``signoff sim … int1_gain
   --corner ff_085C_1v98 -j 1 --samples 0``, schematic).

Common-mode check of the gain staircase
   A record was first refused when the output common mode moved by more than
   a set amount over the whole walk, to catch a walk that starts before the
   common-mode loop has settled. At ff every run was refused (2.6 to 3.6 mV),
   and holding x1 for 20 cycles instead of 4 left the same profile, 0.8026 V
   at the top, 0.8051 V near x1 = -0.27 V and 0.8043 V at the bottom, so the
   movement follows x1 and is cmfb1's own. The check now compares the two
   held rows at the start alone and refuses a change of more than 0.5 mV there
   (0.047 to 0.077 mV at the three corners, schematic).

Time of the rewritten gain staircase
   With int1_drive's phase buffers and DAC decode in the bench, one
   ``int1_gain`` run took 87 s at tt (schematic, reltol = 1e-5), against the
   45 s that the review allowed. The bench now drives int1's switch gates
   itself, with y high and code 0, so every DAC group takes p2db, p2d and p1d.
   A run takes 13 to 19 s on the schematic. Over the walk at tt the step gains
   of the two forms agree within 0.08 dB.

Span of the rewritten gain staircase
   The first 30-sample run of the rewritten ``int1_gain`` at ss_n40C_1v62
   lost samples 7, 26 and 29. The held x1 differs between samples, +0.72 to
   +0.80 V, and 15 steps of about 0.099 V took the three highest starts only to
   -0.584, -0.587 and -0.597 V, which the measurement refuses as short of the
   -0.6 V end. The walk is now 17 steps. Over the same 30 samples it ends
   between -0.782 and -0.896 V, every sample gives a figure, and the least
   gain is 67.894 to 72.254 dB, lowest at sample 13 (``signoff sim
   signoff/vestrim.toml int1_gain --corner ss_n40C_1v62 -j 2``, schematic).
   The two extra cycles cost about 8% of a run.

Comparator bisection against the ramp
   The first bisection in ``comp_offset`` preset the output latch and then
   applied the trial level at once. At ss over three samples, one trip point
   of six came 0.2 mV off the 425-clock ramp's (trip_low of sample 3, +1.7 mV
   against +1.8998 mV). Each test now passes through the nearest level already
   known to decide the same way before it applies the trial level, which is
   the history that a slow ramp gives. That brought sample 3 to +1.9 mV, but
   the trip_high of sample 2 then came 0.2 mV off (-1.5 mV against -1.6998
   mV), so one trip point of six still differs by one grid step. That is the
   solver's own resolution found earlier (Gear at reltol = 1e-4 against
   reltol = 1e-6), so it was left. A run takes about 4.7 s against 22 s for the
   ramp (schematic, ``signoff sim … comp_offset --corner ss_n40C_1v62
   --samples 3``).

Common-mode loops
-----------------

Each OTA's common-mode loop runs from cmc through the common-mode sinks, the
fold nodes and the outputs to the CMFB's sense capacitors and back to cmc.
``cm1_ac`` and ``cm2_ac`` break it at cmc, between the OTA's sinks (cmcamp)
and the node of the sense capacitors (cmcfb), with a series voltage source and
a shunt current source, and ``measure/cmloop.py`` combines the two injection
ratios by Middlebrook's method. Each deck holds two copies of the integrator.
In the ph2 copy Cs1 and Cdac1 sit on the summing nodes and the CMFB senses the
outputs. In the ph1 copy Ci1 alone sits on the summing nodes, int2's sampling
network loads the outputs (int2's comparator input for ``cm2_ac``) and the
CMFB refreshes its capacitors. Each copy has its own bias cell, and ota1's
and cmfb1's wire loads, which the drawn int1 carries in its extraction, are
put back by flat name. The operating point comes from 1e12 ohm feedback on the
summing nodes and from a servo that reaches cmc through a 1e12 H inductor, so
neither acts in the sweep from 10 Hz to 10 GHz. The figures are from the
schematic.

The measurement was checked against loops with a known answer. The pytest
case ``test_cm_bench_lines_on_a_known_loop`` takes the injection sources and
the control section out of each deck and runs them in ngspice around
``tests/cases/known_cm_loop.sp``, two ideal loops whose gain is known in
closed form: an inverting 1 mS transconductor into 1 Mohm and 1 pF, a second
pole at 159 MHz and 100 fF onto the break, with 50 fF on either side of it.
The ph1 copy has 0.4 pF at the output and its second pole at 80 MHz. The
break sees three times the capacitance on one side as on the other, so a
single injection would misread the loop. The case holds each figure to 1% in
frequency and 0.5 degree in phase.

.. list-table::
   :header-rows: 1

   * - Known loop
     - Closed form
     - ``cm1_ac`` and ``cm2_ac`` lines
   * - ph2
     - 72.43 MHz, 65.66 degrees
     - 72.41 MHz, 65.65 degrees
   * - ph1
     - 113.92 MHz, 35.14 degrees
     - 113.90 MHz, 35.15 degrees

With either injection reversed in a copy of the deck, the post refuses the
record because the loop gain starts at 180 degrees.

The table below is from the runs of commit 84d8429, before ota1's resize
(commit a6d86ae) and the mends of the slow corner; the current margins are
those of the last CI run (section on CI time for a two-core machine, and
``spec/values.csv`` of that run). Both loops keep more than 85 degrees in both
states at every corner. The ph1 state crosses at about three times the frequency of the ph2 state. Made
by ``signoff sim signoff/vestrim.toml cm1_ac cm2_ac --corner
tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 -j 1 --samples 0`` (schematic, 12.6 s
of CPU time for the six runs). The output common mode at the operating point
is 0.800 V for ``cm1_ac`` and 0.798 to 0.799 V for ``cm2_ac``.

.. list-table::
   :header-rows: 1

   * - Loop
     - Corner
     - ph2 unity gain (MHz)
     - ph2 margin (deg)
     - ph1 unity gain (MHz)
     - ph1 margin (deg)
   * - cm1
     - tt_027C_1v80
     - 5.78
     - 89.9
     - 17.59
     - 86.2
   * - cm1
     - ss_n40C_1v62
     - 5.77
     - 93.1
     - 17.24
     - 85.6
   * - cm1
     - ff_085C_1v98
     - 6.00
     - 89.3
     - 15.91
     - 86.1
   * - cm2
     - tt_027C_1v80
     - 6.05
     - 90.5
     - 15.77
     - 89.2
   * - cm2
     - ss_n40C_1v62
     - 6.04
     - 92.3
     - 16.90
     - 87.5
   * - cm2
     - ff_085C_1v98
     - 6.11
     - 90.5
     - 14.33
     - 89.5

The project rows cm1_pm and cm2_pm hold the lesser margin of the two states
at 60 degrees.

Bias feeding of the block benches
---------------------------------

``ota1_ac``, ``ota2_ac``, ``ota1_offset`` and the common-mode benches take
their bias from the bias cell, one cell for each OTA copy, in place of an
ideal sink of 10 uA (ota1) or 5 uA (ota2). The output of each bias cell that
the bench does not use ends on VDD. In the same change ota1's and cmfb1's wire
loads, which left those cells when int1 was drawn, were put back by flat name.
Three forms separate the two changes:

* before: ideal sinks and no wire loads, the decks of commit acac019;
* wire loads: the present decks with ideal sinks in place of the bias cells;
* after: the present decks.

The first two ran as extra benches of a scratch configuration that includes
signoff/vestrim.toml (``signoff sim … --corner
tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 -j 1``), the third as ``signoff sim
signoff/vestrim.toml ota1_ac ota2_ac --corner
tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 -j 1 --samples 0`` and ``signoff sim
signoff/vestrim.toml ota1_offset -j 1``. All are schematic. The before figures
equal those of the earlier runs of the same decks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - Wire loads
     - After
   * - ota1 bias current (uA)
     - tt / ss / ff
     - 10 / 10 / 10
     - 10 / 10 / 10
     - 10.02 / 9.82 / 10.69
   * - ota1 unity gain, ph2 (MHz)
     - tt / ss / ff
     - 30.38 / 30.65 / 32.44
     - 30.28 / 30.56 / 32.31
     - 30.32 / 30.09 / 34.19
   * - ota1 margin, ph2 (deg)
     - tt / ss / ff
     - 90.67 / 97.64 / 88.71
     - 90.56 / 97.51 / 88.59
     - 90.57 / 97.34 / 88.80
   * - ota1 margin, ph1 (deg)
     - tt / ss / ff
     - 80.29 / 89.82 / 79.38
     - 80.09 / 89.46 / 79.18
     - 80.09 / 89.31 / 79.28
   * - ota1 tail margin (mV)
     - tt / ss / ff
     - 402.5 / 109.4 / 689.7
     - 402.5 / 109.4 / 689.7
     - 402.3 / 111.6 / 679.2
   * - ota1 DC loop gain (dB)
     - tt / ss / ff
     - 70.08 / 72.08 / 67.43
     - 70.08 / 72.08 / 67.43
     - 70.08 / 72.09 / 67.43
   * - ota2 bias current (uA)
     - tt / ss / ff
     - 5 / 5 / 5
     - 5 / 5 / 5
     - 5.07 / 4.97 / 5.41
   * - ota2 unity gain, ph2 (MHz)
     - tt / ss / ff
     - 28.49 / 27.41 / 31.25
     - 28.49 / 27.41 / 31.25
     - 28.77 / 27.31 / 33.07
   * - ota2 margin, ph2 (deg)
     - tt / ss / ff
     - 89.58 / 95.31 / 87.92
     - 89.58 / 95.31 / 87.92
     - 89.63 / 95.27 / 88.22
   * - ota2 margin, ph1 (deg)
     - tt / ss / ff
     - 74.83 / 75.23 / 74.07
     - 74.83 / 75.23 / 74.07
     - 74.91 / 75.21 / 74.55
   * - ota2 tail margin (mV)
     - tt / ss / ff
     - 453.2 / 163.7 / 735.3
     - 453.2 / 163.7 / 735.3
     - 451.8 / 164.1 / 726.7
   * - ota1 offset, mean ± 3 sigma of 30 samples (mV)
     - tt
     - -5.03 to +5.35
     - -5.03 to +5.35
     - -5.94 to +5.71
   * - the same
     - ss
     - -4.95 to +5.26
     - -4.95 to +5.26
     - -5.85 to +5.63
   * - the same
     - ff
     - -5.07 to +5.39
     - -5.07 to +5.39
     - -5.95 to +5.72

The bias cell moves ota1's current by -2% at ss and +7% at ff, and the
unity-gain frequency follows it. The wire loads take about 0.1 degree off
ota1's margins. No row moves by more than 2 degrees or 11 mV.

The offset rows need care. The offset sigma is 1.73 mV before and 1.94 mV
after (tt), but the samples of the two runs are not the same draws of ota1:
sample by sample the two offsets are uncorrelated (correlation -0.01), because
the bias cell's devices join the mismatch draw. A sigma from 30 samples has a
spread of about 13%, so the two runs do not show that the bias cell adds to
the offset. The row holds with 3 mV to spare either way.

Settling of the first integrator in the loop
--------------------------------------------

``loop_dc`` and ``loop_trim`` print, over the 256 counted cycles, the largest
and the median differential excursion of int1's summing nodes in ph2, the
lowest and highest single summing node, the range of the two output nodes,
and the largest differential summing-node voltage just before ph2 falls
(192.0 ns into the cycle) and just before ph1 falls (93.0 ns). The end-of-phase
figures still carry the static error x1/A of the OTA's finite gain, about 0.2
mV at x1 = 0.5 V. The model's slew-limited settling term took them from these
runs. The table is from the runs of commit 84d8429 (schematic rows) and of
the drawn int1 as it stood then (extracted rows), before ota1's resize in
commit a6d86ae; the figures of the resized ota1 are in the section on the
model's settling term, and those of the current circuit in ``loop_dc``'s
printed figures of the last CI run.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Excursion max / median (V)
     - Summing node low / high (V)
     - Output nodes (V)
     - End of ph2 / ph1 (mV)
   * - ``loop_dc`` tt_027C_1v80
     - schematic
     - 0.639 / 0.329
     - -0.129 / 0.511
     - 0.408 to 1.192
     - 0.125 / 0.105
   * - ``loop_dc`` ss_n40C_1v62
     - schematic
     - 0.726 / 0.509
     - -0.163 / 0.579
     - 0.362 to 1.327
     - 0.454 / 0.082
   * - ``loop_dc`` ff_085C_1v98
     - schematic
     - 0.630 / 0.329
     - -0.122 / 0.509
     - 0.424 to 1.188
     - 0.170 / 0.134
   * - ``loop_trim`` tt, code +31
     - schematic
     - 0.505 / 0.458
     - -0.066 / 0.444
     - 0.408 to 1.188
     - 0.159 / 0.086
   * - ``loop_trim`` tt, code -31
     - schematic
     - 0.768 / 0.200
     - -0.195 / 0.575
     - 0.411 to 1.184
     - 0.177 / 0.125
   * - ``loop_dc`` tt_027C_1v80
     - int1 extracted
     - 0.483 / 0.246
     - -0.053 / 0.432
     - 0.476 to 1.122
     - 0.355 / 0.137
   * - ``loop_dc`` ss_n40C_1v62
     - int1 extracted
     - 0.556 / 0.376
     - -0.090 / 0.489
     - 0.441 to 1.232
     - 1.304 / 0.111
   * - ``loop_dc`` ff_085C_1v98
     - int1 extracted
     - 0.459 / 0.238
     - -0.041 / 0.421
     - 0.482 to 1.132
     - 0.202 / 0.183
   * - ``loop_trim`` tt, code +31
     - int1 extracted
     - 0.387 / 0.333
     - -0.004 / 0.385
     - 0.482 to 1.100
     - 0.154 / 0.097
   * - ``loop_trim`` tt, code -31
     - int1 extracted
     - 0.570 / 0.153
     - -0.103 / 0.473
     - 0.488 to 1.120
     - 0.982 / 0.153

The schematic rows are from ``signoff sim signoff/vestrim.toml loop_dc
--corner CORNER -j 1 --samples 0`` and ``signoff sim signoff/vestrim.toml
loop_trim --corner tt_027C_1v80 -j 1 --samples 0`` before int1 took its
layout key. The extracted rows are from the same commands with int1 drawn
(``make layout``, ``-j 2`` for two runs at once), where every other cell stays
schematic. The bitstream means
are 0.2969 (schematic, every corner), 0.3047, 0.2969 and 0.3047 (extracted,
tt, ss and ff), and 0.0391 and 0.5547 for codes +31 and -31 (extracted), so
every loop row holds.

On the extracted int1 the summing nodes jump less, because the extraction
adds capacitance to them, and they settle more slowly. At ss the largest
steps of x1 (+0.26 V, y = -1 at +0.3 FS) leave 1.29 to 1.30 mV on the summing
nodes at the end of ph2, against 0.45 mV on the schematic, and 90 of the 256
cycles end above 0.5 mV. The median cycle ends at 0.032 mV. At tt with code -31
the largest step (+0.31 V) leaves 0.98 mV, and x1 is still moving by 0.5 mV in
the last 3 ns of ph2. The settling term of the model must therefore come from
the extracted runs, and the worst step's error grows with the step.

Bench CPU time on the unit-plate circuit and the drawn int1
-----------------------------------------------------------

CPU time of one run, one ngspice thread a run, from ``/usr/bin/time`` around
``signoff sim`` (user time over the number of runs) or, where several benches
shared one command, from the time between a run's deck and the end of its log.
The machine ran other simulations at the same time, with a load of 1 to 4 on
its 8 cores, and a run's CPU time moved by up to a third with that load (for
example ``loop_dc`` at tt on the extracted int1 took 382 s in one run and 513 s
in another). Every command is ``signoff sim signoff/vestrim.toml BENCH
--corner CORNER -j 1 --samples 0`` unless the row says otherwise. In the
extracted rows int1 is the drawn core and every other cell is schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Netlist
     - Run
     - Time a run
   * - ``loop_dc``
     - schematic
     - tt, ss and ff, one corner a command
     - 251, 281 and 256 s
   * - ``loop_dc``
     - int1 extracted
     - tt (three benches with ``-j 2``), then ss and ff (``-j 2``)
     - 513, 694 and 576 s
   * - ``loop_dc``
     - int1 extracted
     - the four crossings (``make crossings``)
     - 442 to 563 s
   * - ``loop_trim``, codes +31 and -31
     - schematic
     - tt
     - 257 s
   * - ``loop_trim``, codes +31 and -31
     - int1 extracted
     - tt, ``-j 2``
     - 532 s
   * - ``int1_gain``
     - schematic
     - tt, ss and ff
     - 18 to 19 s
   * - ``int1_gain``, 30 samples
     - schematic
     - ss_n40C_1v62, ``-j 2``
     - 18.6 s
   * - ``int1_gain``
     - int1 extracted
     - tt and the four crossings
     - 46 to 52 s
   * - ``trim_weights``
     - schematic
     - tt and ff_085C_1v62 (``signoff sim benches/crossings.toml … --schematic
       -j 2``)
     - 78 and 82 s
   * - ``trim_weights``
     - int1 extracted
     - tt and the four crossings
     - 118 to 189 s
   * - ``comp_offset``, 30 samples at three corners
     - schematic
     - ``signoff sim signoff/vestrim.toml comp_offset -j 1``
     - 4.6 s
   * - ``cm1_ac`` and ``cm2_ac``
     - schematic
     - tt, ss and ff
     - about 2 s
   * - ``ota1_ac`` and ``ota2_ac``
     - schematic
     - tt, ss and ff
     - about 1.5 s
   * - ``ota1_offset``, 30 samples at three corners
     - schematic
     - ``signoff sim signoff/vestrim.toml ota1_offset -j 1``
     - 0.4 s

KLU and a step bound of 4 ns in place of Sparse at 2 ns took a quarter off the
whole-loop benches. On a 64-cycle form of the loop at tt the three settings
took 78, 67 and 58 s (Sparse at 2 ns, Sparse at 4 ns, KLU at 4 ns), with the
same bits and x1 within 45 uV. The drawn int1 makes the loop benches 1.5 to
2.5 times longer, because its extraction adds about 3,300 lines of parasitic
capacitance to the netlist.

The loop benches on the extracted int1 miss the plan's 450 s a run (382 to
694 s above), while the schematic meets it (251 to 281 s). A 30-cycle form of
``loop_dc`` at tt was profiled in a scratch copy: its transient took 45 s on
the extracted netlist. Merging the parallel MIM units of each group into one
instance took it to 34.6 s, so the 2,000 separate units cost about a quarter.
Removing the wiring capacitors changed nothing. The rest is put down to the
251 MOS fingers that the extraction gives against the 126 instances of the
schematic of that time, which was not measured apart. The units must stay separate in the extraction, because that
is what the layout holds, so the bench keeps its time and the summed CPU time
of CI is the figure that is held.

Every long bench keeps a time-out of at least twice its longest measured run:
``loop_dc`` and ``loop_trim`` 40 minutes against 694 and 532 s, ``int1_gain``
and ``trim_weights`` 20 minutes against 52 and 189 s. The others keep
signoff's default of 30 minutes against a few seconds.

Crossings
---------

``make crossings`` runs the blocks' benches at the four crossings of
``benches/crossings.toml``: slow and cold at the high supply
(ss_n40C_1v98), fast and hot at the low supply (ff_085C_1v62), and the
passives against the transistors (ss_n40C_1v62_rclow, ff_085C_1v98_rchigh).
Mismatch is off except in ``comp_offset``, which takes three samples. Each run
has one thread, ``CROSSING_JOBS`` runs go at once (two unless it is set), and
the results go to build/crossings. int1 is the drawn core in every bench that
instantiates it, and every other cell is schematic.

Run after the resize of ota1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings CROSSING_JOBS=4 CROSSING_OUT=...`` on commit d602d0c, whose
circuit and layout are those of the CI run of a6d86ae, took 3,517 s of CPU time
and 15 minutes on the machine. Every row that the run prints holds at every
crossing. int1_gain prints no row there, because the row takes 30 mismatch
samples and this run takes none; on the nominal extraction its least gain
stays above the 60 dB limit at each crossing, lowest at ff_085C_1v62 (61.46
dB at +0.59 V). The resize took about 2 dB of it at fast and hot, as it did at
ff_085C_1v98 in signoff/int1.toml (64.61 dB before, 62.58 dB in CI), and gave
3.6 dB at ss_n40C_1v98. The end-of-ph2 error, 1.47 mV at ff_085C_1v98_rchigh
before the resize, is now at most 0.15 mV. The bias figures moved with the
larger tail of ota1 (80 uA). The output common mode of the extracted int1
still follows x1 by 15 to 18 mV over the walk, as the pending row on it says.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v98
     - ff_085C_1v62
     - ss_n40C_1v62_rclow
     - ff_085C_1v98_rchigh
   * - ``loop_dc`` mean error (FS), limit 0.03
     - 0.0031
     - 0.0031
     - 0.0031
     - 0.0047
   * - ``loop_dc`` power (mW), limit 1.0
     - 0.434
     - 0.368
     - 0.329
     - 0.492
   * - ``loop_dc`` excursion max / median (V)
     - 0.462 / 0.219
     - 0.452 / 0.256
     - 0.459 / 0.303
     - 0.503 / 0.259
   * - ``loop_dc`` summing node low / high (V)
     - -0.077 / 0.409
     - -0.039 / 0.415
     - -0.063 / 0.428
     - -0.067 / 0.441
   * - ``loop_dc`` output nodes (V)
     - 0.458 to 1.106
     - 0.503 to 1.149
     - 0.472 to 1.187
     - 0.485 to 1.130
   * - ``loop_dc`` end of ph2 / ph1 (mV)
     - 0.060 / 0.059
     - 0.151 / 0.154
     - 0.068 / 0.081
     - 0.150 / 0.139
   * - ``int1_gain`` least gain (dB), at x1 (V), no samples
     - 74.26 at +0.60
     - 61.46 at +0.59
     - 70.58 at -0.08
     - 62.33 at +0.59
   * - ``int1_gain`` output common mode over the walk (V)
     - 0.802 to 0.817
     - 0.803 to 0.821
     - 0.801 to 0.816
     - 0.803 to 0.817
   * - ``trim_weights`` largest error (units), limit 0.3
     - 0.026
     - 0.044
     - 0.063
     - 0.051
   * - ota1 margin ph2 / ph1 (deg), limit 60
     - 90.8 / 71.6
     - 86.8 / 71.3
     - 92.1 / 75.0
     - 88.5 / 73.3
   * - ota1 unity gain (MHz), bias (uA), DC loop gain (dB)
     - 39.1, 10.22, 74.5
     - 41.1, 10.43, 66.5
     - 53.1, 9.83, 73.4
     - 29.8, 10.70, 67.0
   * - ota1 tail margin (mV), limit 50
     - 463.7
     - 319.1
     - 106.9
     - 677.3
   * - ota2 margin ph2 / ph1 (deg), limit 60
     - 90.2 / 74.7
     - 89.4 / 74.6
     - 92.4 / 73.3
     - 90.0 / 76.2
   * - ota2 tail margin (mV), limit 50
     - 516.3
     - 374.0
     - 164.1
     - 726.7
   * - cm1 margin ph2 / ph1 (deg), limit 60
     - 89.4 / 87.0
     - 90.7 / 89.3
     - 95.6 / 88.0
     - 89.1 / 87.0
   * - cm2 margin ph2 / ph1 (deg), limit 60
     - 90.4 / 88.3
     - 91.5 / 90.6
     - 92.8 / 89.8
     - 90.4 / 88.5
   * - bias start-up current (uA), limit 20
     - 196.6
     - 202.5
     - 185.7
     - 210.9
   * - bias settling, 0.1 us / 10 us / 10 ms ramp (us)
     - 2.07 / 1.40 / 288.5
     - 1.45 / 0.58 / 153.5
     - 1.26 / 1.09 / 504
     - 1.64 / 1.30 / 38.5
   * - comparator trip points, 3 samples (mV)
     - -2.3 to +1.9
     - -1.7 to +1.7
     - -1.9 to +2.1
     - -2.1 to +1.7
   * - comparator delay (ns)
     - 1.14 to 1.17
     - 0.97 to 0.99
     - 1.53 to 1.60
     - 0.78 to 0.79

First run, before the resize of ota1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run below, with ``CROSSING_JOBS`` at two, took 2,952 s of CPU time and 25
minutes on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v98
     - ff_085C_1v62
     - ss_n40C_1v62_rclow
     - ff_085C_1v98_rchigh
   * - ``loop_dc`` mean error (FS), limit 0.03
     - 0.0031
     - 0.0047
     - 0.0031
     - 0.0031
   * - ``loop_dc`` power (mW)
     - 0.337
     - 0.286
     - 0.253
     - 0.390
   * - ``loop_dc`` excursion max / median (V)
     - 0.487 / 0.240
     - 0.463 / 0.259
     - 0.481 / 0.320
     - 0.518 / 0.268
   * - ``loop_dc`` summing node low / high (V)
     - -0.076 / 0.429
     - -0.038 / 0.427
     - -0.061 / 0.444
     - -0.067 / 0.452
   * - ``loop_dc`` output nodes (V)
     - 0.455 to 1.109
     - 0.489 to 1.147
     - 0.462 to 1.198
     - 0.480 to 1.127
   * - ``loop_dc`` end of ph2 / ph1 (mV)
     - 0.434 / 0.097
     - 0.258 / 0.189
     - 0.141 / 0.111
     - 1.471 / 0.166
   * - ``int1_gain`` least gain (dB), at x1 (V)
     - 71.05 at +0.60
     - **58.71 at +0.59**
     - 68.86 at -0.08
     - 64.62 at +0.60
   * - ``int1_gain`` after the cascode diode change (dB)
     - 70.61 at +0.60
     - 63.48 at +0.60
     - 68.40 at -0.08
     - 64.55 at +0.60
   * - ``trim_weights`` largest error (units), limit 0.3
     - 0.034
     - 0.054
     - 0.086
     - 0.067
   * - ota1 margin ph2 / ph1 (deg), limit 60
     - 92.6 / 80.0
     - 90.0 / 80.2
     - 94.6 / 84.5
     - 90.6 / 81.4
   * - ota1 unity gain (MHz), bias (uA)
     - 31.5, 10.21
     - 33.1, 10.42
     - 43.0, 9.82
     - 23.8, 10.69
   * - ota1 tail margin (mV), limit 50
     - 468.8
     - 320.6
     - 111.6
     - 679.2
   * - ota2 margin ph2 / ph1 (deg), limit 60
     - 90.2 / 74.8
     - 89.5 / 74.7
     - 92.5 / 73.5
     - 90.0 / 76.3
   * - ota2 tail margin (mV), limit 50
     - 516.3
     - 374.0
     - 164.1
     - 726.7
   * - cm1 margin ph2 / ph1 (deg), limit 60
     - 90.1 / 86.0
     - 90.1 / 86.7
     - 93.0 / 84.4
     - 89.6 / 86.0
   * - cm2 margin ph2 / ph1 (deg), limit 60
     - 90.3 / 88.3
     - 91.3 / 90.6
     - 92.6 / 89.7
     - 90.3 / 88.4
   * - bias start-up current (uA), limit 20
     - 148.7
     - 153.3
     - 140.0
     - 159.9
   * - bias settling, 0.1 us / 10 us ramp (us), limit 5
     - 1.68 / 1.36
     - 1.63 / 0.56
     - 1.37 / 1.10
     - 1.57 / 1.26
   * - comparator trip points, 3 samples (mV)
     - -2.3 to +1.9
     - -1.7 to +1.7
     - -1.9 to +2.1
     - -2.1 to +1.7
   * - comparator delay (ns)
     - 1.14 to 1.17
     - 0.97 to 0.99
     - 1.53 to 1.60
     - 0.78 to 0.79

Every row of the project holds at every crossing, but the first integrator
misses the specification's 60 dB gain limit at ff_085C_1v62. That row is
binding at ss, -40 C, 1.62 V only, and the same bench gives 68.86 dB there
with the low passives (ss_n40C_1v62_rclow). At ff,
85 C, 1.62 V the gain falls at both ends of the swing (58.71 dB centred at
+0.594 V, 58.90 dB at -0.605 V, 67.6 dB mid-swing). The schematic gives 61.03
dB at the same crossing (``signoff sim benches/crossings.toml int1_gain
--corner ff_085C_1v62 --schematic -j 2 --samples 0``), so the extraction takes
about 2.3 dB there, as it takes 0.9 dB at tt (67.87 against 68.80 dB). On the
extracted int1 the output common mode also follows x1 by about 20 mV over the
walk (0.799 to 0.820 V at ff_085C_1v62, 0.799 to 0.817 V at tt), against about
1 mV on the schematic. The loop's mean at that crossing still held (0.0047
FS).

Two causes were found, and the section on the cascode bias of the first OTA
gives them in full. The schematic wrote ota1's cascodes, input pair and
mirrors as single wide devices that the layout draws as narrow fingers, and
the kit's models depend on each instance's width. Making the extracted
couplings of cmc to both outputs, fold nodes and CMFB plates equal moved
nothing (58.713 dB), while removing every wiring capacitor from the extracted
netlist gave 59.31 dB, so the devices took 1.7 dB of the 2.3 dB. And at this
crossing the PMOS cascode on the high output leaves saturation. With the
devices written as drawn and the cascode diode shortened, the extracted int1
gives 63.48 dB at ff_085C_1v62 (second int1_gain row above, from ``signoff sim
benches/crossings.toml int1_gain --corner CORNER -j 1 --samples 0``). The
other figures of the table were run before that change and were not run
again. The output common mode still follows x1 by about 20 mV on the
extracted int1 (0.798 to 0.819 V at ff_085C_1v62), and its cause was not
looked into.

The end-of-ph2 error at ff_085C_1v98_rchigh, 1.47 mV, is the largest of all
the runs, like that of ss_n40C_1v62 (1.30 mV), and comes from the same largest
steps. The high capacitance corner also brings ota1's unity-gain frequency
down to 23.8 MHz and the low one up to 43.0 MHz, with the margins above 79
degrees in both.

The split of int1 and its capacitor groups
------------------------------------------

int1 is now the drawn core alone: ota1, cmfb1, both bootstrapped input
switches, the top-plate, bottom-plate and DAC group switches, and the Cs1,
Cdac1 and Ci1 arrays. Its switch gates and the six DAC groups' select lines
are ports. int1_drive holds the phase buffers and the DAC and trim decode,
which stay schematic. Each capacitor group of int1 and int2 is one MIM
instance with ``m=k mult=k``, so a group draws the mismatch of its own total.
The wire loads that ota1, cmfb1 and the bootstrapped switch carried moved out
of those cells and into the block benches that simulate them alone, by flat
name.

The split was run at tt against the circuit before it, with the same wire
loads put back by flat name in a copy, using ``signoff sim
signoff/vestrim.toml BENCH --corner tt_027C_1v80 -j 1 --samples 0``
(schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``loop_dc`` bitstream mean
     - 0.29688
     - 0.29688, the same 256 bits
   * - ``loop_dc`` power (mW)
     - 0.29572
     - 0.29573
   * - ``loop_dc`` CPU time (s)
     - 394
     - 436
   * - ``trim_weights`` largest error (units)
     - 0.0124
     - 0.0117
   * - ``int1_gain`` least gain (dB), the bench of that time
     - 52.374
     - 52.374

The int1_gain bench of that time loaded int1 with the whole int2 and was
reworked afterwards (section on bench CPU time), so its figure is only a
before and after comparison.

The drawn first integrator
--------------------------

``layout/int1.py`` draws int1 with gdstk from three parts: ``layout/arrays.py``
(the Cs1 and Cdac1 array of 123.3 by 94.8 um and the Ci1 array of 164.9 by
144.8 um), ``layout/active.py`` (ota1, cmfb1, the bootstrapped switches and
the switch rows, 258.5 by 50.7 um since the resize of ota1 for settling and
noise) and ``layout/base.py`` (layers, vias and the
MIM unit). The active part sits at the bottom. Ci1 stands above it at the
left and the Cs1 and Cdac1 array beside it, both above a channel in which
every net of the arrays has its own track and no track crosses another. The
dummy rings of both arrays are tied to vss and joined by metal 3 over the gap
between the arrays.

In the Cs1 and Cdac1 array each trim group and the fixed group are placed
about the array's centre, with P and N rows interleaved. The bottom-plate
spines leave the array in the order bottom_p, bottom_n, dac_n1, dac_p1 and so
on to dac_n89, dac_p89, the order of the switch columns below, so the channel
needs no crossing. The top plates are strapped on met4 and met5, which no
clock, reference or bottom-plate wire crosses. ota1's input pair is drawn
as BAAB in units of two fingers, 16 fingers a side, in its own well tied to
the tail, and its mirrors, sinks and cascodes are rows of equal units. The
sinks fill two rows, each with a group of fixed units on vbref and a group of
common-mode units on cmc, fn and fp interleaved. The cell is 288.83 by 215.52
um (62,249 um2).

``signoff run signoff/int1.toml`` checks the cell alone: KLayout's DRC deck
and Magic's rules, LVS in netgen, a capacitance-only extraction, and
``int1_gain`` on the extracted netlist at tt, ss and ff. Its figures are in
the README's results table, from the CI run.

Wiring capacitance of the drawn int1
------------------------------------

Sum of the extracted coupling capacitance on a few nets, from Magic's
extraction in ``signoff sim benches/crossings.toml int1_gain --corner
ff_085C_1v62 -j 1 --samples 0`` (the wiring does not depend on the corner).
The whole cell had 3,342 fF of wiring capacitance. These figures come from
the layout before the cascode diode of ota1 was shortened; after that change
the extraction gave 3,341 fF in all. After the resize of ota1 for settling
and noise, ``signoff run signoff/int1.toml --only drc,lvs,pex`` extracts
3,541 fF in all, with 715.2 and 692.1 fF on outp and outn and 470.4 and 472.1
fF on sum_p and sum_n (summed by a scratch script over the extracted
netlist). The longer cascode rows account for the rise on the outputs.

.. list-table::
   :header-rows: 1

   * - Net
     - P side (fF)
     - N side (fF)
   * - OTA inputs, sum_p and sum_n
     - 471.2
     - 471.9
   * - array top plates, top_p and top_n
     - 167.0
     - 172.3
   * - outputs, outp and outn
     - 705.4
     - 678.6
   * - sampled bottom plates, bottom_p and bottom_n
     - 265.9
     - 257.5
   * - 16-unit DAC group, dac_p16 and dac_n16
     - 73.0
     - 89.9
   * - fixed DAC group, dac_p89 and dac_n89
     - 288.7
     - 278.8
   * - inputs, inp and inn
     - 9.8
     - 9.8

Most of the summing-node load lies between sum_p and sum_n themselves (38.7
fF) and to vss. Both 16-unit feeds couple about 7.4 fF to their own side's
top plate, which is part of that group's weight on both sides alike.

Layout fault
------------

The planted fault ``dac16_under_top_spines`` runs both 16-unit feeds under
their own side's top-plate spine. It passes DRC and LVS and adds 3.1 fF
between dac_p16 and top_p and 6.9 fF between dac_n16 and top_n. In the runs of
commit 4e3e01f, before ota1's resize, ``trim_weights``
on the extracted int1 then gave 0.515 units of error at tt and 0.308 at ss,
against 0.3. A first form of the fault ran only dac_p16 under top_p. The
trim weight is differential, so the added charge counts half, and the error
came to 0.21 to 0.34 units in the runs made, under the limit at some
corners. The fault now runs both feeds.

Layout failures
~~~~~~~~~~~~~~~

Spine order against the switch columns
   The first Cs1 and Cdac1 array led its spines out in group order, P groups
   first, while the switch columns below alternate N and P. The channel then
   needed crossings. The array now leads them out as bottom_p, bottom_n,
   dac_n1, dac_p1 and onwards, the order of the switch columns.

Trim weight of the 16-unit group at ss
   In the runs of commit 4e3e01f, before ota1's resize, ``trim_weights`` on
   the extracted int1 at ss gave 15.883 units for the 16-unit group, an
   error of 0.117 units against 0.3, while tt gave 0.035 and ff 0.070. The
   cause was not analysed then; the section on the slow corner on
   transistors gives the one found later for the small groups. The schematic gives 0.009 at ss.

Devices as drawn
----------------

The schematic of int1 now writes every MOS that the layout draws as k fingers
of width wf as one kit instance of ``w=wf m=k mult=k``. The kit's
``pfet_01v8`` and ``nfet_01v8`` divide the mismatch sigma by
``sqrt(l*w*mult)``, so a group draws the mismatch of its total. The junctions
are those of a middle finger as the extraction gives them (each shared column
split between the fingers on either side): ``ad = as = 0.145*wf`` and
``pd = ps = wf + 0.29``. Devices that the layout draws as one finger keep
their lines.

.. list-table::
   :header-rows: 1

   * - File
     - Device
     - Written before
     - Written now, as drawn
   * - ota1.spice
     - mirror units (bias diode, replica feed, tail, top sources)
     - 4.66/1
     - 2.33/1, m=2
   * - ota1.spice
     - input pair
     - 56/0.5
     - 3.5/0.5, m=16
   * - ota1.spice
     - NMOS cascodes (3/1, m=12 since the resize)
     - 6/0.5
     - 1.5/0.5, m=4
   * - ota1.spice
     - PMOS cascodes (4/1, m=16 since the resize)
     - 20/0.5
     - 2.5/0.5, m=8
   * - ota1.spice
     - sinks, since the resize
     - units of 3.2/2
     - 3.2/5, m=10 fixed and 2.4/3.75, m=4 common-mode, a side
   * - bootstrap.spice
     - ``xswitch``
     - 3/0.15
     - 1.5/0.15, m=2
   * - bootstrap.spice
     - ``xfollow``
     - 2/0.15
     - 1/0.15, m=2
   * - int1.spice
     - ``xcm_p``, ``xcm_n``
     - 10/0.15
     - 1.25/0.15, m=8
   * - int1.spice
     - DAC switches of 2.4 um
     - 2.4/0.15
     - 1.2/0.15, m=2
   * - int1.spice
     - DAC switches of 3 um
     - 3/0.15
     - 1.5/0.15, m=2
   * - int1.spice
     - DAC switches of 13 um
     - 13/0.15
     - 1.625/0.15, m=8

cmfb1 draws every gate as one finger of the width in its schematic. Its ph1
and ph2 switches of one node share that node's diffusion column, and
cmfb1.spice now gives each of them half of it (``ad = 0.145*w``, ``pd = w +
0.29``), as the extraction does. Every drawn total equals the width that the sizing
asked for. The gm/id, current density and VDSAT figures in the comments of
ota1.spice came from the 5 um wide tables of ``sizing/gmid.py``. Since the
resize for settling and noise they come from operating points of the drawn
fingers at tt, ss and ff (the scratch deck of that section).

The multiplier was checked on a tiny deck (a scratch deck at tt, 27 C, run
with ``ngspice -b``). A ``pfet_01v8`` of 2.5/0.5 at VSG 1.2 V and
VSD 0.9 V carries 10.99 uA. With ``m=8 mult=8`` it carries 87.93 uA, 8.0000
times as much, the same as eight separate instances. An ``nfet_01v8`` of
1.5/0.5 with ``m=4 mult=4`` gives 4.0000 times one finger. ``@m...[id]`` and
``[gm]`` report the whole group, so the ``bias_ua`` print of ``ota1_ac`` keeps
its meaning.

LVS still matched (150 devices and 49 ports, the same as before; 146 devices
after the resize) with DRC and extraction passing: ``make layout && signoff run signoff/int1.toml --only
drc,lvs,pex -v``.

Cascode bias of the first OTA
-----------------------------

At ff, 85 C, 1.62 V the extracted int1 lost gain at both ends of the swing
because the PMOS cascode on the high output left saturation. An operating
point of ota1 on its own with the output servoed to +0.6 V differential
(a scratch deck, schematic, the drawn devices) gave the following at
that crossing, with the outputs at 1.10 V and 0.50 V.

.. list-table::
   :header-rows: 1

   * - Device
     - VDS (V)
     - VDSAT (V)
     - gds (uS)
   * - PMOS cascode at 1.10 V (``xpcasp``)
     - 0.094
     - 0.142
     - 83.4
   * - top source under it (``xpsrcp1``)
     - 0.425
     - 0.189
     - 0.37
   * - NMOS cascode at 0.50 V (``xncasn``)
     - 0.252
     - 0.122
     - 5.4
   * - sink under it (``xnsinkn1``)
     - 0.247
     - 0.172
     - 1.6

The top sources took 0.44 V at this crossing against 0.30 V at ss, -40 C,
1.62 V, because the 0.42/2 diode that sets vcp sits at a high current density
and its VSG falls less with temperature and process than that of the
cascodes, which run near weak inversion. vcp was 0.16 V, and the 0.52 V left
between the 1.1 V output and VDD went mostly to the top source. The NMOS side
stays saturated at both ends.

The diode is now 0.42/1.25. That raises vcp to 0.30 V at ff, 85 C, 1.62 V and
shares the headroom out more evenly, as that deck shows (schematic,
VDS minus VDSAT at +0.6 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - PMOS cascode, L 2 / L 1.25 (V)
     - top source, L 2 / L 1.25 (V)
     - gain at +0.625 V, L 2 / L 1.25 (dB)
   * - tt_027C_1v80
     - 0.169 / 0.285
     - 0.240 / 0.126
     - 66.8 / 66.7
   * - ss_n40C_1v62
     - 0.119 / 0.184
     - 0.145 / 0.081
     - 69.7 / 69.3
   * - ff_085C_1v98
     - 0.269 / 0.407
     - 0.288 / 0.152
     - 63.1 / 63.1
   * - ff_085C_1v62
     - -0.047 / 0.063
     - 0.236 / 0.137
     - 58.2 / 62.3

In the same scratch deck, diodes of L 1.5 and L 1, a diode 0.6 um wide and a
feed sink of 1/2 were also tried. L 1.5 and the wider diode leave the cascode
at the edge of saturation at ff, 85 C, 1.62 V (0.017 and 0.000 V), and at L 1
or with the narrower feed the top sources keep only 0.051 or 0.018 V at ss. The feed sink is in
triode, so it passes 0.3 uA more with the higher vcp (2.60 against 2.28 uA at
ss, 3.13 against 2.88 uA at ff, 85 C, 1.62 V). The ota1 bias current and the
tail are unchanged. The layout shortens the diode in ``layout/active.py``, and
the part's area stays 59144 um2.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The block benches run on the schematic, ``int1_gain`` under ``signoff/int1.toml``
and without ``--schematic`` on the extracted int1. The commands are
``signoff sim signoff/vestrim.toml BENCH --corner CORNER -j 1 --samples 0``
(``ota1_offset`` with its 30 samples) and
``signoff sim benches/crossings.toml int1_gain --corner ff_085C_1v62 -j 1
--samples 0 [--schematic]``. Before is the checkout as found, then the
devices as drawn, then the diode at L 1.25.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - As drawn
     - Diode at L 1.25
   * - ota1 margin ph2 / ph1 (deg), tt
     - 90.6 / 80.1
     - 90.4 / 79.8
     - 90.4 / 79.7
   * - ota1 margin ph2 / ph1 (deg), ss
     - 97.3 / 89.3
     - 97.0 / 88.8
     - 97.0 / 88.7
   * - ota1 margin ph2 / ph1 (deg), ff
     - 88.8 / 79.3
     - 88.7 / 79.1
     - 88.6 / 79.0
   * - ota1 tail margin (mV), tt / ss / ff
     - 402.3 / 111.6 / 679.2
     - 420.1 / 124.7 / 702.4
     - 420.1 / 124.7 / 702.5
   * - ota1 dc loop gain (dB), tt / ss / ff
     - 70.08 / 72.09 / 67.43
     - 67.47 / 69.58 / 64.96
     - 67.20 / 68.88 / 64.87
   * - cm1 margin ph2 / ph1 (deg), tt
     - 89.9 / 86.2
     - 89.3 / 84.7
     - 89.3 / 84.7
   * - cm1 margin ph2 / ph1 (deg), ss
     - 93.1 / 85.6
     - 91.8 / 83.1
     - 91.8 / 83.2
   * - cm1 margin ph2 / ph1 (deg), ff
     - 89.3 / 86.1
     - 88.7 / 84.7
     - 88.7 / 84.7
   * - ota1 offset, mean ± 3 sigma of 30 (mV), tt
     - -5.94 to 5.71
     - -5.92 to 5.71
     - -5.90 to 5.69
   * - ota1 offset, mean ± 3 sigma of 30 (mV), ss
     - -5.85 to 5.63
     - -5.81 to 5.61
     - -5.78 to 5.59
   * - ota1 offset, mean ± 3 sigma of 30 (mV), ff
     - -5.95 to 5.72
     - -5.96 to 5.76
     - -5.93 to 5.74
   * - int1_gain at ff_085C_1v62, schematic (dB)
     - 61.03 at +0.59
     - 59.27 at +0.59
     - 63.36 at +0.59
   * - int1_gain at ff_085C_1v62, extracted (dB)
     - 58.71 at +0.59
     - 58.71 at +0.59
     - **63.48 at +0.60**
   * - int1_gain at ss_n40C_1v62, extracted (dB)
     - 67.38 at -0.08
     - 67.38 at -0.08
     - 67.00 at -0.08

The schematic as drawn gives 59.27 dB at ff_085C_1v62, next to the 59.31 dB
of the extracted netlist without its wiring capacitors, so the schematic now
simulates the devices that the layout has. The extracted figure does not move
with the schematic, because the layout did not change.

With the diode at L 1.25 the extracted int1 also gives the following (without
samples, ``-j 1 --samples 0``). These were not run before the change.

.. list-table::
   :header-rows: 1

   * - Corner, command
     - int1_gain, extracted (dB)
   * - tt_027C_1v80, ``signoff/int1.toml``
     - 67.69 at +0.60
   * - ff_085C_1v98, ``signoff/int1.toml``
     - 64.61 at +0.60
   * - ss_n40C_1v98, ``benches/crossings.toml``
     - 70.61 at +0.60
   * - ss_n40C_1v62_rclow, ``benches/crossings.toml``
     - 68.40 at -0.08
   * - ff_085C_1v98_rchigh, ``benches/crossings.toml``
     - 64.55 at +0.60

Four mismatch samples of the row at ss_n40C_1v62 (``signoff sim
signoff/vestrim.toml int1_gain --corner ss_n40C_1v62 -j 2 --samples 4``,
extracted) give 64.61 to 67.24 dB, with the least gain between -0.16 and
-0.10 V. The 30 samples of that row were not run.

Open points of the first OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The sinks, the replica ``xnrep``, the vcn feed ``xpfeedn`` and cmfb1's
  switches are now written with the junctions of the drawn columns.
- On the extracted int1 the output common mode still follows x1 by about
  20 mV over the walk (0.798 to 0.819 V at ff_085C_1v62, before the resize
  below).

Cascode bias of the second OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ota2 had the 0.42/2 diode that took ota1's PMOS cascode out of saturation. A
scratch copy of ``benches/char_ota_swing.sp`` with the ota2 cascode's VDS
and VDSAT saved (schematic, the crossing's supply and temperature on the ff
models) gave 6 mV of margin on the cascode at -0.6 V differential at ff,
85 C, 1.62 V, and 59.0 dB of open-loop gain there against 64.1 dB at
ff_085C_1v98. With the diode at 0.42/1.25, as in ota1, the cascode keeps
0.122 V and the gain is 63.5 dB. The top sources keep 0.14 V above VDSAT at
ss (0.22 V before), and ota2_pm and cm2_pm at ss stay at 95.2 and 87.5
degrees.

Settling and noise of the first OTA
-----------------------------------

The model bench in the CI run of 52415c4 missed sndr at every corner: 79.0,
72.7 and 79.9 dB at tt, ss and ff on the extracted int1. Two causes stood
out.

Settling
   With every noise source off the model gave 57.1 uV in band at -4 dBFS at
   tt and 495.9 uV at ss, against 32.1 uV for the ideal loop. int1's step
   slewed at 13.1 and 18.6 V/us at tt (11.4 and 15.6 at ss), and its kick
   first moved the output 1.6 to 1.8 times the step the wrong way, so a
   0.33 V step of x1 spent most of ph2 slewing. In a folded cascode, while
   the pair steers its whole tail into one fold node, that side's cascode
   turns off and its output rises on the top source's current alone (15 uA),
   while the other output falls on its sink's current less that of its top
   source. The common-mode loop holds the outputs together, so the
   differential step moves at about twice the smaller current.

Noise
   ``.noise`` of ota1 in its ph2 network, with every device's contribution
   written out (a scratch copy of ``benches/char_ota1_noise.sp`` at tt,
   schematic), put 74% of the output noise power at 1 kHz and at 1 MHz in
   the NMOS sinks (fixed and common-mode, 3.2/2 units at gm/id 12 to 14),
   12% in the input pair, 11% in the top sources and 3% in the NMOS
   cascodes.

Scratch runs of the model with that run's parameters, scaled, showed which
terms to move (the model bench's sweep at eight amplitudes from -15 to
-3 dBFS, 2**16 cycles).

.. list-table::
   :header-rows: 1

   * - Parameters of the 52415c4 run
     - tt (dB)
     - ss (dB)
     - ff (dB)
   * - as characterised
     - 79.0
     - 72.7
     - 79.9
   * - int1 slew rates times 1.5
     -
     - 81.9
     -
   * - int1 slew rates times 2
     - 81.7
     - 81.0
     -
   * - int1 kick 0
     - 81.7
     - 81.2
     -
   * - ota1 flicker times 0.5, thermal times 0.8
     -
     -
     - 81.3
   * - slew times 2, flicker times 0.69, thermal times 0.9
     - 82.1
     - 82.3
     - 80.8

Attempts at sndr
~~~~~~~~~~~~~~~~

Each attempt was judged first on an operating point and ``.noise`` of ota1
alone (a scratch deck built on ``benches/char_ota1_noise.sp``, schematic,
its output noise floor at 1 MHz and its flicker in band above that floor),
on a scratch copy of ``benches/char_ota_swing.sp`` for the swing, and then
with the block benches and the model bench on a scratch copy of the project
in which int1 is simulated from its schematic (``signoff sim
signoff/vestrim.toml BENCH --corner CORNER -j 1 --samples 0``). The drawn
and extracted int1 came last.

Attempt 1: twice the branch current, long sinks
   Top sources of six units a side (30 uA, half the 60 uA tail), twelve
   sinks a side of a new 3.2/5 unit (eight fixed, four common-mode, with the
   replica and the vcp feed at L 5), PMOS cascodes of 16 fingers of 4/1,
   NMOS cascodes of 8 fingers of 3/1, the vcn diode at 0.42/5 and the vcp
   diode at 0.42/1.6. The long sinks run at gm/id 9 (ss) to 6.4 (ff) in
   place of 14 to 10. On the schematic the output noise floor fell from 22.2
   to 19.6 nV per root hertz at ss and the output flicker from 16.9 to
   11.4 uV, and the model gave 81.6, 82.9 and 81.4 dB at tt, ss and ff
   (81.4, 78.2 and 81.0 dB for the design before it on the same schematic
   copy). Drawn and extracted (``signoff sim signoff/vestrim.toml model
   --corner CORNER -j 1 --samples 0``) it gave 81.8, 82.2 and 81.4 dB, with
   int1 slewing at 24.1 and 22.8 V/us at tt (19.7 at ss), sndr met at every
   corner.

   It failed elsewhere. ``int1_gain`` on the extracted int1 at ss fell from
   67.00 to 64.58 dB, and one of six mismatch samples (``--samples 6``) was
   refused by the staircase's check on the held rows: the output common
   mode moved 0.65 mV there, with x1 held at 0.80 V and the common mode at
   0.838 V. The fold nodes had risen to 0.33 V at ss, so the NMOS cascode of
   an output at 0.4 V sat in triode (-5 mV of margin), and the 3.2/5
   common-mode sinks put about 1 pF of gate on cmc, which slowed the
   common-mode loop from 5.6 to 2.0 MHz at ss (``cm1_ac``). At ff the low
   output kept no margin at 0.5 V and ota1's open-loop gain at ±0.6 V fell
   from 63.4 to 53.5 dB.

Attempt 2: the design now
   From attempt 1, a tail of 16 units (80 uA), fourteen sinks a side (ten
   fixed 3.2/5 units and four common-mode units of 2.4/3.75, the same W/L at
   56% of the gate area), NMOS cascodes of 12 fingers and the vcn diode at
   0.42/4. On the schematic the fold nodes sit at 0.30 V (ss) and 0.34 V
   (ff), the NMOS cascode keeps 0.134 V at -0.6 V differential at ss and
   0.050 V at ff, the sinks keep 0.116 and 0.070 V, the output noise floor
   is 17.3 nV per root hertz at ss and 23.5 at ff, the common-mode loop
   crosses at 3.0 MHz at ss with 94.5 degrees, and six mismatch samples of
   ``int1_gain`` at ss give 68.8 to 70.4 dB (64.9 to 67.7 for attempt 1).
   The model gives 82.4, 83.3 and 80.9 dB at tt, ss and ff on the schematic.
   ota1 draws 165 uA at tt in place of 117 uA.

   Drawn and extracted, in the CI run of commit a6d86ae: sndr 81.6, 81.9 and
   80.7 dB at tt, ss and ff, with int1 slewing at 28.7 and 29.6 V/us at tt
   (24.9 and 26.3 at ss); every one of 30 mismatch samples of ``int1_gain``
   at ss between 65.6 and 68.3 dB, and 69.0, 67.6 and 62.6 dB at tt, ss and
   ff from ``signoff/int1.toml``; cm1_pm 87.2 degrees or more; supply power
   0.387 mW at tt. The staircase of ``int1_gain`` first held x1 for 10
   cycles, and three of the 30 samples at ss were refused there, because
   the output common mode still moved 0.53 to 0.63 mV a cycle on leaving the
   aided start. With 14 held cycles (``benches/int1_gain.sp`` now) the same
   samples move 0.07 to 0.11 mV and give 65.6 to 67.6 dB (a scratch copy,
   ``--samples 9``). Starting the walk at x1 = 0.65 V in place of 0.75 V
   did not help (0.53 to 0.64 mV). In those samples the common mode settles
   near 0.86 V, and at x1 = 0 the 30 samples spread from 0.77 to 0.85 V.
   Six samples of the schematic int1 (the scratch copy, ``--samples 6``)
   spread only from 0.80 to 0.82 V there. The cause of the wider spread on
   the extraction was not found, and it stands on the pending list.

Other variants were run on the way and not taken. The figures are from the
scratch decks above, on the schematic.

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
   * - twice the branch current with the 3.2/2 sinks
     - output noise floor up from 22.2 to 25.4 nV per root hertz at ss and
       flicker from 16.9 to 19.3 uV
   * - input pair at L 0.75
     - output noise floor and flicker up by about 10% against the L 0.5
       pair of the same variant
   * - attempt 1 with 12 NMOS cascode fingers and the vcn diode at 0.42/4
     - ff gain at ±0.6 V 59.6 dB, model 81.2 dB at tt and 80.8 dB at ff
   * - sinks of 4.8/5, common-mode units of 3.6/3.75, vcn diode at 0.42/3.75
     - NMOS cascode margin 0.152 V at ss, floor 29.1 nV per root hertz at ff,
       model 80.1 dB at ff
   * - common-mode units of 1.6/2.5 (attempt 1 otherwise)
     - cm loop back at 5.1 MHz, flicker up by 22% at ss
   * - attempt 2 with 8 NMOS cascode fingers and the diode at 0.42/4.25
     - model 81.9, 82.6 and 80.8 dB, ff gain at ±0.6 V 57.3 dB

The sampled thermal noise of an OTA in a switched-capacitor integrator is
close to kT over its load, times the excess factor of the devices that load
the fold nodes, and does not fall with more gm, because the noise bandwidth
grows with it. The larger tail of attempt 2 therefore lowered the flicker
and the density but moved the model's thermal term little (25.3 uV at ff
against 25.3 uV for attempt 1).

Real-number model of the modulator
----------------------------------

The model, ``model/vestrim_model.sv``, is the loop's pair of difference
equations as a real-number SystemVerilog module, run in Icarus 13
(``iverilog -g2012``). One rising edge of ``clk`` is one modulator cycle, at the
start of ph2. Its parameters come from a ``name value`` file named by
``+params=FILE``. At each corner ``model/characterise.py`` writes that file from
short block runs through signoff's header and netlist, in which int1 is the
extracted layout and every other cell is schematic. ``model/ideal.params`` holds
the ideal loop for the logic benches, which run with no corner.

Every figure below is from the model unless it names a transistor bench. Each
says whether the model's noise was on. That noise is an estimate from
``.noise`` of ota1 and from kT/C, because ngspice has no periodic noise
analysis.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Use
   * - ``clk``
     - in
     - one cycle a rising edge, the edge that starts ph2
   * - ``reset_n``
     - in
     - low clears x1, x2 and y
   * - ``u``
     - in, real
     - differential input in FS
   * - ``trim[5:0]``
     - in
     - trim code, ``trim[5]`` the sign, ``trim[4:0]`` the magnitude; the code
       before the edge is the one used
   * - ``y``
     - out
     - 1 for +1; it changes on the edge, after the decision on the new x2

A name missing from the parameter file, or one the model does not know, stops
the run with ``$fatal``. A bench may overwrite a parameter by hierarchical
assignment after time 0; ``tb/trim_search_tb.sv`` sets ``ota1_offset_v`` that
way.

Equations
~~~~~~~~~

Each cycle, with x1 and x2 in volts and u, y and t in FS (FS = 1.2 V)::

    u'  = u + g,        g ~ N(0, s_ktc^2 + s_thermal^2 + s_flicker^2), one draw a cycle
    q1  = a1 u' FS - d1 (y + t(code)) FS - r1 Vos
    T1  = x1 + q1
    L1  = T1 - r1 e1(T1) - (e1(T1) - e1(x1))
    E1  = settle(x1, L1)
    x1' = clip(L1 - k1 E1)
    T2  = x2 + a2 x1 - b2 y FS
    x2' = clip(L2 - k2 settle(x2, L2)),  L2 from T2 and e2 as for int1
    y'  = 1 if x2' > trip_high, 0 if x2' < trip_low, else y

``e(x)`` is the summing-node error at output x, a polynomial of degree five
without its constant, continued as a straight line past the range it was
fitted on. ``r`` is the capacitance on the top plates over Ci, which are reset
in ph1, so their charge at the summing node's error leaks from the integrator.
``settle`` is the output error left at the end of ph2. The step first moves
``kick`` times its size the wrong way, because the summing nodes jump and Ci
carries the jump to the outputs, and then closes as
dE/dt = -S tanh(E / (S tau)), which slews far out and is linear near the end::

    E(W) = S tau asinh(sinh((1 + kick) |step| / (S tau)) exp(-W / tau))

with S and tau taken apart for rising and falling steps and W the ph2 time
after the kick's peak. Only the share ``k = r beta`` of that error stays in the
integrator. The rest is charge still on the top plates at the end of ph2,
which the ph1 reset removes, while the ota settles again onto Ci.

Parameters
~~~~~~~~~~

Values from the ``model`` bench (``model.params`` in each run folder) in the
CI run of commit a6d86ae, int1 extracted, with ota1 resized for settling and
noise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - unit capacitance (fF)
     - ``benches/char_unit_cap.sp``, one 1.85 um MIM
     - 8.000
     - 9.788
     - 6.460
   * - Cs1, Cdac1, Ci1 a side (fF)
     - unit counts and extracted couplings in $SIGNOFF_NETLIST
     - 1015.4, 1015.0, 6087.3
     - 1229.9, 1229.5, 7374.3
     - 830.6, 830.2, 4978.2
   * - a1 input, a1 dac
     - Cs1 / Ci1, Cdac1 / Ci1
     - 0.16681, 0.16674
     - 0.16678, 0.16673
     - 0.16684, 0.16676
   * - r1 (top plates over Ci1)
     - the same netlist
     - 0.3422
     - 0.3407
     - 0.3442
   * - a2, b2, r2
     - Cs2, Cdac2, Ci2 of ``spice/int2.spice`` (schematic)
     - 0.5, 0.16667, 0.6875
     - 0.5, 0.16667, 0.6837
     - 0.5, 0.16667, 0.6925
   * - int1 gain mid-swing, least (dB)
     - ``benches/int1_gain.sp`` staircase, fitted; fit error 35, 12, 65 uV
     - 71.1, 69.0 at +0.60 V
     - 69.0, 67.6 at -0.18 V
     - 66.0, 62.6 at +0.59 V
   * - int2 gain (dB)
     - ``ota2_ac`` dc loop gain over int2's beta
     - 69.6
     - 70.7
     - 68.1
   * - int1 kick
     - ``benches/char_int1_step.sp``, median of five steps
     - 1.55
     - 1.72
     - 1.47
   * - int1 rise S (V/us), tau (ns)
     - the same, fitted to the closing of each step
     - 28.7, 5.66
     - 24.9, 6.71
     - 34.2, 5.19
   * - int1 fall S (V/us), tau (ns)
     - the same
     - 29.6, 6.03
     - 26.3, 5.78
     - 37.3, 5.54
   * - int1 error kept, k1
     - r1 times int1's beta (0.732, 0.735, 0.728)
     - 0.251
     - 0.250
     - 0.251
   * - int2 kick, rise S, fall S
     - ``benches/char_int2_step.sp``, ota2 in its ph2 network
     - 0.99, 50, 50
     - 1.04, 38, 38
     - 0.92, 67, 65
   * - clip, int1 and int2 (V)
     - ``benches/char_ota_swing.sp``, output where the open-loop gain falls to 40 dB
     - 0.921, 1.054
     - 1.014, 1.114
     - 0.818, 0.978
   * - comparator trip points (mV)
     - ``benches/comp_offset.sp``, no mismatch
     - +0.1, -0.1
     - +0.1, -0.1
     - +0.1, -0.1
   * - trim weights
     - ``benches/trim_weights.sp`` (trim_search only)
     - see trim_search
     - see trim_search
     - not run
   * - ota1 offset
     - 0; trim_search sets it to plus and minus its three-sigma value
     - 0
     - 0
     - 0
   * - kT/C, per sample (uV at the input)
     - 4 k T C_top / Cs1^2, both phases and sides, C_top all the top-plate capacitance
     - 183
     - 146
     - 222
   * - ota1 thermal, per sample (uV)
     - ``benches/char_ota1_noise.sp``: output density, times beta, times C_top / Cs1
     - 244
     - 192
     - 299
   * - ota1 flicker in band (uV)
     - the same, from 625 Hz to 20 kHz above the 1 MHz floor, entered as white
       noise of the same in-band power
     - 17.6
     - 16.2
     - 18.5

The ideal file holds a1 = 1/6 for input and dac, a2 = 1/2, b2 = 1/6, nominal
weights, no error polynomial, a tau of 0 (settled at once), clip levels of
100 V, trip points of 0 and no noise.

Settling term of the first integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first table of this section holds for ota1 before its resize (section on
the settling and noise of the first OTA); the second is for the resized
ota1. Before the resize, ota1_ac's unity-gain frequency (29.8, 29.5 and 33.4 MHz)
would give a tau of 5.3, 5.4 and 4.8 ns. The tails of the step runs on the extracted int1 close
with 6.6 to 8.0 ns, so the model takes tau, with the slew rates and the kick,
from the step deck. Each step of that deck was read at the end of ph2 on the
summing nodes, less their static value at the end of the next ph1, against
beta times the model's output error.

.. list-table::
   :header-rows: 1

   * - Step (V)
     - tt deck / model (mV)
     - ss deck / model (mV)
     - ff deck / model (mV)
   * - -0.40
     - 0.604 / 0.775
     - 4.98 / 2.29
     - 0.073 / 0.118
   * - -0.30
     - 0.414 / 0.131
     - 2.80 / 0.150
     - 0.044 / 0.029
   * - +0.40 (+0.36 at ss)
     - 11.5 / 6.55
     - 98.6 / 28.6
     - 1.00 / 0.555
   * - -0.14
     - 0.003 / 0.008
     - 0.003 / 0.002
     - 0.003 / 0.003
   * - +0.26
     - 0.236 / 0.123
     - 1.44 / 0.640
     - 0.044 / 0.021

The term is within a factor of two to three at tt and ff. At ss it is low by
3.4 on the large rising step and by 19 on the -0.3 V step, so the ss figures
below flatter the circuit. In the loop at +0.3 FS (``model_match``'s input,
noise off) the model ends ph2 with at most 0.12, 0.63 and 0.02 mV of dynamic
error on the summing nodes, and 0.27, 0.75 and 0.20 mV with the static error
e(x1) added. ``loop_dc`` on the extracted int1 gives 0.355, 1.304 and 0.202 mV
(design notes, settling section) and 0.363 and 1.416 mV in the model_match runs
of that time. The model was therefore within a factor of 1.9 of the
transistor loop, and low.

After the resize the characteriser's own comparison (``int1_settling.txt`` in
each run's ``characterise`` folder, CI run of commit a6d86ae) gives, as deck /
model in mV:

.. list-table::
   :header-rows: 1

   * - Step (V)
     - tt
     - ss
     - ff
   * - -0.40
     - 0.0094 / 0.0055
     - 0.1006 / 0.0116
     - 0.0016 / 0.0006
   * - -0.30
     - 0.0019 / 0.0013
     - 0.0164 / 0.0020
     - 0.0016 / 0.0002
   * - +0.40 (+0.36 at ss before)
     - 0.0068 / 0.0032
     - 0.0768 / 0.0617
     - 0.0155 / 0.0004
   * - -0.14
     - 0.0011 / 0.0001
     - 0.0336 / 0.0001
     - 0.0003 / 0.0000
   * - +0.26
     - 0.0018 / 0.0004
     - 0.0181 / 0.0063
     - 0.0022 / 0.0001

The errors left are now about a thousandth of those before, and the model is
still low, by up to 9 times on the large steps at ss and 39 times on the
largest rising step at ff. To bound what that costs, the model was rerun with
the CI run's parameters and both taus scaled until its error covers the
deck's on the -0.4, -0.3 and +0.4 V steps (1.1 at tt, 1.3 at ss, 1.4 at ff;
the scaling comes from ``model.characterise.settle_model``), at the model
bench's amplitudes (a scratch script around ``model.simulate``). The peaks
were 81.95, 82.51 and 80.78 dB, against 81.62, 81.85 and 80.74 dB with the
parameters as characterised (the same script, which reproduces the CI
figures), and 81.40, 81.94 and 80.72 dB with both taus times 1.5 at every
corner. The optimism of the settling term therefore moves the peak by less
than the scatter between neighbouring amplitudes.

Amplitude sweep and peak SNDR
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench in the CI run of commit a6d86ae (``signoff sim
signoff/vestrim.toml model --corner CORNER -j 1 --samples 0`` runs the same):
2**16 cycles after 512 settling cycles, a coherent tone of 63 cycles (4.92
kHz), clipping on, every noise source on, SNDR by ``measure.spectrum.sndr_db``
in 20 kHz. ``sweep.txt`` and ``spectrum.txt`` (the spectrum at the peak: every
bin to 40 kHz, then the largest bin of 400 log-spaced bands to 2.56 MHz) are in
each run folder.

.. list-table::
   :header-rows: 1

   * - Amplitude (dBFS)
     - ideal.params, no noise
     - tt
     - ss
     - ff
   * - -60
     - 30.5
     - 26.1
     - 28.0
     - 25.2
   * - -40
     - 49.8
     - 46.3
     - 49.3
     - 45.8
   * - -20
     - 72.7
     - 67.7
     - 69.3
     - 66.4
   * - -15
     - 77.8
     - 72.3
     - 74.0
     - 71.6
   * - -12
     - 79.4
     - 75.1
     - 76.1
     - 74.8
   * - -10
     - 82.8
     - 76.8
     - 78.4
     - 77.1
   * - -8
     - 85.5
     - 78.6
     - 79.9
     - 78.6
   * - -6
     - 84.3
     - 81.4
     - 81.6
     - 80.2
   * - -5
     - 84.4
     - 79.8
     - 81.7
     - 80.1
   * - -4
     - 84.4
     - 81.0
     - 80.3
     - 80.2
   * - -3
     - 83.2
     - 80.5
     - 80.9
     - 79.9
   * - -2
     - 79.3
     - 77.4
     - 77.9
     - 76.9
   * - Peak (dB) at (dBFS)
     - 85.5 at -8
     - 81.6 at -3.5
     - 81.9 at -6.5
     - 80.7 at -3.5

The ideal column is ``python3 -m model.sweep --params model/ideal.params``
with ``SIGNOFF_DIR`` in the run folder; its 85.5 dB is the ideal loop's
85.9 dB within the spread of a 2**16 record. The ``sndr`` row (80 dB) is met
at every corner, by 1.6 dB at tt, 1.9 dB at ss and 0.7 dB at ff. Neighbouring
amplitudes near the peak scatter by about 1 dB, because each is one record
with its own noise. At tt the spectrum at the peak (-3.5 dBFS) has the tone at
-7.7 dBFS in its largest bin, the second harmonic at -109.6 dBFS, the third at
-94.9 dBFS, and a median in-band bin of -114.0 dBFS; at ff the third harmonic
is at -93.7 dBFS against a median bin of -112.8 dBFS. Noise sets the peak.
Before the resize of ota1 the CI run of 52415c4 gave 79.0, 72.7 and 79.9 dB at
tt, ss and ff.

Spread of the model's peak SNDR
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 3fa9653 solves ``int1_gain`` and ``trim_weights`` with KLU in place of
Sparse (section on CI time). The circuit did not change, and no printed figure
of those benches moved: the 30 samples of ``int1_gain`` at ss give 65.559 to
68.347 dB in both CI runs, and the ten trim weights agree to their fourth
digit. The staircase that the characterisation runs moved the model's
``int1_error`` terms in the fifth or sixth significant digit only
(``int1_error_1`` 3.542620e-4 against 3.542630e-4 at ss, scratch runs of
``signoff sim signoff/vestrim.toml model --corner ss_n40C_1v62 -j 1 --samples
0``). The model's figures still moved, in the CI runs of a6d86ae and 3fa9653:

.. list-table::
   :header-rows: 1

   * - Figure, a6d86ae / 3fa9653
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - Peak SNDR (dB), at (dBFS)
     - 81.62 at -3.5 / 81.72 at -4.5
     - 81.85 at -6.5 / 82.03 at -4.5
     - 80.74 at -3.5 / 80.98 at -3.5
   * - Noise at -4 dBFS without sources (uV)
     - 35.8 / 30.6
     - 37.5 / 38.7
     - 33.6 / 37.1
   * - kT/C, ota1 thermal, ota1 flicker (uV)
     - 15.0, 19.6, 16.5 / 14.7, 20.0, 16.2
     - 11.7, 15.4, 14.8 / 11.8, 15.2, 14.7
     - 18.6, 24.7, 17.1 / 18.2, 24.1, 17.5
   * - All sources (uV)
     - 47.9 / 48.2
     - 51.9 / 48.9
     - 52.4 / 51.6
   * - ``trim_residual`` (FS)
     - 0.0062 / 0.0056
     - 0.0056 / 0.0056
     - 0.0057 / 0.0061

A scratch run at ss with KLU in the two step decks as well, which moved
``int1_kick`` from 1.715122 to 1.715007, gave 82.35 dB against 81.85 dB for the
decks of a6d86ae; KLU made the step deck slower (42.7 s against 38.4 s), so
the step decks keep Sparse. The loop is chaotic: a change in the fifth digit
of one parameter gives another bitstream, and so another record of the same
statistics. The peak SNDR therefore carries a spread of about half a decibel
from the record alone, of the order of the ``sndr`` row's margin at ff (1.0 dB
in the run of 3fa9653). With half of ota1's bias (the model fault) tt gave
82.5 dB, above its figure without the fault, which shows the same spread.
Averaging several records at each amplitude (other tone phases or noise
seeds) would narrow it at a cost in model time; it was not tried.

Noise budget
~~~~~~~~~~~~

In-band rms at -4 dBFS, in uV (FS = 1.2 V), from the model bench's own runs
in the CI run of commit a6d86ae.
"No noise" is the model with every noise source off: quantisation with every
other term of the loop. Each source alone is run at ten times its size, so it
stands well above the rest, and is taken back by ten after the noiseless
power is removed. The architecture's budget is at 85 C, so ff is its corner.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - tt
     - ss
     - ff
   * - quantisation (ideal loop, ideal.params)
     - 29
     - 32.1
     - 32.1
     - 32.1
   * - no noise, the model at the corner
     - 29
     - 35.8
     - 37.5
     - 33.6
   * - kT/C of Cs1 and Cdac1
     - 18
     - 15.0
     - 11.7
     - 18.6
   * - ota1 thermal
     - 14
     - 19.6
     - 15.4
     - 24.7
   * - ota1 flicker
     - 8
     - 16.5
     - 14.8
     - 17.1
   * - all on
     - 37 (39 at ff)
     - 47.9
     - 51.9
     - 52.4

Two budget lines are still missed after the resize of ota1: its flicker noise
is about twice its budget at every corner, and no correlated double sampling
removes it, because the top plates reset to VCMI and not to the summing nodes.
Its thermal noise is 1.1 to 1.8 times its budget; the sampled thermal noise
does not fall with more gm, so only a smaller excess factor of the sinks and
top sources lowers it. The output noise floor of ota1 in its ph2 network is
15.3, 12.7 and 17.1 nV per root hertz at 1 MHz, and the sampled noise then
grows by C_top / Cs1 = 2.05. The noiseless loop stays 1.5 to 5.4 uV above
the ideal loop's 32.1 uV. Before the resize the same line was 57.1, 495.9 and
27.6 uV, and the flicker 25.9 to 27.1 uV (CI run of 52415c4). The "all on"
line lies above the root sum of its parts (46.5, 44.7 and 48.8 uV at tt, ss
and ff), most at ss, where the peak lies at -6.5 dBFS; the cause was not
analysed.

model_match before loop_dc took it in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked ``model_match`` row now reads ``loop_dc.model_diff_fs``: ``loop_dc``
runs the model and then the transistor loop from the same input and start
(section on CI time for a two-core machine). This subsection keeps the figures
of the separate bench, as it was in the CI run of commit a6d86ae. ``signoff
sim signoff/vestrim.toml model_match --corner CORNER -j 1 --samples 0`` ran ``benches/loop_dc.sp`` through the header and netlist, then the model
at +0.3 FS and code 0 from zero states, counting the same cycles 32 to 287.
The model's noise is off, because the transient is noiseless. Figures from
the CI run of commit a6d86ae, with ota1 resized.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor mean
     - Model mean
     - mean_diff_fs (limit 0.02)
     - End of ph2, loop_dc / model dynamic (mV)
   * - tt_027C_1v80
     - 0.30469
     - 0.29688
     - 0.0078
     - 0.090 / 0.0004
   * - ss_n40C_1v62
     - 0.29688
     - 0.29688
     - 0
     - 0.063 / 0.006
   * - ff_085C_1v98
     - 0.30469
     - 0.29688
     - 0.0078
     - 0.139 / 0.0001

Before the resize the ends of ph2 were 0.363 / 0.123 mV at tt and 1.416 /
0.627 mV at ss. The transistor loop now ends ph2 within 0.14 mV of its static
error, and the model's dynamic term is smaller still, so the static error
sets the figure in both.

One count of 256 cycles is 0.0078 FS.

trim_search
~~~~~~~~~~~

``signoff sim signoff/vestrim.toml trim_search --corner CORNER -j 1 --samples
0`` characterises with ``trim_weights.sp`` and ota1's offset spread, then runs
``tb/trim_search_tb.sv`` with ``rtl/trim_sar.sv`` and the model over 55 bridge
offsets (every 1% from -25% to +25% FS, and +1.025%, +21.10%, -22.75% and
11/120), each with ota1's offset at plus and minus the mean's magnitude plus 3 sigma of 30
mismatch samples of ``benches/ota1_offset.sp``'s network (seeds 1 to 30). The
residual is the bitstream mean over 2**14 cycles with the code found. Noise is
on. Figures from the CI run of commit a6d86ae, with ota1 resized.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - ota1 offset mean, sigma, mean plus 3 sigma (mV)
     - 0.18, 1.54, 4.79
     - 0.18, 1.51, 4.71
     - 0.17, 1.55, 4.82
   * - trim weights +1, +2, +4, +8, +16 (units)
     - 0.999, 1.999, 3.997, 7.995, 15.985
     - 1.051, 2.017, 3.995, 8.037, 15.927
     - 0.981, 1.971, 3.964, 7.959, 15.946
   * - trim weights -1, -2, -4, -8, -16 (units)
     - -1.027, -2.029, -4.028, -8.027, -16.017
     - -0.948, -1.989, -3.988, -8.037, -15.932
     - -1.070, -2.072, -4.071, -8.069, -16.055
   * - cases
     - 110
     - 110
     - 110
   * - residual_max_fs (limit 0.01)
     - 0.00623
     - 0.00562
     - 0.00574
   * - worst case: bridge (FS), ota1 offset (mV)
     - +0.21, +4.79
     - -0.21, -4.71
     - +0.16, -4.82

The search rounds to the nearest code, so the residual is half a step (0.42%
FS) plus the 1,024-cycle window's error, as in the ideal loop.

The model fault
~~~~~~~~~~~~~~~

``tests/faults/ota1_bias_half.patch`` draws ota1's bias feed ib1 in
``spice/bias.spice`` with five units of xn3 in place of ten, as ib2 is drawn.
ota1 then runs on half its bias. signoff applies it to a copy of the project
and reruns ``model`` at every corner; in the CI run of commit a6d86ae:

.. list-table::
   :header-rows: 1

   * - Figure, without / with the fault
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - ota1_ac unity-gain frequency (MHz)
     - 37.9 / 21.1
     - 37.6 / 21.3
     - 42.4 / 23.3
   * - int1 slew rise / fall (V/us), step deck
     - 28.7, 29.6 / 14.3, 15.2
     - 24.9, 26.3 / 12.4, 13.5
     - 34.2, 37.3 / 18.1, 18.6
   * - peak_sndr_db, noise on
     - 81.6 / 81.8
     - 81.9 / **78.2**
     - 80.7 / 80.4

The fault is caught by ``sndr`` at ss only. The resized ota1 slews fast
enough at tt and ff that half its current still meets the row there. In the
CI run of 3fa9653 the fault gave 82.54, 78.40 and 79.998 dB at tt, ss and ff
(81.72, 82.03 and 80.98 dB without it), so ff also fell below 80 dB by a few
thousandths, within the model's spread (section on the spread of the peak
SNDR); the miss at ss is the fault's own. In the
run of 52415c4, before the resize, the same fault took ff from 79.9 to
56.9 dB, but ``sndr`` then failed without the fault too.

CPU time of the model benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CPU time is the bench's own children (``characterise_cpu_s``,
``bench_cpu_s`` and the ``cpu_*`` lines), from the CI run of commit a6d86ae
on 8 cores, where up to eight runs share the machine.

.. list-table::
   :header-rows: 1

   * - Bench or deck
     - tt_027C_1v80 (s)
     - ss_n40C_1v62 (s)
     - ff_085C_1v98 (s)
   * - ``int1_gain`` staircase (extracted int1, 14 held cycles)
     - 68.0
     - 75.7
     - 70.2
   * - ``char_int1_step`` (extracted int1)
     - 31.1
     - 28.0
     - 27.6
   * - ``comp_offset``
     - 4.5
     - 4.5
     - 4.6
   * - ``char_ota_swing``, the positive half in 0.04 V steps
     - 2.7
     - 9.5
     - 5.1
   * - ``ota1_ac``, ``ota2_ac``, ``char_int2_step``, ``char_ota1_noise``, ``char_unit_cap``
     - 3.7
     - 3.9
     - 4.1
   * - characterisation for model
     - 110.0
     - 121.6
     - 111.5
   * - ``model`` bench in all
     - 162.7
     - 175.6
     - 164.9
   * - ``model_match`` (characterisation; ``loop_dc``)
     - 106.3; 493.1
     - 112.8; 576.2
     - 110.6; 421.3
   * - ``trim_search`` in all (characterisation; ``trim_weights``)
     - 370.6 (285.8; 161)
     - 369.5 (284.6; 158)
     - 337.6 (252.1; 135)

``char_ota_swing`` swept -1.4 to 1.4 V in 0.02 V steps before, which cost 53
to 61 s a corner under signoff's ``ngbehavior=hsa`` (about half a second a dc
point). The two OTAs are symmetric, so the sweep now covers 0.6 to 1.4 V in
0.04 V steps and interpolates the 40 dB crossing in log gain
(``tests/test_swing.py`` holds its cases). The characterisation for model is
110 to 122 s against the plan's 100 s; the staircase is more than half of it.

Model history
~~~~~~~~~~~~~

The peak SNDR at tt moved with the model, not with the circuit, and each change
was a correction:

- The first settling term slewed at one rate and then settled linearly, and
  carried the whole output error at the end of ph2 into x1: 73.9 dB at tt.
- The tanh closing with rates apart for rising and falling steps, and only
  r beta of the output error kept in the integrator: 78.8 dB.
- The noise deck fed ota1 from ib2 (5 uA) in place of ib1 (10 uA), which
  raised the flicker and thermal terms; with ib1: 79.0 dB.

CI time with the model and the trim logic
-----------------------------------------

On this machine the clean-clone CI run of commit 741f5ae, whose circuit,
benches and layout are those of a6d86ae, took 2,210 s with eight runs at once
and 224.2 CPU minutes, over the 180 CPU minutes that CI is held to. Every
figure but the CPU times was that of a6d86ae. The same benches took longer,
alone as well as in CI: ``loop_dc`` at tt on the extracted int1 took 592 s
alone (``signoff sim signoff/vestrim.toml loop_dc --corner tt_027C_1v80 -j 1
--samples 0``) against 382 to 513 s on the machine of the earlier runs, and
655 s within that CI run. ``int1_gain`` at tt took 70 s alone, 72 s with
three other runs beside it, and 78 to 87 s a run with eight at once in CI, so
eight runs at once cost each run about a fifth more CPU time through the
shared cache and memory, while four cost almost nothing.

Commit 3fa9653 made two changes. ``int1_gain`` and ``trim_weights`` are solved
with KLU in place of Sparse, 62 against 72 s and 137 against 168 s at tt with
the same printed figures (the section on the spread of the peak SNDR gives
what the model made of it); KLU made the step deck ``char_int1_step`` slower,
so it keeps Sparse. And ``make test`` runs at most four sign-off runs at once.
Its clean-clone CI run took 3,141 s and 188.7 CPU minutes (11,222 s user and
100 s system), both configurations SIGNOFF PASS, still 8.7 minutes over the
180. The clean-clone CI run of aeee32b, which changed only the documents and
``.ci/run``'s printing of the open items, took 3,385 s and 202.3 CPU minutes
with the same figures, so the same benches moved by 7% between two runs on
this machine. The clean-clone CI run of 579f820 (a comment changed in the
Makefile), started as the checklist gives it with only the shared folder
beside the clone, took 2,872 s and 171.0 CPU minutes with the same figures:
within the 180, but three runs of the same benches span 171.0 to 202.3
minutes, so the row stays pending. ``loop_dc`` at tt took 575 s in ``model_match`` there, as it did alone,
so fewer runs at once would not take more off. The ngspice runs of that CI
run took, by the time from each deck to the end of its log (one thread a run;
the rest of the 188.7 minutes is signoff, extraction, the models in Icarus,
the flow and pytest):

.. list-table::
   :header-rows: 1

   * - Runs
     - CPU minutes
   * - the transient loops on the extracted int1: ``loop_dc`` (3),
       ``loop_dc`` within ``model_match`` (3), ``loop_trim`` (2)
     - 77.6
   * - ``int1_gain``, 30 samples at ss
     - 32.6
   * - ``trim_weights``: its row (3), the two trim faults (6), within
       ``trim_search`` (3)
     - 29.3
   * - ``int1_gain`` (12) and ``char_int1_step`` (12) within the
       characterisations, and signoff/int1.toml (3)
     - 23.4
   * - ``comp_offset``, 30 samples at three corners
     - 8.3
   * - every other ngspice run
     - 6.3
   * - all ngspice runs (452)
     - 177.4

A profile of a 30-cycle form of ``loop_dc`` at tt (``rusage all``) spent 74%
of its transient in loading the devices and 13% in factoring, over 5,998
timepoints (about 200 a clock, 14% of them rejected) and four Newton
iterations a point; Gear's method took 53% longer with 2,216 rejected points,
and a 4 ns step bound in ``int1_gain`` took as long as 2 ns, because the
error control sets the step there. What is left to try: loading
``trim_weights`` with int2's sampling network in place of the whole int2; a
shorter start of the loop benches, whose 32 discarded cycles are 11% of each
run; and the delay run of ``comp_offset``, whose 0.05 ns step bound is about a
third of each run (a 1 ns bound moved the delay by 2 ps and the power by
0.3%). The figure stands in ``signoff/pending`` as ``ci_cpu``.

The clean-clone CI run of commit a6d86ae, with ota1 resized, took 1,757 s on 8
cores and 173.7 CPU minutes (10,335 s user and 86 s system), within the 180
CPU minutes that CI is held to. The halved swing sweep of the characteriser
saved about 50 s in each of its twelve runs (three benches and the model
fault at three corners), and the 14 held cycles of the staircase added about
10 s to each ``int1_gain`` run. The CI run of commit 67abdef had taken 177.5
CPU minutes, and that of 52415c4 2,149 s on 8 cores and 198.6 CPU minutes on a
busier machine, against 134.1 CPU minutes for commit 4e3e01f before the
model, the logic and their faults. In the run of 52415c4 the model benches
took, by their own printed CPU time (the figures of a6d86ae are in the
section on the model benches' CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_027C_1v80 (s)
     - ss_n40C_1v62 (s)
     - ff_085C_1v98 (s)
   * - ``model`` (characterisation within it)
     - 190 (127)
     - 249 (180)
     - 184 (122)
   * - ``model_match``, ``loop_dc``'s transient and the characterisation
     - 606 and 130
     - 618 and 186
     - 501 and 143
   * - ``trim_search`` (characterisation within it)
     - 418 (316)
     - 486 (375)
     - 384 (295)

The fault ``ota1_bias_half`` reruns ``model`` at every corner (about 10 CPU
minutes), the flow took about 2 minutes, and ``trim_bench``, ``trim_reset``
and the logic fault under half a minute together. The largest shares of the
whole run are the transient loops on the extracted int1 (``loop_dc``,
``loop_trim`` and ``model_match``, about 60 CPU minutes), the 30 samples of
``int1_gain`` (about 27) and ``trim_weights`` with its two faults and inside
``trim_search`` (about 30). Not yet tried: loading ``trim_weights`` with
int2's sampling network in place of the whole int2, as ``int1_gain`` is.

A step bound of 8 ns in place of 4 ns was tried on ``loop_dc`` at tt on the
extracted int1 (a scratch copy of the deck, ``signoff sim … --corner
tt_027C_1v80 -j 1 --samples 0``). It had used 13 CPU minutes, more than the
whole run at 4 ns, when it was stopped, so the 4 ns bound stays.

The slow corner on transistors
------------------------------

The review of the signed-off circuit ran a sine through the transistor loop on
the extracted int1 and found, at ss, a second harmonic about 10 dB above the
model's and a static offset of about 5e-4 FS that the model lacked (design
review, findings 30 and 31). This section gives what was run, the cause, the
mend, the model's corrections and the figure that CI now holds.

Sine records
~~~~~~~~~~~~

``make sine`` runs ``benches/sine.sp`` (``benches/sine.toml``, outside CI):
the whole modulator on transistors with int1 extracted, 32 settling cycles
and 4,096 counted cycles of a coherent tone in bin 5 (6.25 kHz, in the lower
third of the band), one thread a run, saving only y, x1p, x1n, sum_p and
sum_n. ``make sine-records`` runs ss and tt at -4.5 dBFS (the amplitude of the
model bench's peak at ss and tt) and ss at -10.5 dBFS, three runs at once;
``make sine-model`` then characterises each corner and runs the model beside
each record with every noise source at zero, from the same start, with the
same input, over the same counted cycles, and reads both records alike
(``model/sine_match.py``). A record of 4,096 cycles has only 16 bins in
20 kHz, too few for the sign-off window's main lobe, so ``measure/sine.py``
reads it under a periodic Hann window: the tone fills its own bin and one
each side, bins 0 and 1 hold DC and are left out of SNDR, and each harmonic
is the whole power of its three bins, the noise in them included. The floor
in the tables is three times the mean noise bin (the in-band bins clear of
DC, the tone and harmonics 2 to 5), the noise that SNDR counts under the
tone's three bins: a band mean, not the noise at a harmonic's place (the
floor at each harmonic's place, below). An earlier form of this paragraph
said that each harmonic was read less the mean noise bin, which
``measure/sine.py`` has never done.

Records of the circuit before the mend (commit faf0343, int1 extracted as
drawn then; ``make sine-records`` and ``signoff sim benches/sine.toml
sine_model --corner ss_n40C_1v62 -D records=DIR``), at ss_n40C_1v62,
-4.5 dBFS:

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, int1 extracted
     - Model, noise sources at zero
   * - SNDR, DC bins left out (dB)
     - 77.5
     - 80.6
   * - HD2 (dBc)
     - -80.4
     - -96.0
   * - HD3 (dBc)
     - -81.7
     - -80.9
   * - floor, three mean noise bins (dBc)
     - -91.4
     - -100.7
   * - DC (FS)
     - 5.03e-4
     - 7e-7

The review's reading of its own records gave -78.3 dBc for the second
harmonic and 605 uV of offset; this reading gives -80.4 dBc and 604 uV
(5.03e-4 of 1.2 V). The record folders of those runs were on a machine that
was later replaced, and only the printed figures above remain.

Cause: the common-mode switches of the small DAC groups
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The per-cycle table of the ss record (``cycles.txt``) showed x1 stepping
after each cycle by an amount that followed the previous cycle's bit, an
inter-symbol term that a static error or a slow settling of ota1 does not
make. Probing the extracted int1 at ss in a scratch copy of ``loop_dc`` with
the bottom plates saved found it: the 1-, 2- and 4-unit groups of Cs1/Cdac1
precharge their bottom plates to vcm through switches of 0.42 um (NMOS) and
0.6 um (PMOS), sized on the schematic for their own plates. In the drawing
each group's bottom plate also carries about 45 fF of wiring, and at ss,
-40 C, 1.62 V those switches left the plates at 0.90 to 0.96 V after a vrefp
cycle and 0.685 to 0.69 V after a vrefn cycle, against vcm at 0.7 V. The
charge that the next ph2 moved therefore followed the previous bit: -0.914 mV
of x1 times y[n-1], with a mean of 5e-4 FS. The schematic, tt and ff settle
the plates, which is why the block benches and the corners of the sign-off
had not seen it.

Mend (commit a347047): the vcm switches of the 1-, 2- and 4-unit groups are
1.2 um wide on both devices (``spice/int1.spice``, ``layout/active.py``), the
width of the larger groups' per-unit switch. With the mend the plates reach
vcm within a millivolt at ss, and the per-cycle comparison of the model and
the transistor loop at ss (below) gave an rms of 0.061 mV with a mean of
-0.014 mV (7e-5 FS), in a scratch run of 256 cycles.

The same commit balances cmfb1's refresh-plate tracks and cmc in the drawn
int1 (``layout/``): the nominal extraction's output common mode had followed
x1 by 10.7 mV/V and now follows it by 0.7 mV/V (``int1_gain`` at tt,
``common_read`` over the staircase). At ss, -40 C, 1.62 V cmfb1's
transmission gates still do not settle near 0.9 V; that point stays in
``signoff/pending`` as ``int1_output_common_mode``.

Records of the mended circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sine-records SINE_OUT=DIR`` on the mended circuit (commit a43766c, int1
extracted, 853 capacitors in each run's ``cells.spice``), then ``signoff sim
benches/sine.toml sine_model --corner CORNER --samples 0 -j 1 -D records=DIR``
for each corner on commit 868e3b8, whose characteriser is that of the CI run
of 3b63fe9. The three records ran at once, for 2 h 21 min (tt) and 2 h 40 min
(ss) of one core each, with the CI run sharing the machine for 42 minutes of
that time.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss -4.5 dBFS, transistors / model
     - tt -4.5 dBFS, transistors / model
     - ss -10.5 dBFS, transistors / model
   * - SNDR, DC bins left out (dB)
     - 83.8 / 83.9
     - 82.4 / 82.9
     - 78.8 / 82.3
   * - HD2 (dBc)
     - -88.9 / -93.3
     - -89.1 / -101.7
     - -92.6 / -92.3
   * - HD3 (dBc)
     - -86.3 / -85.1
     - -84.0 / -85.7
     - -80.1 / -88.1
   * - floor, three mean noise bins (dBc)
     - -97.4 / -97.4
     - -97.7 / -91.0
     - -90.5 / -89.0
   * - DC (FS)
     - 1.8e-5 / 1.5e-6
     - 3.7e-5 / -3.8e-6
     - 2.7e-5 / 1.0e-6
   * - per-cycle difference, seeded rms / max (mV)
     - 0.052 / 0.111
     - 0.028 / 0.067
     - 0.041 / 0.089

With the mend the second harmonic at ss, -4.5 dBFS fell from -80.4 to
-88.9 dBc and the DC from 5.0e-4 to 1.8e-5 FS, and the transistor SNDR rose
from 77.5 to 83.8 dB. At -4.5 dBFS, the amplitude where the model bench
peaks, SNDR and HD3 agree within 0.5 and 1.7 dB at ss; at ss, -10.5 dBFS the
transistor's HD3 read -80.1 dBc, 10.4 dB above the floor row and 8 dB above
the model's record, and its SNDR 3.5 dB under the model's. An earlier form of
this paragraph compared the harmonics with the floor row plus 4.8 dB for
three bins, which the row already holds, and so took the floor 4.8 dB too
high; it concluded that the model did not reproduce the -10.5 dBFS record.
The floor at each harmonic's place (below) shows that one record cannot
tell: the model's own record, started from other states, reads as high.

What the per-cycle table of the -10.5 dBFS record showed: the seeded
per-cycle difference (model's int1 less the transistor's, 4,096 cycles) was
fitted by least squares to the cycle's step of x1 (dx, the change over ph2)
and to x1 at its start (x0). A cubic in dx alone takes its rms from 0.041 to
0.029 mV (coefficients 0.17 mV/V, -0.07 mV/V² and -6.0 mV/V³), and adding
x0, x0², x0³, the bit and the previous bit to 0.016 mV; at -4.5 dBFS the
same fits take 0.052 mV to 0.039 and 0.029 mV. The difference is therefore
mostly an odd function of the step, which the model's settling term (a tanh
closing with one tau and two slew rates, fitted to five steps) does not have
the shape of. This supersedes the reading of the 256-cycle ``loop_dc`` runs
at +0.3 FS below, where x1 and its steps span too little to show the shape.
That cubic is too small to make the third harmonic, though (below): it stays
within ``model_follow``, and no settling term was refitted to it.

The floor at each harmonic's place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second-order loop shapes its quantisation noise to rise as the fourth
power of frequency through the band, so the three bins of bin 5's third
harmonic (bins 14 to 16, 17.5 to 20 kHz) hold the band's largest noise,
about 5 dB over the band mean on the f⁴ shape alone, and one record's
reading there scatters as that noise does. ``make sine-spread``
(``model/sine_spread.py``, bench ``sine_spread`` in ``benches/sine.toml``)
characterises each corner and runs the model at each amplitude of the
records 200 times as ``make sine-model`` runs it (noise sources at zero, the
same input, start and counted cycles): once from reset, which is the model's
record in the table above, reproduced to the printed digits, and 199 times
with int2 started at k x 1e-3 FS, which changes only the realisation of the
quantisation noise. It prints each figure's median and 5th and 95th
percentiles, and for each bin the mean power and the power of the mean
spectrum: a harmonic keeps its phase from one start to the next and stays in
the mean spectrum, while noise falls there by 10 log 200 = 23 dB. Runs:
``signoff sim benches/sine.toml sine_spread --corner CORNER --samples 0 -j
1`` at ss_n40C_1v62 and tt_027C_1v80 on the tree of commit 468d02a with
``model/sine_spread.py`` added (the commit after it), int1 extracted (845
capacitors in int1's subcircuit in each run's ``cells.spice``), 946 s of
wall time and 346 s of user CPU at ss, sharing the machine with the CI run
of 468d02a, and 144 s and 140 s at tt. Commit d4261c6 moved the set-up and
the printing into functions shared with ``sine_match``; the tt run repeated
on it printed the same figures and wrote the same realisations' file, and
so did a third tt run on commit 01a5df0, where the bench takes its complex
spectrum from ``measure/sine.py`` (which ``bin_power`` now squares) instead
of its own copy. The transistor figures are those of
the records above (commit a43766c); the rank is the share of the 200 model
records whose figure lies under the transistor's, read from the bench's
``sine_spread_AMPLITUDE_runs.txt``.

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Transistors
     - Model from reset
     - Model, median (5 to 95%)
     - Rank
   * - ss, -4.5 dBFS
     - SNDR (dB)
     - 83.8
     - 83.9
     - 83.5 (79.4 to 87.4)
     - 54.0%
   * - ss, -4.5 dBFS
     - HD2 (dBc)
     - -88.9
     - -93.3
     - -93.4 (-99.6 to -89.6)
     - 97.5%
   * - ss, -4.5 dBFS
     - HD3 (dBc)
     - -86.3
     - -85.1
     - -85.1 (-91.5 to -80.2)
     - 35.5%
   * - tt, -4.5 dBFS
     - SNDR (dB)
     - 82.4
     - 82.9
     - 84.1 (78.5 to 87.8)
     - 28.0%
   * - tt, -4.5 dBFS
     - HD2 (dBc)
     - -89.1
     - -101.7
     - -94.6 (-100.2 to -90.6)
     - 100.0%
   * - tt, -4.5 dBFS
     - HD3 (dBc)
     - -84.0
     - -85.7
     - -85.6 (-93.1 to -79.1)
     - 70.5%
   * - ss, -10.5 dBFS
     - SNDR (dB)
     - 78.8
     - 82.3
     - 81.1 (78.3 to 83.8)
     - 9.5%
   * - ss, -10.5 dBFS
     - HD2 (dBc)
     - -92.6
     - -92.3
     - -91.6 (-97.5 to -86.8)
     - 40.5%
   * - ss, -10.5 dBFS
     - HD3 (dBc)
     - -80.1
     - -88.1
     - -83.7 (-89.5 to -79.8)
     - 93.5%

* Third harmonic. The transistor's HD3 lies within the model's 5 to 95%
  spread in every record: at the 35.5th and 70.5th percentile at -4.5 dBFS (ss, tt) and
  at the 93.5th at ss, -10.5 dBFS, under its 95th of -79.8 dBc. At ss, -10.5 dBFS the model's bins 14 to
  16 hold -89.7, -87.0 and -87.0 dBc on average, of which the mean spectrum keeps
  -98.7, -91.1 and -91.9 dBc: most of what one record reads there is noise. The model
  reproduces the third harmonic of the three records within their floor,
  and ``model_hd3_below_peak`` leaves ``signoff/pending``.
* The step's cubic. In a scratch copy of the model (not committed) the
  record's cubic, 6.0 mV/V³ x dx³, was added to int1's end of ph2 and
  carried whole into x1, the most that it can do, and run over the same 200
  starts at ss with the parameters that ``loop_dc`` characterised in the CI
  run of 468d02a (without the cubic they give the bench's medians to the
  printed digits); the median HD3 went from -83.7 to -84.0 dBc at -10.5 dBFS
  and from -85.1 to -87.3 dBc at -4.5 dBFS. By hand: an error c dx³ in a
  cycle whose step is dx = a(u - y), a = a1 x 1.2 V = 0.2 V, is an input
  error of c a² (u - y)³ FS, whose part in the band is c a² (2u - 2u³), a
  third harmonic of c a² A² / 2 of the tone: -99 dBc at -10.5 dBFS, far
  under what one record reads there, and -87 dBc at -4.5 dBFS, within the
  spread.
* SNDR. The transistor's SNDR lies within the spread: at the 54th and 28th
  percentile at -4.5 dBFS (ss, tt) and the 9.5th at ss, -10.5 dBFS. One
  record's SNDR spans about 8 dB of the model's starts at -4.5 dBFS, so a
  single record tells little of it.
* Second harmonic. At -10.5 dBFS the transistor's HD2 lies within the spread
  (40.5th percentile). At -4.5 dBFS it lies at the top of it at both
  corners: the 97.5th percentile at ss (-88.9 dBc against a 95th of -89.6)
  and at tt as high as the largest of the 200 (-89.1 dBc against -89.11).
  The model's mean spectrum keeps about -105 dBc at bins 9 to 11, so its
  second harmonic is negligible; the transistor's figure, less the model's
  median noise there, leaves a second harmonic of about -91 dBc, if its
  noise was at the median. Added to the sndr row's peak, that takes 82.3 to
  81.7 dB at ss and, were it the same at ff where no record was made, 80.8
  to 80.4 dB. Its source, an even-order term that the model lacks (int1's
  two halves as drawn, the bootstrapped input switches, or int2 and the
  comparator on their schematics), has not been looked for: that needs a new
  record of 2.5 hours of one core with more nets saved. It stands in
  ``signoff/pending`` as ``model_hd2_at_peak``, with no attempt made.

The model's settling term
~~~~~~~~~~~~~~~~~~~~~~~~~

The characteriser compares its settling term with the step deck
``char_int1_step`` on five steps (``int1_settling.txt``); before this issue
the term was low at ss by up to 9 times on the large steps. Each attempt was
run in a scratch copy of the characterisation at ss and tt on the mended
circuit, reading the same comparison.

1. Joint fit of tau and both slew rates over all steps, as before: on the
   -0.4 V step at ss the model ended at 0.012 mV against the deck's 0.102 mV,
   worst ratio 8.7. Cause: the fit weighed every point of the tails alike, so
   the large early errors set tau and the last decades, which decide the end
   of ph2, were left to it.
2. The same fit with a floor on each point's weight (0.1 mV, then 20 uV): the
   -0.4 V step ended at 0.030 and 0.036 mV against 0.102 mV. Better, still
   low by about 3.
3. Adopted (commit a2c23b3): tau is the median, over the steps, of each step's
   own tail between 10 mV and 0.3 mV of remaining error (below 0.3 mV the
   reference, x1 at the end of the next ph1, differs from the settled ph2 by a
   few tens of microvolts), and the rising and falling slew rates are fitted
   with tau fixed. At ss tau is 7.2 and 7.5 ns; the steps end at 0.031,
   0.012 and 0.075 mV against the deck's 0.102, 0.016 and 0.091 mV (-0.4,
   -0.3 and +0.4 V), worst ratio 3.1 to 3.3 on the smaller steps, and tt
   matches the deck within its tail. ``tests/test_characterise.py`` holds the
   tail reading's cases.

A failure of the adopted reading: with the planted fault ``ota1_bias_half``
(half of ota1's bias feed left out) the -0.39 and +0.38 V steps at ss are
still slewing when ph2 ends, 25 and 67 mV short, so they have no tail between
10 and 0.3 mV, and the characteriser refused the corner: the model bench then
printed no sndr at all, which fails the row but moves no figure of the
model, as the fault must. Cause: every step of a direction was required to
have a tail. Fix (``tails`` in ``model/characterise.py``, two cases in
``tests/test_characterise.py``): tau is the median of the steps that reach
their tail, and a step still slewing is left to the slew fit, which still
takes it; only a direction with no step in its tail is refused, and a
step whose tail does not close is refused as before (a first form of the fix
skipped that step too, which would have hidden it; commit after 9cd21cd). On the
nominal circuit every step reaches its tail, so its parameters do not move.
With the fault the model bench at ss (``signoff sim signoff/vestrim.toml
model --corner ss_n40C_1v62 --samples 0 -j 1`` on a patched copy of commit
7d253a7 with the fix) printed a peak of 75.8 dB, against 80, with the model's
end of ph2 at 12.7 and 16.9 mV against the deck's 25.3 and 61.2 mV on the two
large steps (worst ratio 3.6).

The term stays low by about 3 on some steps at ss. How much that can cost is
bounded by the per-cycle comparison below, which reads the model's int1
against the transistor's own x1 and holds the difference with a row.

The loop's systematic offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset of 5e-4 FS at ss was the bottom-plate term above and went with the
mend: the per-cycle mean at ss was -0.014 mV (7e-5 FS) and at tt 1 uV in
the scratch runs of the mend, and -0.033, -0.016 and -0.017 mV at ss, tt and
ff in the clean-clone CI run of commit 3b63fe9 (an input offset of at most
0.2 mV, 1.7e-4 FS).
One attempt to carry a systematic offset in the model was made: a balanced
pair of steps in ``char_int1_step`` read as the loop's per-cycle offset. It
gave 43 uV at ss and 79 uV at tt against the loop's 14 uV and 1 uV, larger
than what it was to model and of the wrong size at tt, so it was not adopted,
and the model's offset term stays zero without mismatch. What is left of the
offset is printed by ``loop_dc`` as ``follow_step_mean_mv`` and by the sine
records as DC, and stands in ``signoff/pending`` as
``model_loop_offset``.

The per-cycle comparison in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``loop_dc`` saves int1's outputs and summing nodes at the end of each phase
(``measure/cycles.py``). After the transistor loop, ``model/follow.py`` drives
the model's int1 equation (``model/follow_tb.sv`` around
``model/vestrim_model.sv``) with the same input and the transistor loop's own
bits, in two ways:

* seeded: every cycle starts from the transistor's x1 at the end of ph1, so
  each difference at the end of ph2 is that of one cycle. ``loop_dc`` prints
  ``follow_step_rms_mv``, ``follow_step_max_mv`` and ``follow_step_mean_mv``;
* free: the model carries its own x1 from the first compared cycle on, so an
  offset or a leak that it lacks shows as a drift (``follow_free_max_mv``).

The project row ``model_follow`` holds ``follow_step_rms_mv`` at 0.069 mV at
every corner. Its limit comes from the SNDR budget: a per-cycle difference d
of x1 is an input error of d / a1 in that cycle; taken as white, 1/128 of its
power falls in the band. At -4 dBFS the sndr row's 80 dB allows 53.5 uV of
in-band noise, against the architecture's estimate of 39 uV at
ff_085C_1v98, so a model error may add sqrt(53.5^2 - 39^2) = 36.7 uV, which is
an rms d of 36.7 uV x sqrt(128) / 6 = 69 uV with a1 = 1/6 (a1 from the
architecture's coefficients).

In a ``loop_dc`` run at ss on the tree of commit a2c23b3 (``signoff sim
signoff/vestrim.toml loop_dc --corner ss_n40C_1v62 -j 1 --samples 0``) the
seeded difference was 0.0448 mV rms, 0.081 mV at most and -0.033 mV in the
mean, and the free one 1.87 mV at most. The clean-clone CI run of commit
3b63fe9 (model against the extracted int1's loop, 256 cycles at +0.3 FS):

.. list-table::
   :header-rows: 1

   * - Corner
     - seeded rms / max / mean (mV)
     - free max / mean (mV)
     - model_diff_fs
   * - tt_027C_1v80
     - 0.0188 / 0.0363 / -0.0164
     - 2.38 / -1.20
     - 0
   * - ss_n40C_1v62
     - 0.0448 / 0.0813 / -0.0332
     - 1.87 / -0.94
     - 0
   * - ff_085C_1v98
     - 0.0292 / 0.0625 / -0.0165
     - 2.65 / -1.32
     - 0.0078

``model_follow`` is met at every corner, by 1.5 times at ss. The free
model drifts by about 1 mV from the transistor's x1: driven by the same bits
with no loop around it, its int1 integrates the per-cycle mean of -0.02 to
-0.03 mV until its own leak holds it, which is the offset that the model
lacks (below).

The residue of 0.02 to 0.09 mV a cycle is not the simulator's: the same run
at tt with reltol 1e-4 in place of signoff's default gave 0.068 mV against
0.068 mV (scratch runs on the mend's tree). Fits of it to the bit, to the step
of x1 and to x1 itself over the 256 cycles of ``loop_dc`` at +0.3 FS left
most of it; over the 4,096 cycles of the sine records, whose x1 and steps
span far more, a cubic in the step takes most of it, so it is the settling
term's shape (subsection on the records of the mended circuit above). It
is within the row.

Gain of the first integrator over its swing
-------------------------------------------

Ends of the staircase
~~~~~~~~~~~~~~~~~~~~~

``measure/staircase.py`` counted a step only if its midpoint lay within
±0.6 V, so with x1 held at +0.76 V and steps of about 0.1 V the step across
+0.6 V was dropped, and nothing between +0.56 and +0.60 V was measured, where
the gain falls fastest (design review, finding 17). It now counts every step
that overlaps ±0.6 V and refuses a record whose counted steps do not reach
both ends (``tests/test_int1_gain.py``, with a weak step across +0.6 V). On
the circuit of commit faf0343, before the mend of commit a347047, the
corrected reading gave 67.59, 67.62 and 59.57 dB at tt, ss and ff, nominal,
and 65.56 to 68.35 dB over the 30 samples at ss: ff was under the 60 dB row,
near +0.6 V. After the mend of commit a347047 (the small groups' vcm
switches, and cmfb1's refresh-plate tracks balanced, which took the output
common mode's tilt over x1 from 10.7 to 0.7 mV/V; section on the slow
corner), ``signoff run signoff/int1.toml`` on the mended drawing gave 68.30 dB at tt and 60.90 dB at
ff, SIGNOFF PASS; at the four crossings (``make crossings``, int1_gain only)
60.27 (ff_085C_1v62), 60.79 (ff_085C_1v98_rchigh), 73.73 (ss_n40C_1v98) and
69.36 dB (ss_n40C_1v62_rclow); 63.71 to 67.96 dB over the 30 samples at ss.

A held-phase sweep beside the staircase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``int1_gain`` takes about 70 s of one core a run, and its 45 runs in CI about
49 CPU minutes. ``benches/int1_gain_dc.sp`` holds int1's switches in the ph2
state, holds the common mode from the bench, drives the summing nodes so that
x1 follows a slowly swept target, and reads the gain over every 10 mV step of
x1 that overlaps ±0.6 V (``measure/gain_sweep.py``, run by ``signoff sim
benches/crossings.toml int1_gain_dc``). Both were run on the mended drawing
(commit a43766c) on the same samples: ``signoff sim signoff/vestrim.toml
int1_gain`` and ``signoff sim benches/crossings.toml int1_gain_dc``, each
``--corner ss_n40C_1v62 --samples 6`` and ``--corner
tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 --samples 0``, int1 extracted in both
(853 capacitors in each run's ``cells.spice``). At tt the sweep took 2 s and
the staircase 68 s.

.. list-table::
   :header-rows: 1

   * - Run
     - Staircase (dB, at V)
     - Held-phase sweep (dB, at V)
     - Difference (dB)
   * - tt_027C_1v80
     - 68.30 at -0.60
     - 68.11 at +0.60
     - -0.19
   * - ff_085C_1v98
     - 60.90 at -0.61
     - 60.96 at +0.60
     - +0.06
   * - ss_n40C_1v62
     - 66.93 at -0.10
     - 72.61 at +0.60
     - +5.68
   * - ss_n40C_1v62 sample 1
     - 67.96
     - 72.10
     - +4.14
   * - ss sample 2
     - 67.64
     - 70.57
     - +2.93
   * - ss sample 3
     - 67.31
     - 72.01
     - +4.70
   * - ss sample 4
     - 66.42
     - 71.84
     - +5.42
   * - ss sample 5
     - 66.78
     - 73.10
     - +6.32
   * - ss sample 6
     - 65.57
     - 72.37
     - +6.80

They agree within 0.2 dB at tt and ff, where the gain falls at the ends of
the swing, and disagree by 2.9 to 6.8 dB at ss, where the staircase's least
gain lies near mid-swing (-0.17 to +0.06 V over the samples). The sweep
cannot see what sets it there: in the staircase cmfb1 refreshes its plates
every ph1 and the common mode of the outputs moves by up to 57 mV over the
swing in a sample at ss (``common_read``, 0.80 to 0.88 V over the samples,
against 0.81 V held within 3 mV at tt), while in the sweep the bench holds
the common mode and nothing is clocked. A second cause, Cs2's charge left
unsettled at the end of ph1 at ss, was seen in a probe of the first
comparison on the circuit before the mend and was not probed again on the
mended one. The sweep therefore reads
high by up to 7 dB exactly where the row binds, so the staircase keeps the
row, ``signoff/int1.toml`` and the characteriser's e(x), and the sweep stays a
bench of ``benches/crossings.toml`` that serves no row. The time was found in
the other benches (section on CI time for a two-core machine).

Release of the bias start-up device
-----------------------------------

``bias_start_current`` holds the bias generator's current after the supply
ramp at 20 uA at least, while it runs at 186 to 211 uA, so a start-up device
that never let go would still pass (design review, finding 18).
``bias_startup`` now also prints ``startup_gate_mv``, the gate of the start-up
device xst at the end of the ramp, and the project row
``bias_start_release`` holds it at 300 mV at most for ramps of 0.1 us, 10 us
and 10 ms at every corner. xst's threshold at 100 nA x W/L is 0.43 V at ff,
85 C (0.50 V at tt, 0.59 V at ss); at 0.3 V it passes 0.43 nA there, under
0.05% of the 1 uA core branch that it would add to, so the row leaves at
least 0.13 V to the threshold at every corner.

In the clean-clone CI run of commit 3b63fe9 the gate sat at 3.99 mV at tt,
0.10 mV at ss and 17.28 mV at ff, the same at all three ramps, on the
schematic bias cell.

CI time for a two-core machine
------------------------------

Four clean-clone CI runs of the signed-off circuit took 171 to 202 CPU minutes
(section above). CI is held here to 150 CPU minutes on the slowest clean-clone
run, aiming at 120, because a later machine may have two cores and CI has 120
minutes, and drawing int2 and the comparator will add an estimated 7 to 24.
Each faster bench below was run beside the slower one on the same circuit and
samples before it replaced it; unless a run is named, the comparisons are
scratch runs of ``signoff sim signoff/vestrim.toml BENCH --corner CORNER -j 1
--samples 0`` on the mended circuit (commit a347047), the old bench from that
commit and the new one from commit a210b11, int1 extracted in both.

loop_dc takes in model_match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``loop_dc`` is one command bench (``model/loop_dc.py``, time-out 50 minutes).
It characterises the corner and runs the model first, so that a refusal there
costs the characterisation alone and not ten minutes of transistor loop; it
then runs ``benches/loop_dc.sp`` through the header and netlist as a plain
deck, reads it as ``loop_trim``'s post reads it, and prints
``mean_error_fs``, ``power_mw``, ``mean_model``, ``model_diff_fs`` (the
locked ``model_match`` row), the settling figures and the per-cycle
``follow_*`` figures (section on the slow corner). The ``model_match`` bench
and ``model/match.py`` are gone. Since the characterisation is now part of
``loop_dc``, **dc_mean and power fail with any failure of the
characterisation or of the Icarus build at that corner**, as model_match did.
``make sim`` runs ``loop_trim`` at code 0, a plain deck with no model and no
Icarus (design review, finding 29). The characteriser refuses a netlist in
which a cell that ``signoff/vestrim.toml`` lists with a layout is missing, so
once int2 is drawn a command bench whose
``cell`` list lacks it fails rather than reading ``spice/int2.spice``
(finding 26; ``tests/test_characterise.py``).

A nearer start
~~~~~~~~~~~~~~

The loops started from zero states with every phase low at t = 0, which left
each OTA's cmc to the switch junctions' gmin: the outputs began near ground
and the loop took about 15 cycles to reach its pattern, so 32 cycles were
discarded. They now start with x1 at 0 and x2 at -0.06 V around an output
common mode of 0.8 V, with each cmc held at its replica's vbref for the first
nanosecond (``benches/loop.inc``), and 16 cycles are discarded; int2's
refresh capacitors still start empty and bring its common mode within 1 mV in
about 16 cycles. The model starts from the same states. The means of the 256
counted cycles before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - 32 discarded, zero start
     - 16 discarded, near start
   * - tt_027C_1v80
     - 0.30469
     - 0.30469
   * - ss_n40C_1v62
     - 0.29688
     - 0.30469
   * - ff_085C_1v98
     - 0.30469
     - 0.30469

The window of counted cycles moved by 16 cycles, so at ss it holds one more
one: 0.0078 FS is one count of 256, and both means lie either side of the
input, 0.3. Supply power agreed to four digits at every corner. In the
clean-clone CI run of commit 3b63fe9 the means were 0.30469, 0.30469 and
0.29688: ff read one count lower than the scratch run above. The deck is the
same; the cause was not traced, and one count is within the row's 0.03 FS
by a factor of ten.
``loop_trim`` at +31 read 0.0391 and 0.0469 (one count), and at -31 0.5625
in both.

trim_weights on int2's sampling network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``trim_weights`` loaded int1 with the whole int2; int2's rest never reaches
x1, so it is now loaded with int2's sampling network alone, its summing nodes
a 0.2 V source, as ``int1_gain`` is. The same change found the cause of the
shift of every non-zero code by about -0.05 units at ff (design review,
finding 19): every phase is low at t = 0, so the operating point left int1's
cmc to the switch junctions' gmin and x1's common mode started at 0.23 V; at
ff it was still rising through the code-0 block after the settling cycles, and
each later code was read against a moving reference. cmc is now held at the
replica's vbref for the first nanosecond, as in the loops, and four settling
cycles in place of twelve are discarded. The largest trim-bit error was 0.019,
0.077 and 0.027 units at tt, ss and ff with the new bench. CPU time a run went
from 105, 133 and 143 s to 75, 101 and 108 s at tt, ss and ff.

The comparator's delay run
~~~~~~~~~~~~~~~~~~~~~~~~~~

``comp_offset``'s delay run had a step bound of 0.05 ns, about a third of each
run. With 1 ns the 90 pairs of trip points over the three corners and 30
samples were the same, the power moved by 0.5% and the delay by 10 ps at tt
and ff and by -0.09 to +0.14 ns at ss (where 0.2 and 0.5 ns moved it as far),
and a sample took 3.95 s in place of 5.74 s.

The job count
~~~~~~~~~~~~~

The job count of ``make test`` stays at four runs at once. A measure of CI's
CPU time at four and at six runs needs an otherwise idle machine; during this
work the sine records of ``make sine`` ran on three cores for most of the
time, so the comparison was not made, and the four-run cap rests on the
``int1_gain`` figures in the Makefile's comment.

The clean-clone CI run
~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 3b63fe9 (``.ci/run`` with an empty HOME and
only the shared folder beside the clone, 8 cores, four runs at once) ended
SIGNOFF PASS for both configurations, every row met and 4 of 4 faults caught,
in 2,527 s and **145.9 CPU minutes**. The three ``make sine`` records ran on
three other cores throughout, so seven simulations shared the machine for
most of the run, against four in the runs of the section above; at eight at
once an ``int1_gain`` run had cost about a fifth more CPU time, so the figure
is more likely high than low. The clean-clone CI run of commit 0009987, which
changed only documents, ``doc/plots.py`` and ``signoff/pending``, ran on an
otherwise idle machine: SIGNOFF PASS for both configurations with
``spec/values.csv`` of both identical to that of 3b63fe9 and the same four
faults caught, in 2,501 s and **144.0 CPU minutes**. The clean-clone CI run
of commit 468d02a, which changed only which steps the settling fit skips
(none on the nominal circuit), gave the figures recorded from those runs in
its ``spec/values.csv`` (their folders were on a machine since replaced, so
the figures were compared, not the files) and the same four faults caught, in 2,954 s and **138.3 CPU
minutes**; it shared the machine with the ``sine_spread`` runs for 19 minutes,
and for part of it the host took up to 62% of the machine's time (``top``'s
steal), which lengthens the wall time. In it 56 run folders' ``cells.spice``
hold int1's subcircuit, 53 with its 845 capacitors and 3 with 847 (the
``dac16_under_top_spines`` fault). The clean-clone CI run of commit f18e082
(the sine records' floor and its bench, outside CI; ``model/simulate.py``
gained an option that CI's benches do not pass) ran alone on the machine:
``spec/values.csv`` of both configurations byte for byte that of the run of
468d02a, the same four faults caught and the same 53 and 3 ``cells.spice``
files, in 1,655 s and **97.3 CPU minutes**. That of commit 01a5df0 (the
sine reading's complex spectrum moved into ``measure/sine.py``, outside CI's
benches) ran alone as well: both ``spec/values.csv`` byte for byte those of
f18e082, 4 of 4 faults, the same 53 and 3 ``cells.spice`` files, in 1,758 s
and **101.7 CPU minutes**. The same benches thus took 97 to
146 CPU minutes with the host's load and what shared the machine; the
slowest run is the figure held. All runs are within
the 150 CPU minutes held here, but the slowest is not at the 120 aimed at, and drawing int2
and the comparator (7 to 24 more) would take CI over 150, so ``ci_cpu`` stays
in ``signoff/pending``.
The ngspice runs of that CI run, by the time from each deck to the end of its
log (one thread a run; the rest is signoff, extraction, the model in Icarus,
the flow and pytest), beside the run of 579f820:

.. list-table::
   :header-rows: 1

   * - Runs
     - 579f820 (CPU min)
     - 3b63fe9 (CPU min)
   * - transient loops on the extracted int1: ``loop_dc`` (3, with
       ``model_match``'s 3 before), ``loop_trim`` (2)
     - 77.6
     - 47.9
   * - ``int1_gain``, 30 samples at ss
     - 32.6
     - 30.0
   * - ``trim_weights``: its row (3), the two trim faults (6), within
       ``trim_search`` (3)
     - 29.3
     - 21.2
   * - ``int1_gain`` and ``char_int1_step`` within the characterisations
       (12 each)
     - 23.4 (with signoff/int1.toml's 3)
     - 19.7 (without signoff/int1.toml's 3)
   * - ``comp_offset``, 30 samples at three corners
     - 8.3
     - 5.5
   * - every other ngspice run
     - 6.3
     - 5.8
   * - all ngspice runs of signoff/vestrim.toml
     - 177.4 (both configurations)
     - 130.1

``loop_dc``'s transistor loop (272 cycles) printed ``loop_cpu_s`` of 591.5,
626.8 and 517.8 s at tt, ss and ff and its characterisation 119.6, 134.9 and
131.0 s. The largest items left are the 30 ``int1_gain`` samples (30 minutes,
which the held-phase sweep cannot replace) and ``loop_trim``'s two codes (19
minutes). Drawing int2 and the comparator adds an estimated 7 to 24 minutes,
so the 150 would not hold on a two-core machine with the present benches; the
next place to look is the staircase itself (fewer held cycles per step at the
samples, which must first be shown to give the same least gain).

The clean-clone CI run of the recommitted tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit a2172e3 (the recommitted tree, section
Commits named in these notes; ``.ci/run`` with an empty HOME and only the
shared folder beside the clone, 8 cores, four runs at once, nothing else
started on the machine) ended SIGNOFF PASS for both configurations, 28 of 28
rows and 4 of 4 faults. Every row of the README's table of results and every
figure that these notes keep from the runs of 468d02a to 01a5df0 read the
same (sndr 81.75, 82.338 and 80.83 dB; dc_mean 0.0047, 0.0047 and 0.0031 FS;
power 0.387 mW; model_follow 0.0188, 0.0448 and 0.0292 mV; the least
int1_gain of the 30 samples 63.71 dB); the values.csv files of those runs
were not kept, so the files were not compared byte for byte. 53
``cells.spice`` files hold int1 with its 845 capacitors and 3 with 847. It
took 4,192 s and **248.1 CPU minutes** for ``make test`` (1 h 10 min for the
whole ``.ci/run``): the slowest clean-clone run, over the 150 held here, and
on two cores about 124 minutes of wall time, over CI's 120.

The same decks ran far slower in that run than before it or after it. By the
time from each deck to the end of its log, the 30 ``int1_gain`` samples took
97 to 205 s each (82.5 minutes in all, against 30.0 in the run of 3b63fe9),
the three transistor loops of ``loop_dc`` printed ``loop_cpu_s`` of 721.2,
928.3 and 771.6 s (591.5, 626.8 and 517.8 s in the run of 3b63fe9, which had
seven simulations on the machine), and ``loop_trim`` 33.7 minutes against 19.
The slowing was not even: the three ``int1_gain`` runs of
``signoff/int1.toml`` in the first minute and the characterisations' ones in
minute 2 took 59 to 65 s, those of samples 1 to 26 (started in minutes 18 to
40) 140 to 205 s, those of samples 27 to 30 (minutes 41 and 42) 97 to 108 s,
and the characterisations' ones from minute 43 on 77 to 100 s.
After the run the tt deck of ``int1_gain`` from that run's folder took 64.3 s
of user time alone and 60.4 to 71.6 s with four copies at once, so the decks
themselves and four runs at once do not account for it. The kernel counted
43 s of steal over the whole boot, so whatever slowed the machine is not
shown as steal; the likely cause is the host's load on the cores under the
machine. User time is the figure that ``.ci/run`` sums, and it grew with the
slowing. The clean-clone CI run of commit dc59ceb (``loop_dc``'s model run
and the quiet model's set-up moved onto the shared helpers of
``model/simulate.py`` and ``model/characterise.py``; before it, the old and new
code gave the same 256 model bits and follow figures on the three ``loop_dc``
runs' parameters and tables of the run of a2172e3) wrote both
``spec/values.csv`` byte for byte those of a2172e3, 4 of 4 faults, the same
53 and 3 ``cells.spice`` files, in 3,850 s and **229.3 CPU minutes** (1 h 4
min for the whole ``.ci/run``), with ``loop_cpu_s`` of 877.1, 1,033 and
952.8 s, so the host was as slow. ``ci_cpu`` stays in ``signoff/pending``
with the run of a2172e3 as the slowest. The held figure moves by a factor of 2.5 on the same tree with
the host alone, so a count of instructions (``valgrind --tool=callgrind`` on
a deck) would hold CI's cost where seconds cannot. That change is not made.

Measurement code
----------------

``measure/decimate.py`` (sinc3 by 128), ``measure/spectrum.py`` (FFT SNDR with
a 7-term Blackman-Harris window, the peak bin ±7 as signal, bins 0 to 7 as DC,
noise and distortion over every other bin to 20 kHz) and
``bitstream.record_mean`` carry 91 pytest cases (about 2 s). In those cases
the ideal loop of the architecture, run in numpy, peaks at 85.94 dB at -4
dBFS on 2**16 cycles with 27.0 uV in band (FS = 1.2 V), which the plan's 85.9
dB agrees with. The plan's review also gives 24 uV for the same loop at -4
dBFS, which would be about 87 dB, and its budget takes 29 uV, so the 24 uV
figure does not belong to that loop. A record of 2**18 cycles
gives 85.66 dB and 27.9 uV. SNDR taken after the sinc3 reads 4 to 5 dB high,
because the filter's droop of 11.7 dB at 20 kHz hides the noise near the band
edge, so the model benches take the SNDR of the bitstream itself.

Trim logic failures
-------------------

* The first flow run printed every slack as 0.0000, because
  sta::worst_slack_cmd returns seconds. The report now formats it with
  sta::format_time.
* The first flow run took 5.6 CPU minutes with 8 threads, 3.5 of them in
  global placement spinning on 208 cells. NUM_CORES = 1 brought it to 2.0.
* Icarus 13 has no ``inside`` operator, so the blank-line test of the harness
  compares characters.
* With the bench's reference following its own trial code, one wrong decision
  was reported again at every later step. Each decision is now judged on the
  code that was applied in its window.
