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
