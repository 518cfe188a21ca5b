Trim logic
==========

trim_sar (rtl/trim_sar.sv) runs the sign-then-magnitude search of the trim
code and holds the code between searches. It is one clock domain on CLK with
41 flip-flops, all cleared by an asynchronous reset.

Operation
---------

RESET_N clears every register at once. Its release passes two flip-flops, so
every register leaves reset on the same clock edge. START and LOAD each pass
two flip-flops, and a third flop holds the previous synchronised level to find
its rising edge. The edge is acted on only while the logic is idle. START
raised between two edges is therefore taken on the third rising edge of CLK,
and START raised at an edge on the second or third.

An accepted START sets TRIM to 0, clears DONE and starts step 0. Each step is
1,040 cycles. The first 16 are discarded and the ones of Y are counted over the
next 1,024. At the last cycle of a step the decision is taken and the next
trial code is set on the same edge:

.. list-table::
   :header-rows: 1

   * - Step
     - Code during the step
     - Decision at the end
   * - 0
     - 0
     - TRIM[5] = 0 when more than 512 are ones, then trial bit 16
   * - 1 to 5
     - kept bits plus the bit under trial (16, 8, 4, 2, 1)
     - the bit stays when at least 510 are ones (TRIM[5] = 0) or at most 514
       (TRIM[5] = 1), then the next lower bit is tried

DONE rises on the edge that ends step 5, 6,240 cycles after the accepted edge,
and the logic is idle again. A LOAD edge while idle copies CODE to TRIM and
sets DONE on the same edge. START and LOAD edges during a search are consumed
by the edge flop and have no effect, so a level still high when the search ends
starts nothing. When both rise in the same cycle while idle, START wins. A
START already high when reset is released counts as a rising edge, because
the synchroniser leaves reset at 0.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Use
   * - CLK
     - in
     - 5.12 MHz, rising edge at the start of PH2; TRIM and DONE change on it
   * - RESET_N
     - in
     - asynchronous, low active; TRIM = 0, DONE low, idle
   * - Y
     - in
     - bitstream, sampled on every rising edge of CLK during a search
   * - START
     - in
     - asynchronous level; its synchronised rising edge starts a search while idle
   * - LOAD
     - in
     - asynchronous level; its synchronised rising edge copies CODE to TRIM while idle
   * - CODE[5:0]
     - in
     - stored code, stable while LOAD is high
   * - TRIM[5:0]
     - out
     - trim code, TRIM[5] the sign
   * - DONE
     - out
     - low from an accepted START to the end of the search, high after a LOAD

Synthesis with Yosys maps it to 208 cells and 2,161 um2 (the flow's
1_2_yosys stage). The routed block has 245 logic cells and 2,601 um2, of which
28 are hold delay cells and 5 are clock buffers.

Rules that the testbench checks
-------------------------------

* After reset, TRIM is 0 and DONE is low, and nothing is unknown.
* A LOAD puts a stored code back after power-up without a search, because in
  the field the real bridge is connected and a search would null the
  temperature signal itself. A part whose search found code +30 for a +25%
  bridge offset is reset, loaded with +30, and must then hold TRIM = +30.
* START held high from before a search until after DONE starts exactly one
  search, and DONE stays high with TRIM at the found code until the next
  rising edge of START.
* START and LOAD that change at a clock edge reach the state through the
  two-flop synchronisers only.

Self-checking bench
-------------------

tb/trim_bench.sv runs trim_sar against vestrim_model with model/ideal.params.
The model's y reaches Y 112.7 ns after CLK (15 ns after PH1 rises), and TRIM
reaches the model 2 ns after CLK. For every search the bench counts the ones of
Y in each window itself, applies the rule to the code that was applied in that
window, and checks TRIM on every cycle of every step, DONE low for all 6,240
cycles and high after them, and the final code. Searches with the model also
check the residual u - t against 1% FS, with t = s k/120. Each failed check
prints one line that names it, and the bench ends with ``failures = N``.

Command, from the project's root::

    signoff sim signoff/vestrim.toml trim_bench -j 1

Result: 422 checks, ``failures = 0``, in 7.7 s of CPU time (``bash tb/run.sh
trim_bench``, the command that the bench runs, with the ideal parameters). The
figures of the CI run are in the README.

