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
     - asynchronous level, a search starts on its rising edge while idle
   * - LOAD
     - in
     - asynchronous level, TRIM takes CODE on its rising edge while idle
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
is put back at every power-up with LOAD and CODE, never with a search.

Finding the code
~~~~~~~~~~~~~~~~

#. Power the part, start PH1, PH2, PH1D, PH2D and CLK, and hold RESET_N low
   for at least two CLK periods, then release it. TRIM is 0 and DONE is low.
#. Apply the calibration bridge and wait for the bias and both integrators to
   settle (10 us is more than the start-up time in the table below).
#. Raise START and keep it high until DONE has risen. START passes two
   flip-flops, so the search is accepted on the second or third rising edge
   of CLK after START rises. DONE can still be high from an earlier search or
   LOAD for those three clocks (0.59 us), so the tester must wait for DONE to
   fall and then to rise. Reading DONE earlier would return the old code.
#. A search takes 6,240 cycles of CLK (1.219 ms). Time out and reject the
   part when DONE has not fallen 4 clocks (0.78 us) after START rose, or has
   not risen 1.5 ms after it fell (6,240 cycles and 23% margin).
#. Read TRIM[5:0] and store it.
#. Check the result. With the code applied and the calibration bridge still
   in place, count the ones of Y over at least 16,384 cycles. The bitstream
   mean is then the residual offset, and it must be within ±1% FS. A code of
   magnitude 31 means that the bridge offset may lie beyond the range of
   ±25.8% FS, and such a part fails this check.

Restoring the code at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

#. Release RESET_N after at least two CLK periods low.
#. Drive CODE[5:0] with the stored code and raise LOAD. CODE must stay stable
   while LOAD is high.
#. TRIM takes CODE and DONE rises on the second or third rising edge of CLK
   after LOAD rises. Keep LOAD high until DONE is high; lower it after that.
   LOAD and START are acted on only at their rising edges while the logic is
   idle, so a level left high does nothing more.

.. image:: trim.png

The points use the weights that ``trim_weights`` measured on the extracted
int1 at tt in the CI run of commit 3fa9653; the line is the nominal k/120.

Electrical characteristics
--------------------------

Figures are from the CI run of commit 3fa9653 on a clean clone (``.ci/run``,
``signoff run signoff/vestrim.toml`` and ``signoff run signoff/int1.toml``).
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
   * - Peak SNDR in 20 kHz
     - ≥ 80 dB
     - 81.7 at -4.5 dBFS
     - 82.0 at -4.5 dBFS
     - 81.0 at -3.5 dBFS
     - model
   * - Bitstream mean error at +0.3 FS, code 0
     - ≤ 0.03 FS
     - 0.0047
     - 0.0031
     - 0.0047
     - ext.
   * - Model against transistors, 256-cycle mean
     - ≤ 0.02 FS
     - 0.0078
     - 0
     - 0.0078
     - model, ext.
   * - Residual offset after trim, bridge ±25% FS
     - ≤ 0.01 FS
     - 0.0056
     - 0.0056
     - 0.0061
     - model with trim_sar
   * - Trim code ±31 mean error
     - ≤ 0.03 FS
     - 0.0026 / 0.0042
     - tt only
     - tt only
     - ext.
   * - Largest trim bit error
     - ≤ 0.3 units
     - 0.029
     - 0.073
     - 0.072
     - ext.
   * - Supply power
     - ≤ 1 mW at tt
     - 0.387 mW
     - 0.329 mW
     - 0.492 mW
     - ext.
   * - First integrator DC gain, least over ±0.6 V
     - ≥ 60 dB
     - 69.0
     - 67.6 (65.6 worst of 30 samples)
     - 62.6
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
     - 18.29 / 0.0995 ns over the slow and fast corners, 5% derate
     -
     -
     - routed layout

Peak SNDR meets 80 dB at every corner, by 1.0 dB at ff. Runs whose block
parameters differed only from the fifth significant digit on (a change of
solver in characterisation decks) moved it by 0.1 to 0.5 dB, so the figure
carries about half a decibel of spread from the record itself (design
notes, section on the model's spread). The model's noise
at -4 dBFS is 31 to 39 uV without noise sources (32 uV for the ideal loop),
12 to 18 uV of kT/C, 15 to 24 uV of ota1 thermal noise and 15 to 18 uV of
ota1 flicker noise, against a budget of 29, 18, 14 and 8 uV; the flicker and
thermal lines are missed and recorded in the design notes, which also give
the runs.

.. image:: sndr.png

Peak SNDR against input amplitude at the three corners, from the model with
noise estimated from .noise and kT/C (``model`` bench, CI run of commit
3fa9653).

.. image:: spectrum.png

The spectrum is the model's bitstream at tt at -4.5 dBFS, 65,536 cycles with a
7-term Blackman-Harris window, from the same run.

.. image:: power.png

Supply power of the whole modulator over the counted window of ``loop_dc``,
transistors with int1 extracted, from the same run.

Layout of the first integrator
------------------------------

The core of the first integrator (int1) is drawn: 62,249 um², 3,541 fF of
extracted wiring, clean in KLayout's and Magic's DRC and matched in netgen
(``signoff run signoff/int1.toml`` in the CI run of commit 3fa9653).

.. image:: int1_layout.png

The plots are made by ``doc/plots.py`` from the run folders of ``signoff run
signoff/vestrim.toml`` (``python3 doc/plots.py build/signoff/vestrim doc``,
with matplotlib) and the layout picture by ``layout/plot.py``.
