Trim logic
==========

The trim logic, trim_sar, is not built yet. This page holds the rules that it
must follow when it is, so that its testbench and the tester procedure are
written against them. Every rule below stands on the pending list until the
logic and its bench exist.

Operation
---------

trim_sar is synthesisable SystemVerilog on sky130_fd_sc_hd, clocked at
5.12 MHz from a clock aligned with the start of PH2, and drives TRIM[5:0] of
the modulator. A search starts with TRIM = 0, counts the ones of Y over 1,024
cycles and sets TRIM[5] = 0 when more than 512 are ones. It then tries the
magnitude bits from 16 down to 1. For TRIM[5] = 0 a bit is kept while at least
510 of 1,024 are ones, and for TRIM[5] = 1 while at most 514 are, so the search
rounds to the nearest code. Each step discards 16 cycles after the code changes
and counts 1,024, so a search takes 6,240 cycles (1.22 ms). TRIM changes only on
the clock edge that starts PH2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Use
   * - CLK
     - in
     - 5.12 MHz, rising edge at the start of PH2
   * - RESET_N
     - in
     - asynchronous reset, low active; clears TRIM, DONE and the state
   * - Y
     - in
     - bitstream of the modulator
   * - START
     - in
     - asynchronous level from the tester, passed through two flip-flops. A
       search begins only on a rising edge of the synchronised START while
       the logic is idle; holding START high does not start another search
   * - LOAD
     - in
     - asynchronous level, synchronised like START. On its rising edge while
       idle, TRIM takes CODE[5:0] without a search
   * - CODE[5:0]
     - in
     - stored trim code, sign in CODE[5], held stable while LOAD is high
   * - TRIM[5:0]
     - out
     - trim code to the DAC logic; held between searches and loads
   * - DONE
     - out
     - cleared when a START is accepted, set when the search ends or a LOAD
       completes

Rules that the testbench must check
-----------------------------------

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