.. list-table:: Searches with the model, ideal loop
   :header-rows: 1

   * - Bridge offset (FS)
     - Counts, steps 0 to 5
     - Code
     - u - t (FS)
   * - +0.01025
     - 517 449 483 501 508 513
     - +1
     - +0.00192
   * - +0.21100
     - 620 551 517 501 509 513
     - +25
     - +0.00267
   * - -0.22750
     - 396 463 498 515 506 510
     - -27
     - -0.00250
   * - +0.25000
     - 640 572 537 521 512 508
     - +30
     - 0
   * - -0.25000
     - 384 452 487 503 512 516
     - -30
     - 0
   * - +0.09167 (11/120)
     - 559 491 525 507 516 512
     - +11
     - 0
   * - 0
     - 512 580 547 529 520 516
     - -0
     - 0
   * - -0.01025
     - 507 575 541 523 516 511
     - -1
     - -0.00192
   * - +0.04400
     - 535 466 501 518 509 514
     - +5
     - +0.00233
   * - -0.06250
     - 480 548 515 497 505 510
     - -7
     - -0.00417
   * - +0.13530
     - 581 513 479 495 504 509
     - +16
     - +0.00197
   * - -0.15200
     - 434 503 536 520 512 515
     - -18
     - -0.00200
   * - +0.17920
     - 603 535 501 519 510 505
     - +22
     - -0.00413
   * - -0.20300
     - 408 476 510 527 519 515
     - -24
     - -0.00300
   * - +0.24360
     - 637 569 534 518 509 513
     - +29
     - +0.00193
   * - -0.24490
     - 387 454 489 506 515 511
     - -29
     - -0.00323

At +21.10% FS the last count is 513 here, where the review's hand run of the
ideal loop reached 512. The count of a window depends on the loop state at its
start, so the exact counts come from a pattern in place of the model. In those
cases Y is 1 in every discarded cycle, so a counter that took them would be
seen, and the window holds the given number of ones.

.. list-table:: Pattern cases
   :header-rows: 1

   * - Case
     - Counts, steps 0 to 5
     - Expected and found
   * - last count 511, 512, 513, positive
     - 600 500 530 520 505 then 511, 512, 513
     - +13 (truncating gives +12 for 511 and 512)
   * - last count 511, 512, 513, negative
     - 400 530 500 505 520 then 511, 512, 513
     - -13 (truncating gives -12 for 512 and 513)
   * - sign count 512
     - 512 600 600 600 600 600
     - -0
   * - sign count 513
     - 513 600 600 600 600 600
     - +31
   * - counts 510 and 509, positive
     - 600 510 509 600 600 600
     - +23
   * - counts 514 and 515, negative
     - 400 514 515 400 400 400
     - -23
   * - all ones, all zeros
     - 1024 each, 0 each
     - +31, -31

.. list-table:: Sequence cases
   :header-rows: 1

   * - Case
     - What is checked
     - Result
   * - reset
     - TRIM = 0 and DONE low before the first clock and with the clock running;
       two search lengths idle after release; reset inside a search clears
       TRIM and DONE before the next edge and the search does not resume;
       reset after a LOAD of +9 clears it
     - passed
   * - START held
     - START high from before the search to 3,120 cycles after DONE: one
       search, TRIM at the found code (+17) and DONE high throughout
     - passed
   * - START and LOAD in a search
     - START dropped and raised and LOAD raised during the search: the search
       runs on unchanged (-7), and no load or search follows it
     - passed
   * - LOAD of +30
     - after reset, TRIM and DONE unchanged for two edges, TRIM = +30 and DONE
       high at the third, held for 4,160 cycles with LOAD high and the model
       at +25% FS
     - passed
   * - START after LOAD
     - DONE high from the LOAD falls at the third edge after START, stays low
       for 6,240 cycles and rises after them (+30); LOAD still high reloads
       nothing
     - passed
   * - START at a clock edge
     - START changed in the time step of a CLK edge: DONE falls at the second
       or third edge after it, never the first, and the search follows (-14)
     - passed
   * - LOAD at a clock edge
     - TRIM takes -17 with DONE at the second or third edge, TRIM is 0 or -17
       at every edge
     - passed
   * - START and LOAD together
     - after a LOAD of +9, LOAD raised with CODE = -22 and START a quarter
       period later in the same cycle: DONE falls at the third edge, one search
       follows (+22), TRIM never takes -22, and no load or search follows with
       both held high for 2,080 cycles
     - passed
   * - START through reset
     - START raised while RESET_N is low and held high to 2,080 cycles after
       DONE: the search is taken at the fifth edge after release (-24), DONE
       rises once after 6,240 cycles and stays high
     - passed

The bench was also run against six changed copies of the RTL (one-flop
synchroniser, 15 discarded cycles, a START level in place of its edge, LOAD
acted on during a search, sign taken at 512, DONE a step early). Each gave
between 3 and 219 failures.

Reset test
----------

