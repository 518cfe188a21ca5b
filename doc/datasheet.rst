Vestrim datasheet
=================

Vestrim digitises the output of a thermistor bridge for the laser temperature
loop of an optical transceiver. It is a second-order, 1-bit, switched-capacitor
delta-sigma modulator on SKY130, clocked at 5.12 MHz with an oversampling
ratio of 128 for a 20 kHz band, and it runs from 1.62 to 1.98 V over -40 to
85 C. Full scale (FS) is the differential reference VREFP - VREFN = 1.2 V, so
the bitstream mean spans -1 to +1.

The bridge's own offset is cancelled inside the first integrator. A signed
6-bit code steers part of the feedback DAC's 120 units to the opposite
reference during PH1, which removes k/120 of full scale from the input with no
added capacitance and no added kT/C noise. The code is found once on the
tester by the trim logic trim_sar, stored off chip, and put back at every
power-up with LOAD.

The decimation filter is not part of Vestrim. The figures below take the
bitstream itself over the 20 kHz band.

Pins
----

Modulator
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - supply and ground of every block
   * - INP, INN
     - in
     - VCM ± 0.3 V each (±0.6 V differential)
     - bridge output, up to 5 kOhm source each side
   * - VREFP, VREFN
     - in
     - 1.3 V, 0.1 V
     - DAC references, 50 Ohm source or lower
   * - VCM
     - in
     - 0.7 V
     - DAC precharge and bridge common mode
   * - VCMO
     - in
     - 0.8 V
     - output common mode of both OTAs
   * - VCMI
     - in
     - 0.2 V
     - top-plate reset level
   * - PH1, PH1D, PH2, PH2D
     - in
     - 0 / VDD
     - non-overlapping phases at 5.12 MHz, PH1 and PH2 high 93 ns each,
       PH1D and PH2D falling 1.5 ns after PH1 and PH2
   * - TRIM[5:0]
     - in
     - 0 / VDD
     - trim code from trim_sar, TRIM[5] the sign
   * - Y
     - out
     - 0 / VDD
     - bitstream, valid 15 ns after PH1 rises until the next PH1

Trim logic
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Function
   * - CLK
     - in
     - 5.12 MHz, rising edge at the start of PH2
   * - RESET_N
     - in
     - asynchronous reset, low active: TRIM = 0, DONE low
   * - Y
     - in
     - the modulator's bitstream
   * - START
     - in
     - asynchronous level; a search starts on a rising edge that follows a
       low level seen after reset or after the last search, while idle; a
       level held through reset or rising during a search is ignored, and
       so is START when LOAD rises in the same clock
   * - LOAD
     - in
     - asynchronous level; TRIM takes CODE on a rising edge under the same
       rules as START, and LOAD wins when both rise in one clock
   * - CODE[5:0]
     - in
     - stored code, stable while LOAD is high
   * - TRIM[5:0]
     - out
     - to the modulator's TRIM pins
   * - DONE
     - out
     - low from an accepted START until the search ends, high after a LOAD

Trim transfer
-------------

With TRIM[5] = 0 and magnitude k the bitstream mean is the input less k/120
of full scale, and with TRIM[5] = 1 it is the input plus k/120. The range is
±31/120 = ±25.8% FS in steps of 0.83% FS. A bridge offset of +X FS is
cancelled by TRIM[5] = 0 and k = round(120 X).

Tester procedure
----------------

The code is found once, on the tester, with a calibration bridge whose offset
is known, and is stored off chip. In the field the real bridge is connected,
so a search there would null the temperature signal itself. The stored code
is put back at every power-up with LOAD and CODE, never with a search, and
START is held low in the field.

START and LOAD each pass two flip-flops and are acted on at their rising edge
while trim_sar is idle. An edge counts only if the pin was seen low at a
rising edge of CLK after reset took effect (from the third edge after the
release), or after the edge on which DONE rose at the end of a search. A pin
that is already high when reset is released, or that rises during a search,
is therefore ignored. When START and LOAD rise in
the same clock, LOAD is taken and START is ignored, because a search on the
real bridge is the failure to avoid.

Times are given in periods T of CLK (195.3 ns at 5.12 MHz) and in
microseconds, each counted from the event named in its step.

Finding the code
~~~~~~~~~~~~~~~~

#. Power the part and start CLK, PH1, PH2, PH1D and PH2D. Connect the
   calibration bridge, and hold START, LOAD and RESET_N low.
#. Keep RESET_N low for at least 2 T (0.4 us) with CLK running, then
   release it.
#. Wait 10 us (51 T). The bias and both integrators settle in this time, and
   START is seen low after reset.
#. Check that DONE is low and TRIM[5:0] = 0. A part that fails this check
   has not been reset and is rejected.
#. Raise START and keep it high. The search is taken 2 to 3 T (0.39 to
   0.59 us) after START rises.
