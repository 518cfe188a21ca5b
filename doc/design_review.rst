Design review
=============

The plan was reviewed twice before the circuits were built, each time from the
specification and the plan alone, by working concrete cases through it. No
circuit was simulated in either review. A third review read the first whole
circuit together with the plan for the corners, the layout, the model and the
trim logic, and a fourth the signed-off circuit, with transistor sine records
on the extracted int1. The tables below keep each finding,
its failing case, its severity, the fix, and the test or run that covers it.
Where that test belongs to a part that is not built yet, the row says so and
the item stands on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The trim search kept a bit while more than 512 of 1,024 counts were
       ones, which truncates. A bridge offset of +21.10% FS ended at code 24
       and left 1.10% FS.
     - serious
     - Keep a bit while at least 510 ones are counted for a positive sign, or
       at most 514 for a negative one, so the search rounds.
     - ``trim_search`` over ±25% FS and ``trim_bench`` cases at +1.025%,
       +21.10% and -22.75% FS and at last counts of 511, 512 and 513. Not
       built yet: they come with the trim logic and the model.
   * - 2
     - At ss, -40 C, 1.62 V a 10/20 um transmission gate has 8 kOhm at 0.8 V
       and 80 kOhm at 0.9 V. With the old 0.7 V input common mode, Cs1
       sampled about 0.17 V of a 0.3 V input.
     - serious
     - Bootstrapped input switches, VREFP 1.3 V on PMOS, VREFN 0.1 V and VCM
       0.7 V on NMOS. Only switches that refresh small capacitors cross the
       0.75 to 1.15 V band.
     - The switch table of ``sizing/switches.py`` (recorded in the design
       notes), ``loop_dc`` at every corner and ``loop_trim``. The crossing
       runs at ss, -40 C are pending.
   * - 3
     - The PMOS input pairs could not be biased at ss, -40 C, 1.62 V with the
       inputs at 0.45 V, and a PMOS comparator preamplifier sat below
       threshold at 0.7 V.
     - serious
     - VCMI moves to 0.2 V. The comparator uses a dynamic preamplifier with an
       NMOS pair at VCMO = 0.8 V.
     - ``ota1_ac`` and ``ota2_ac`` print the tail's VDS minus VDSAT, held to
       50 mV at every corner by the rows ``ota1_tail`` and ``ota2_tail``.
       The comparator's tail is a clocked switch with no saturation margin to
       print, so its part of this finding is covered by ``comp_offset`` with
       30 samples at every corner.
   * - 4
     - The SNDR budget took 9 uV of quantisation noise where the loop gives
       24 to 30 uV, so peak SNDR was about 82 dB, and x1 left its swing at
       -3 dBFS.
     - serious
     - The budget uses the loop's own quantisation noise, FS is 1.2 V and a1
       is 1/6. Peak SNDR comes from an amplitude sweep with clipping on.
     - The ``sndr`` row at every corner (met after the resize of ota1, 80.7
       to 81.9 dB in the CI run of commit a6d86ae) and the ideal loop in ``tests/test_spectrum.py`` (85.2 dB at -6 dBFS) and in
       ``model.sweep`` with ``model/ideal.params`` (85.5 dB peak).
   * - 5
     - ota1 was budgeted at exactly the 60 dB that all 30 mismatch samples
       must meet, and its NMOS cascodes sat at the edge of saturation with
       the output at 0.4 V.
     - serious
     - ota1 is budgeted at 64 dB at ±0.6 V, and the output common mode moves
       to 0.8 V.
     - ``int1_gain`` with 30 samples at ss_n40C_1v62, printing each sample's
       least gain and where it falls.
   * - 6
     - ota1_ac measured the integrating phase only. In the sampling phase the
       feedback factor is about 0.9 with the Cs2 load, and a design with
       60 degrees in PH2 can have about 43 degrees there.
     - minor
     - ota1_ac also breaks the loop in the PH1 network.
     - ``ota1_ac.phase_margin_ph1_deg``, held to 60 degrees by the row
       ``ota1_pm_ph1`` at every corner.
   * - 7
     - The locked configuration is of kind models, under which no DRC, LVS or
       extraction runs, so a drawn int1 would be simulated but never checked.
     - minor
     - The drawn int1 gets a configuration of kind analog with its own locked
       limits.
     - ``signoff run signoff/int1.toml``: drc, lvs and pex items for int1.

