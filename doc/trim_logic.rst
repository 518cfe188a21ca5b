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

The three flops of each pin are set by reset and held high through a search.
An edge therefore counts only after the pin has been sampled low, on a clock
edge after the release of reset or after the edge that ends the search. A pin
held high through the release of reset is no edge, and neither is a START or
LOAD raised during a search, including one that is still in the synchroniser
when the search ends.

.. list-table:: Edges that are taken
   :header-rows: 1

   * - Situation
     - START or LOAD is taken when it is
   * - after reset
     - low at a rising edge of CLK from the third after RESET_N rises (the
       fourth when the release falls on an edge), then high
   * - after a search
     - low at a rising edge of CLK after the one on which DONE rose, then high
   * - otherwise, while idle
     - low at a rising edge of CLK, then high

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
sets DONE on the same edge. When START and LOAD rise in the same cycle while
idle, LOAD is taken and the START edge is dropped. In the field the stored
code is put back with LOAD and a search on the real bridge would null the
temperature signal, so LOAD is the safe choice.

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
     - asynchronous level, held low in the field; its synchronised rising edge
       starts a search while idle
   * - LOAD
     - in
     - asynchronous level; its synchronised rising edge copies CODE to TRIM
       while idle, and wins over START in the same cycle
   * - CODE[5:0]
     - in
     - stored code, stable while LOAD is high
   * - TRIM[5:0]
     - out
     - trim code, TRIM[5] the sign
   * - DONE
     - out
     - low from an accepted START to the end of the search, high after a LOAD

Synthesis with Yosys maps it to 213 cells and 2,195 um2 (the flow's
1_2_yosys stage). The routed block has 243 logic cells and 2,564 um2, of which
4 are hold buffers and 5 are clock buffers.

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
* START or LOAD held high through the release of reset starts no search and
  loads nothing, and a later edge is still taken. A part whose START pin sits
  high at power-up therefore keeps the code that LOAD puts back.
* When START and LOAD rise in the same cycle, TRIM takes CODE and no search
  follows.
* START or LOAD raised within the last three clocks of a search (2.5, 1.5
  and 0.5 clocks before the edge that ends it), or half a clock after that
  edge, is dropped. Raised one and a half clocks after it, it is taken.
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

The bench's command, ``tb/run.sh trim_bench``, runs this testbench and then
the procedure testbench below, and prints the failures of both as one
``failures = N``. Command, from the project's root::

    signoff sim signoff/vestrim.toml trim_bench -j 1 --out DIR

Result: 547 checks in tb/trim_bench.sv and 48 in tb/trim_procedure.sv,
``failures = 0``. Both together took 16.8 s of CPU time, and the former
bench (422 checks) took 8.4 s beside them on the same machine, a ratio of 2.0.
The machine was loaded (load average about 8 on 8 cores), so both times are
high. The figures of the CI run are in the README.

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
       period later in the same cycle: +9 is kept for two edges, TRIM = -22
       and DONE high at the third, and no search follows with both held high
       for 7,280 cycles. Both raised at once after reset with CODE = +5 give
       the same with +5.
     - passed
   * - START through reset
     - START raised while RESET_N is low and held high: TRIM = 0 and DONE low
       for 7,280 cycles after the release, then a LOAD of +9 taken at the third
       edge and held for 2,080 cycles with START still high. START lowered and
       raised again then starts a search (-24).
     - passed
   * - LOAD through reset
     - LOAD raised while RESET_N is low and held high: nothing is loaded for
       2,080 cycles, and +30 is taken once LOAD is lowered and raised again
     - passed
   * - late edges
     - a search with the model at +13.7% FS (+17), START lowered in step 2 and
       START or LOAD raised on the falling edge of CLK 2.5, 1.5 and 0.5 clocks
       before the edge that ends the search and 0.5 clocks after it: TRIM stays
       +17 with DONE high for 2,080 cycles. Raised 1.5 clocks after that edge,
       START starts a second search (+17) and LOAD gives -22 at the third edge
     - passed

The bench was run with both testbenches against eight changed copies of the
RTL. Each was caught:

.. list-table:: Changed copies of the RTL
   :header-rows: 1

   * - Change
     - Failures (trim_bench + trim_procedure)
   * - one-flop synchroniser
     - 261 + 8
   * - 15 discarded cycles
     - 313 + 4
   * - a START level in place of its edge
     - 415 + 28
   * - synchronisers cleared by reset, the former RTL
     - 2 + 0
   * - synchronisers not held during a search, the former RTL
     - 6 + 0
   * - START wins over LOAD, the former RTL
     - 4 + 0
   * - sign taken at 512
     - 3 + 0
   * - DONE a step early
     - 67 + 8

The former RTL itself, with all three of those faults, gives 12 failures in
tb/trim_bench.sv and none in tb/trim_procedure.sv, because the procedures keep
clear of the cases it got wrong.

Procedure testbench
-------------------

tb/trim_procedure.sv follows the two procedures of the datasheet's tester
procedure section step by step, with trim_sar and vestrim_model
(model/ideal.params) in the loop. The tester drives RESET_N, START, LOAD and
CODE and times its waits in microseconds from its own start, which falls at a
different phase of CLK in every case. It reads DONE and TRIM and counts the
ones of Y on rising edges of CLK, as the datasheet says. Each check names the
procedure, the case and the step (for example ``finding at +0.2110 FS, step
6: DONE high within 1,250 us``). Besides the tester's own limits, the bench
checks the times that the datasheet states, 6,242 to 6,243 T from START to
DONE and 2 to 3 T from LOAD to DONE.

For each of four bridge offsets the code is found, and then restored after a
new reset with the same bridge. After the restore the bench counts 16,384
cycles more, in which TRIM and DONE must hold (so no search runs) and the
residual must stay within 1% FS.

.. list-table:: Procedures with the model, ideal loop
   :header-rows: 1

   * - Bridge offset (FS)
     - Code found
     - Ones in 16,384, finding step 8
     - Ones in 16,384 after restoring
   * - +0.2110
     - +25
     - 8,214
     - 8,214
   * - -0.2275
     - -27
     - 8,171
     - 8,171
   * - +0.0440
     - +5
     - 8,211
     - 8,211
   * - -0.0625
     - -7
     - 8,158
     - 8,157

With LOAD raised 0.2 us after the release of reset in place of the 1 us of
restoring step 2, every restore times out at step 5 and the bench reports 16
failures, which is the case that step 2 guards against.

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

    signoff sim signoff/vestrim.toml trim_flow -j 1 --out DIR

.. list-table:: Figures from the routed layout
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - setup slack
     - 18.330 ns (CODE to TRIM, 20 ns bound)
     - 19.537 ns
   * - setup slack, clocked paths
     - 73.1 ns
     - 78.1 ns
   * - hold slack
     - 0.779 ns (ones[9] to itself)
     - 0.0952 ns (TRIM[3] to itself)
   * - detailed-route violations
     - 0
     -
   * - antenna nets
     - 0
     -

The script prints ``setup_slack_ns = 18.3300``, ``hold_slack_ns = 0.0952`` and
``route_violations = 0`` (``flow/run.sh DIR``, the bench's command, on the RTL
with the synchronisers held through reset and search). The die is 83.2 by
83.2 um at 35% core utilisation. CPU time: 2.4 min (129 s user, 13 s system,
2.4 min wall on a shared machine), most of it in global and detailed routing
(40 s and 46 s).

Fault
-----

tests/faults/trim_sar_truncate.patch keeps a magnitude bit while more than 512
are ones (fewer than 512 for TRIM[5] = 1). In a copy of the project with the
patch applied::

    signoff sim signoff/vestrim.toml trim_bench -j 1

gives ``failures = 34`` with ``bash tb/run.sh trim_bench`` in the patched copy
(row logic_bench missed) against 0 without it, 32 in tb/trim_bench.sv and 2 in
tb/trim_procedure.sv. The misses are the pattern cases with last counts 511
and 512 (positive) and 512 and 513 (negative), both threshold cases, and the
pattern cases with counts 510 and 509 and 514 and 515. Among the searches with
the model, those at +25%, -25%, 11/120, -15.20% and +17.92% miss, as do START
held, START after LOAD, START through reset (step 3 holds -28) and the ten
late-edge cases at +13.7% (+16 in place of +17). The procedure testbench finds
-26 in place of -27 at -22.75%, whose residual then fails step 8 (8,104 ones)
and the check after the restore (8,103). The residual check of the sequence
bench alone catches one of its cases (-15.20% gives -0.01033 FS), which
matches the review's estimate that about 1% of offsets fail under truncation.