#. Wait for DONE to rise, with a time-out of 1,250 us (6,400 T) from the rise
   of START. DONE rises 6,242 to 6,243 T (1,219.1 to 1,219.3 us) after START.
   A part whose DONE rises before 1,200 us (6,144 T), or is still low at the
   time-out, has not run a full search and is rejected.
#. Read TRIM[5:0] and store it as the part's code, then lower START. TRIM
   holds the code until the next reset or accepted edge.
#. Check the result with the code applied and the calibration bridge still in
   place. Wait at least 3.2 us (16 T) after DONE rose, then sample Y on
   16,384 rising edges of CLK (3,200 us), where Y is valid, and count the
   ones. The bitstream mean 2 n / 16,384 - 1 is the residual offset, and the
   part passes when it lies within ±1% FS, which is 8,111 to 8,273 ones. A
   code of magnitude 31 means that the bridge offset may lie beyond the range
   of ±25.8% FS, and such a part is expected to fail this check.

Restoring the code at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

#. Power the part with START and LOAD low, start CLK and the phases, hold
   RESET_N low for at least 2 T (0.4 us), then release it.
#. Keep LOAD low for at least 1 us (5 T) after the release. A LOAD raised
   within 4 T (0.78 us) of the release may count as held through reset and be
   ignored.
#. Check that DONE is low. If it is high, the part was not reset, and the
   procedure is repeated from step 1.
#. Drive CODE[5:0] with the stored code and raise LOAD. CODE must be valid
   when LOAD rises and stay stable while LOAD is high.
#. Wait for DONE to rise, with a time-out of 1 us (5 T) from the rise of LOAD.
   TRIM takes CODE and DONE rises on the same edge, 2 to 3 T (0.39 to
   0.59 us) after LOAD rises. If DONE is still low at the time-out, the code
   was not loaded and TRIM is still 0. The procedure is then repeated from
   step 1, and a second time-out marks the part as failed.
#. Check that TRIM[5:0] equals the stored code, then lower LOAD. A part whose
   TRIM differs has failed. TRIM holds the code until the next reset, and a
   later rising edge of LOAD loads CODE again.

.. image:: trim.png

The points use the weights that ``trim_weights`` measured on the extracted
int1 at tt in the CI run of commit 3b63fe9; the line is the nominal k/120.

Electrical characteristics
--------------------------

Figures are from the CI run of commit 3b63fe9 on a clean clone (``.ci/run``,
``signoff run signoff/vestrim.toml`` and ``signoff run signoff/int1.toml``).
The commit was made in a session whose work did not land and was committed
again, so it is not in the repository's history (Design notes, section
Commits named in these notes).
The source column says what made each figure: **ext.** is the transistor
circuit with int1 as its extraction, **sch.** a block bench on the schematic,
**model** the real-number model with the block parameters of that corner and
noise estimated from .noise and kT/C (ngspice has no periodic noise analysis).
Mismatch figures are the mean ± 3 sigma of 30 samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
     - Source
   * - Peak SNDR in 20 kHz, sine of -8 to -2 dBFS
     - ≥ 80 dB
     - 81.8 at -4 dBFS
     - 82.3 at -4.5 dBFS
     - 80.8 at -4 dBFS
     - model
   * - SNDR in 20 kHz at -6 dBFS, the largest sine within the input pins' ±0.6 V
     - 
     - 81.3
     - 81.5
     - 79.4
     - model
   * - Bitstream mean error at +0.3 FS, code 0
     - ≤ 0.03 FS
     - 0.0047
     - 0.0047
     - 0.0031
     - ext.
   * - Model against transistors, 256-cycle mean
     - ≤ 0.02 FS
     - 0
     - 0
     - 0.0078
     - model, ext.
   * - Model against transistors, rms per-cycle difference of x1
     - ≤ 0.069 mV
     - 0.019
     - 0.045
     - 0.029
     - model, ext.
   * - Residual offset after trim, bridge ±25% FS
     - ≤ 0.01 FS
     - 0.0059
     - 0.0065
     - 0.0056
     - model with trim_sar
   * - Trim code ±31 mean error
     - ≤ 0.03 FS
     - 0.0026 / 0.0036
     - tt only
     - tt only
     - ext.
   * - Largest trim bit error
     - ≤ 0.3 units
     - 0.020
     - 0.015
     - 0.028
     - ext.
   * - Supply power
     - ≤ 1 mW at tt
     - 0.387 mW
     - 0.329 mW
     - 0.492 mW
     - ext.
   * - First integrator DC gain, least over ±0.6 V
     - ≥ 60 dB
     - 68.3
     - 66.9 (63.7 worst of 30 samples)
     - 60.9
     - ext.
   * - First OTA phase margin, ph2 / ph1
     - ≥ 60°
     - 88.1 / 71.5
     - 96.6 / 80.9
     - 85.3 / 70.1
     - sch.
   * - First OTA input offset
     - ±9 mV
     - -4.4 to 4.8
     - -4.3 to 4.7
     - -4.5 to 4.8
     - sch.
   * - Comparator offset ± hysteresis
     - ±30 mV
     - -10.9 to 9.5
     - -11.3 to 9.8
     - -10.1 to 8.8
     - sch.
   * - Bias start-up time, 0.1 us ramp
     - ≤ 5 us
     - 1.39 us
     - 1.26 us
     - 1.64 us
     - sch.
   * - Trim search time
     - 
     - 6,240 cycles (1.219 ms) and 2 to 3 cycles of synchroniser
     -
     -
     - RTL
   * - Trim logic slack, setup / hold
     - ≥ 0 ns
     - 18.33 / 0.0952 ns over the slow and fast corners, 5% derate
     -
     -
     - routed layout