tb/trim_reset.sv starts with every input unknown, CLK too. RESET_N goes low
with CLK still unknown, then the clock starts with START, LOAD, Y and CODE
unknown. START and LOAD become 0 before release, while Y and CODE stay unknown
through 1,000 idle cycles. CODE is known only while LOAD is high, and Y only
during a search. A second reset is applied inside a search with Y and START
unknown. All seven output bits are checked for x and z at 25 points. The test
runs on the RTL and on a Yosys netlist mapped to sky130_fd_sc_hd, simulated
with the kit's cell models (FUNCTIONAL, 1 ns unit delay), and prints the sum.

Command::

    signoff sim signoff/vestrim.toml trim_reset -j 1

Result: ``unknown_outputs = 0`` (RTL 0, gates 0). CPU time: 2 s. With the
clear of TRIM removed from the reset branch the RTL run gives 60.

Search harness
--------------

tb/trim_search_tb.sv serves the trim_search bench::

    iverilog -g2012 -o trim_search.vvp -s trim_search_tb tb/trim_search_tb.sv rtl/trim_sar.sv model/vestrim_model.sv
    vvp -n trim_search.vvp +params=FILE +cases=FILE

Each line of the case file holds a bridge offset in FS and an ota1 offset in V;
blank lines are skipped. For each case the logic and the model are reset,
model.ota1_offset_v and u are set, a LOAD of 0 raises DONE so that its fall can
be seen, and START is raised. DONE must fall within 8 cycles and rise within
6,248 after that. After 16 more cycles the model's y is counted over 16,384
cycles, and the harness prints ``case BRIDGE OFFSET_V CODE RESIDUAL_FS`` with
the code as a signed integer and the bitstream mean as the residual. A time-out
is printed and the run ends with a non-zero exit. A case file that cannot be
opened, holds a line that is not two numbers, or holds no case ends it the
same way. Four cases with model/ideal.params took 5 s, and ``0.2110 0.003``
gave code +25 and a residual of -0.00232.

Flow
----

flow/run.sh runs the stock ORFS flow (config.mk, trim_sar.sdc) from a folder of
its own, under $SIGNOFF_DIR or build/trim_flow. The flow repairs at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with a hold margin of 0.1 ns.
The routed design is then timed in one OpenROAD session for each corner, slow
with the max and fast with the min OpenRCX rules, with the SDC's 5% early and
late derates on cells and nets and recovery and removal checks on.

.. list-table:: Constraints
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - CLK
     - 195.3125 ns, 0.2 ns uncertainty
     - 5.12 MHz
   * - Y
     - input delay 95 to 115 ns
     - Y leaves the comparator latch 0 to 15 ns after PH1 rises, 97.7 ns after CLK
   * - TRIM, DONE
     - output delay 0 to 100 ns, 20 fF and 50 fF
     - TRIM must settle before the next PH1 with time for the DAC decode
   * - RESET_N, START, LOAD, CODE
     - 20 ns max delay, no hold check
     - tester levels into synchronisers; CODE is taken two clocks after LOAD

Command::

    signoff sim signoff/vestrim.toml trim_flow -j 1

.. list-table:: Figures from the routed layout
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - setup slack
     - 18.294 ns (CODE to TRIM, 20 ns bound)
     - 19.487 ns
   * - setup slack, clocked paths
     - 73.0 ns
     - 78.1 ns
   * - hold slack
     - 0.769 ns
     - 0.0995 ns (ones[9] to itself)
   * - detailed-route violations
     - 0
     -
   * - antenna nets
     - 0
     -

The script prints ``setup_slack_ns = 18.2941``, ``hold_slack_ns = 0.0995`` and
``route_violations = 0``. The die is 82.6 by 82.6 um at 35% core utilisation.
CPU time: 2.0 min (110 s user, 12 s system, 2.0 min wall), most of it the
router's pin access, done twice (25 s and 24 s).

Fault
-----

tests/faults/trim_sar_truncate.patch keeps a magnitude bit while more than 512
are ones (fewer than 512 for TRIM[5] = 1). In a copy of the project with the
patch applied::

    signoff sim signoff/vestrim.toml trim_bench -j 1

gives ``failures = 22`` with ``bash tb/run.sh trim_bench`` in the patched copy
(row logic_bench missed) against 0 without it. The misses are the pattern
cases with last counts 511 and 512 (positive) and 512 and 513 (negative), both
threshold cases, and the model searches at +25%, -25%, 11/120, -15.20%,
+17.92%, START held, START after LOAD, START and LOAD together (step 5 holds
+23) and START through reset (step 3 holds -28). The residual
check alone catches one of them (-15.20% gives -0.01033 FS), which matches the
review's estimate that about 1% of offsets fail under truncation.