Second review
-------------

A second reading of the plan and the specification found five more cases.
Each was checked with the shortest run that shows it, or by analysis where the
part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A stored trim code cannot be put back after power-up. Reset clears the
       trim logic, and START is the only way to change TRIM, but in the field
       the real bridge is connected, so a search would null the temperature
       signal itself.
     - serious
     - The trim logic gets LOAD and CODE[5:0], which set TRIM without a
       search (doc/trim_logic.rst).
     - Reset, load and hold cases in ``trim_bench`` (``logic_bench``).
   * - 2
     - Trim codes 0, +31 and -31 select no group or every group, so a swap of
       two trim bits, or a dead small group, passes ``dc_mean`` and
       ``trim_mean`` and leaves up to 3.3% FS after a search.
     - serious
     - ``trim_weights`` measures the charge of each trim bit alone, with both
       signs, on int1 at every corner. The planted fault that swaps the
       8-unit and 16-unit groups is caught there; ``trim_mean`` cannot see it,
       because both of its codes select both groups.
     - The row ``trim_weight`` (every bit within 0.3 units of nominal) and the
       fault ``swap_trim_groups``. ``trim_search`` feeds the weights measured
       at its corner to the model.
   * - 3
     - The model omits the offset of ota1. With the top plates reset to VCMI,
       the offset adds (Cs1 + Cdac1) Vos a cycle, twice Vos at the input, and
       12 mV of offset takes 2% FS of the 25.8% trim range.
     - serious
     - ota1's offset is budgeted at 9 mV at three sigma, which leaves 0.67% FS
       at a +25% bridge, and is measured with 30 mismatch samples.
     - The row ``ota1_offset`` at every corner, and ``trim_search`` with
       ota1's offset at plus and minus its three-sigma value.
   * - 4
     - START is not defined as a level or a pulse and is not synchronised. A
       tester that holds START until DONE would start a second search, and an
       asynchronous edge can reach the state flip-flops with two values.
     - serious
     - START passes through two flip-flops, a search starts only on its rising
       edge while idle, and DONE is cleared when START is accepted
       (doc/trim_logic.rst).
     - The START-held case of ``trim_bench`` (``logic_bench``).
   * - 5
     - Start-up was shown only for supply ramps of 0.1 and 10 us. A start-up
       that couples the supply edge through a capacitor injects 0.16 nA during
       a 10 ms ramp and can leave the bias off at ss, -40 C.
     - serious
     - The start-up senses the reference node and pulls the mirror at DC; it
       has no capacitor. With it held off, the zero-current state was shown to
       be stable in a run at ss, -40 C, 1.62 V.
     - ``bias_startup`` at a 10 ms ramp at every corner, held to the same
       20 uA by the row ``bias_start_current_slow``.

Third review
------------