Input range. INP and INN take VCM ± 0.3 V each, ±0.6 V differential, which is
±0.5 FS: a DC bridge signal up to ±0.5 FS, or a sine up to -6 dBFS. The
model's sweep (``model`` bench) keeps the loop stable, with no overload, for
sines up to -2 dBFS, its largest amplitude, where SNDR is still 77.2 to 77.9
dB; larger inputs were not run. The architecture's loop keeps x1 within
±0.6 V up to -4 dBFS, and larger inputs clip first in int1. The peak SNDR is taken over that sweep, and falls at -4 to -4.5
dBFS, above the pins' range. Within the pins' range, at -6 dBFS, the model
gives 81.3, 81.5 and 79.4 dB: at ff that one record is under 80 dB, while its
neighbours at -6.5 and -5.5 dBFS give 79.6 and 80.2 dB. A single record of
2**16 cycles scatters by about ±1 dB between neighbouring amplitudes
(design notes, amplitude sweep), so the resolution at ff within the pins'
range is about 80 dB, with no margin.

Peak SNDR meets 80 dB at every corner, by 0.8 dB at ff. Runs whose block
parameters differed only from the fifth significant digit on (a change of
solver in characterisation decks) moved it by 0.1 to 0.5 dB, so the figure
carries about half a decibel of spread from the record itself (design
notes, section on the model's spread). The model's noise
at -4 dBFS is 34 to 38 uV without noise sources (32 uV for the ideal loop),
12 to 18 uV of kT/C, 15 to 24 uV of ota1 thermal noise and 16 to 17 uV of
ota1 flicker noise, against a budget of 29, 18, 14 and 8 uV; the flicker and
thermal lines are missed and recorded in the design notes, which also give
the runs.

.. image:: sndr.png

Peak SNDR against input amplitude at the three corners, from the model with
noise estimated from .noise and kT/C (``model`` bench, CI run of commit
3b63fe9).

.. image:: spectrum.png

The spectrum is the model's bitstream at tt at -4 dBFS, 65,536 cycles with a
7-term Blackman-Harris window, from the same run.

.. image:: sine.png

The spectra of a sine at -4.5 dBFS in bin 5 (6.25 kHz) at ss_n40C_1v62, 4,096
counted cycles under a Hann window: the transistor loop with int1 extracted
(``make sine`` records of commit a43766c) and the model with its noise
sources at zero, from the same input and start. SNDR is 83.8 and 83.9 dB
with DC left out, HD2 -88.9 and -93.3 dBc, HD3 -86.3 and -85.1 dBc. The
transient has no device noise, so these figures carry no thermal or flicker
noise. One record's harmonic bins also hold the loop's shaped noise, which
is highest at bin 5's third harmonic: over 200 model records from other
starting states (``make sine-spread``, model runs of commit cc2a7f7 at ss
and tt, characterised on the extracted int1) each transistor record's HD3, at
-4.5 dBFS and at -10.5 dBFS, lies within the model's 5 to 95% spread, while
its HD2 at -4.5 dBFS lies at the top of the spread at ss and tt, a second
harmonic of about -91 dBc that the model lacks (design notes, the floor at
each harmonic's place).

.. image:: power.png

Supply power of the whole modulator over the counted window of ``loop_dc``,
transistors with int1 extracted, from the same run.

Layout of the first integrator
------------------------------

The core of the first integrator (int1) is drawn: 62,249 um², 3,551 fF of
extracted wiring, clean in KLayout's and Magic's DRC and matched in netgen
(``signoff run signoff/int1.toml`` in the CI run of commit 3b63fe9).

.. image:: int1_layout.png

The plots are made by ``doc/plots.py`` from the run folders of ``signoff run
signoff/vestrim.toml`` (``python3 doc/plots.py build/signoff/vestrim doc``,
with matplotlib; sine.png with the folder of ``make sine-model`` as a third
argument, here the ss run of that bench) and the layout picture by
``layout/plot.py``.
