Design review
=============

The plan was reviewed twice before the circuits were built, each time from the
specification and the plan alone, by working concrete cases through it. No
circuit was simulated in either review. A third review read the first whole
circuit together with the plan for the corners, the layout, the model and the
trim logic. The tables below keep each finding,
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
