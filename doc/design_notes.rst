Design notes
============

These notes keep what was learned while the circuit was built: the switch
figures that placed the levels, each design failure with its cause and fix,
the measured CPU time of the long benches, and every attempt at a limit that
is still missed. Figures name the run that made them. All circuit figures so
far are from the schematic; none is from an extracted layout.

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
   leaves 0.28 V. At ff the fold nodes sat too high for a 0.5 V output; a vcn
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