The landed circuit was read as netlists and benches, its CI run was repeated
on a clean clone, and loop_dc was rerun at ss_n40C_1v62 with the summing nodes
saved. The plan for the corners, the drawn int1, the model and the trim logic
was then read against the built circuit. Each finding below was worked as a
concrete case; the runs named beside it are recorded in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - No bench broke either common-mode loop. ota1_ac and ota2_ac set cmc
       through a 1e12 ohm servo, so cmfb1 or cmfb2 with its OTA could ring
       in one switch state and no row would show it.
     - serious
     - ``cm1_ac`` and ``cm2_ac`` break each loop at cmc with voltage and
       current injection, the OTA in its integrator network and the
       switches held in the PH1 state and again in the PH2 state.
     - The project rows ``cm1_pm`` and ``cm2_pm`` (at least 60 degrees in
       both states) at every corner. No circuit change was needed.
   * - 2
     - ota1_ac, ota2_ac and ota1_offset took an ideal 10 uA, while the bias
       block's current moves over the corners with a mismatch sigma of
       about 9%.
     - minor
     - The block benches and the common-mode benches are fed from the bias
       cell.
     - The same benches; figures before and after in the design notes.
   * - 3
     - int1.spice held 1,920 copied unit lines of MIM and int2.spice 200,
       which cannot be reviewed by reading.
     - minor
     - One instance a capacitor group with ``m=k mult=k``, so that each
       group draws the mismatch of its own total.
     - ``loop_dc``, ``trim_weights`` and ``int1_gain`` at tt before and
       after: the same 256 bits and mean, worst trim bit 0.0124 and 0.0117
       units, the same least gain.
   * - 4
     - At ss, -40 C, 1.62 V the summing nodes of int1 jump by about 0.5 V
       differential at the start of PH2, one node goes below ground and the
       other near the pair's headroom, so the settling is slew-limited and
       signal dependent. Every row still holds.
     - minor
     - Recorded, to be carried into the model's settling term.
     - ``loop_dc`` prints the largest and median excursion, each node's
       extremes and the end-of-phase errors at every corner. The model
       carries slew-limited settling with the kick, and each
       characterisation writes its comparison with the step deck; the
       design notes bound what its remaining optimism costs the peak SNDR.
   * - 5
     - CI took about 130 CPU minutes on the schematic, and the drawn int1's
       checks, the model benches and more faults would take it near 300.
       ``signoff run -j 8`` on a 2-core machine shares two cores among
       eight runs, so a 560 s loop run passes its 40-minute time-out, which
       fails the check.
     - serious
     - The job count comes from ``nproc``, at most four; int1_gain is loaded by int2's
       sampling network alone, comp_offset bisects, and the loop benches
       run faster; every long bench's time-out is at least twice its
       measured CPU time.
     - ``.ci/run`` prints the summed CPU time of every CI run; each bench's
       time is in the design notes.
   * - 6
     - bootstrap, cmfb1 and ota1 carried ideal ``cwire_*`` capacitors, which
       LVS of the drawn int1 refuses, while deleting them would strip the
       wire loads from the benches that simulate those cells alone.
     - serious
     - Every cell inside the drawn int1 lost its wire loads; ota1_ac,
       cm1_ac and ota1_offset put them back by flat name.
     - ``signoff run signoff/int1.toml``, item lvs.
   * - 7
     - A planted layout fault of a clock wire across a summing node cannot
       be caught: the summing nodes are virtual grounds in both phases, so
       the charge injected at one edge is taken back at the next. A bench
       under a layout fault can also reach only nets labelled in int1's top
       cell.
     - serious
     - The planted fault brings the 16-unit groups' feeds under their
       top-plate spines, which adds to the groups' weights. sum_p, sum_n,
       top_p, top_n, bottom_p, bottom_n and cmc are labelled in the top cell.
     - The fault ``dac16_under_top_spines`` on ``trim_weight`` with the
       extracted int1.
   * - 8
     - START passes two flip-flops, so DONE stays high from an earlier search
       or LOAD for up to three clocks after START rises, and a tester that
       polls DONE at once reads the old code.
     - serious
     - The tester procedure waits for DONE to fall and then rise, within
       6,240 cycles plus the synchroniser's delay.
     - The START-after-LOAD case of ``trim_bench`` (``logic_bench``), and
       the tester procedure of the datasheet.

Fourth review
-------------

The signed-off circuit was read as netlists, benches, model, logic and
documents; the README's commands were run as a new user would; the tester
procedure was run against the RTL; and a sine was run through the transistor
loop on the extracted int1 at tt and ss beside the model. The runs named
beside each finding are recorded in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - ``int1_gain`` counted a step only if its midpoint lay within ±0.6 V,
       so the step across +0.6 V was dropped and nothing between +0.56 and
       +0.60 V was measured, where the gain falls fastest.
     - serious
     - Every step that overlaps ±0.6 V counts; a record whose counted steps
       do not reach both ends is refused. The corrected reading found 59.57
       dB at ff on the circuit before the mend of commit a347047; the mended
       drawing gives 60.90 dB.
     - ``tests/test_int1_gain.py`` (a weak step across +0.6 V, short
       records); ``int1_gain`` at every corner, its 30 samples at ss, ``make
       crossings`` (design notes, gain of the first integrator).
   * - 18
     - ``bias_start_current`` passes at 20 uA while the bias runs at 186 to
       211 uA, so a start-up device that never let go would pass.
     - minor
     - ``bias_startup`` prints the start-up device's gate; the project row
       ``bias_start_release`` holds it at 300 mV at most.
     - ``bias_startup`` at every corner and at ramps of 0.1 us, 10 us and 10
       ms.
   * - 19
     - Every non-zero trim code read about -0.05 units at ff.
     - minor
     - Cause: int1's cmc started at the switch junctions' gmin, so the common
       mode was still rising through the code-0 block at ff. The bench holds
       cmc at the replica's vbref for the first nanosecond; cause recorded in
       the design notes and the deck.
     - ``trim_weights`` at every corner.
   * - 20
     - START held high through the release of RESET_N counted as an edge, and
       START won over LOAD in the same clock, so a part could run a search on
       the real bridge.
     - serious
     - A level held through reset is no edge: the synchronisers are set by
       reset and an edge counts only after a low level is seen. LOAD wins
       when both rise in one clock.
     - ``trim_bench`` cases: START high through reset then LOAD, START and
       LOAD together (design notes of the trim logic).
   * - 21
     - START or LOAD raised in the last clocks of a search was acted on after
       it ended, replacing the code just found.
     - serious
     - The synchronisers are held while a search runs, so every edge that
       arrives during a search, including one still in the synchroniser when
       it ends, is dropped.
     - ``trim_bench`` cases: START and LOAD raised one, two and three clocks
       before the end.
   * - 22
     - The datasheet's search procedure waited for a fall of DONE that never
       comes after reset, and its restore timing was wrong right after reset.
     - moderate
     - The procedures are written against the RTL, each wait bounded and
       started from a defined state.
     - ``tb/trim_procedure.sv``, which follows the datasheet's steps, run
       within ``trim_bench``.
   * - 23
     - The datasheet gave the input as ±0.6 V differential (-6 dBFS) but
       quoted peak SNDR at -4.5 and -3.5 dBFS, outside that range.
     - moderate
     - The datasheet states the range over which the loop stays stable, where
       the peak is measured, and SNDR at -6 dBFS beside the peak.
     - The model bench's sweep in the last CI run; the datasheet's table.
   * - 24
     - ``make sim`` failed on a fresh clone (no layout) and printed nothing
       for minutes; the README had no set-up.
     - serious
     - ``sim`` depends on ``layout`` and prints its stage and CPU time every
       30 s; the README gives the set-up and the run time.
     - A fresh clone and the README's commands in order.
   * - 25
     - Design-notes figures from before ota1's resize did not name their run;
       the plots' limit lines had no legend and power.png drew the typical-
       only 1 mW limit at every corner.
     - minor
     - The four sections name their runs and the current figures' place;
       ``doc/plots.py`` draws legends and the 1 mW line at tt only.
     - Reading against the last CI run; the plots of that run.
   * - 26
     - A command bench's netlist holds only its own ``cell`` list, so a drawn
       int2 left out would be read from its schematic with no error.
     - serious
     - Every command bench lists every block; the characteriser refuses a
       netlist that lacks a drawn cell.
     - ``tests/test_characterise.py``; a count of int1's extracted capacitors
       in each run's ``cells.spice``. The grep for the extracted int2 comes
       with the drawn int2, a part not built yet (``signoff/pending``).
   * - 27
     - The model's int2 terms come from ota2 alone on its schematic, so a
       drawn int2 that settles slowly or loses gain at its swing ends would
       leave sndr unchanged.
     - serious
     - int2's leakage from an int2_gain staircase on the drawn int2, its
       settling from a step deck of int2 itself.
     - Comes with the drawn int2, not built yet; it stands in
       ``signoff/pending``.
   * - 28
     - CI took 171 to 202 CPU minutes, and drawing int2 and the comparator
       adds 7 to 24.
     - serious
     - model_match merged into ``loop_dc``, 16 discarded cycles from a nearer
       start, ``trim_weights`` on int2's sampling network, a 1 ns bound in
       the comparator's delay run. A held-phase sweep for ``int1_gain`` was
       compared with the staircase and disagrees at ss by up to 6.8 dB, so
       the staircase stays.
     - The clean-clone CI run recorded in the design notes (CI time for a
       two-core machine).
   * - 29
     - In the merged ``loop_dc`` a refusal of the characterisation would void
       dc_mean and power after the transistor loop, and ``make sim`` would
       need Icarus.
     - moderate
     - ``loop_dc`` runs the model side first; ``make sim`` runs
       ``loop_trim``, a plain deck. dc_mean and power still fail with any
       failure of the characterisation, as the design notes say.
     - ``loop_dc``'s order in ``model/loop_dc.py``; ``make sim`` on a fresh
       clone.
   * - 30
     - At ss the transistor sine record's second harmonic stood about 10 dB
       above the model's.
     - serious
     - Cause: the 1-, 2- and 4-unit groups' vcm switches left their bottom
       plates 0.2 V off vcm at ss on the extraction, an inter-symbol term;
       widened to 1.2 um. The settling term's tau now comes from the steps'
       tails. ``loop_dc`` compares the model's int1 with the transistor's
       cycle by cycle, held by the row ``model_follow``.
     - ``make sine`` records of the mended circuit beside the model (design
       notes, the slow corner on transistors): at ss, -4.5 dBFS HD2 -88.9
       dBc against the model's -93.3, SNDR 83.8 against 83.9 dB. Against
       the model's record from 200 starting states (``make sine-spread``,
       finding 32) every record's HD3 lies within the 5 to 95% spread; HD2
       at -4.5 dBFS lies at its top at ss and tt, about -91 dBc that the
       model lacks, in ``signoff/pending``. ``model_follow`` in CI.
   * - 31
     - The transistor loop carried 5.0e-4 FS of offset at ss that the model
       lacked.
     - minor
     - It was the bottom-plate term of finding 30 and fell to about 7e-5 FS
       with the mend. One attempt to characterise a systematic offset for the
       model read the wrong size and was not adopted; the remainder stands in
       ``signoff/pending``.
     - ``loop_dc``'s ``follow_step_mean_mv`` and ``model_diff_fs``; the sine
       records' DC.
   * - 32
     - Found after the review, in the design notes: the sine records'
       harmonics were read against the floor row plus 4.8 dB for three
       bins, which the row already held, and against a band mean, though
       bin 5's third harmonic lies where the shaped noise is highest; so the
       noise in those bins at ss, -10.5 dBFS was taken for a third harmonic
       that the model lacked.
     - minor
     - The notes are corrected, and each record's figures are ranked in the
       model's record from 200 starting states (``model/sine_spread.py``),
       whose mean spectrum also tells a harmonic from noise.
     - ``make sine-spread`` at ss and tt (design notes, the floor at each
       harmonic's place); ``tests/test_sine.py``, the spread's cases.
