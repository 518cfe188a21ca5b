# Vestrim

Vestrim is a trimmed thermistor-bridge digitiser for the laser temperature loop
of an optical transceiver. It is a second-order, 1-bit, switched-capacitor
delta-sigma modulator on SKY130, built from nfet_01v8, pfet_01v8 and
cap_mim_m3_1 alone. It is clocked at 5.12 MHz with an OSR of 128 for a 20 kHz
band, and runs from 1.62 to 1.98 V and from -40 to 85 C. Full scale is the
differential reference VREFP - VREFN = 1.2 V, so the bitstream mean spans -1
to +1.

The bridge offset is cancelled inside the first integrator. During PH1 a
code-selected part of the feedback DAC's 120 units is tied to the opposite
reference instead of the common mode, so each selected unit moves a full
reference step in PH2. The extra charge is the same every cycle, adds no
capacitance and no kT/C noise, and needs no third input branch. The code is a
sign and five magnitude bits steering groups of 1, 2, 4, 8 and 16 units,
±25.8% of full scale in steps of 0.83%. With TRIM[5] = 0 the bitstream mean
is the input less k/120.

```
 bridge ─5 kΩ─► INP/INN ─► int1 ─► int2 ─► comparator ─► Y
                            ▲ Cs1 + Cdac1 (120 + 120 units)    │
                            │ TRIM[5:0] selects trim groups    │
                            └──── Y: 1-bit DAC of both ────────┘
 bias ─► ota1 (int1), ota2 (int2)     phases PH1 PH1D PH2 PH2D
```

| Block | File | Contents |
|---|---|---|
| vestrim | spice/vestrim.spice | top level |
| int1 | spice/int1.spice, layout/ | the drawn core: ota1, cmfb1, bootstrapped input switches, top-plate, bottom-plate and DAC group switches, Cs1 and Cdac1 of 120 units a side, Ci1 of 720 units a side (5.76 pF); its switch gates are ports |
| int1_drive | spice/int1_drive.spice | phase buffers and the DAC and trim decode of int1, schematic |
| int2 | spice/int2.spice | ota2, cmfb2, Cs2 = 30, Ci2 = 60 and Cdac2 = 10 units a side, phase buffers, DAC logic |
| comparator | spice/comparator.spice | dynamic preamplifier, regenerative latch, static output latch |
| bias | spice/bias.spice | self-biased MOS reference with a start-up that works at DC, 10 uA to ota1 and 5 uA to ota2 |
| shared cells | spice/bootstrap.spice, dac_logic.spice, phase_buffer.spice, inv_*.spice, nand2_1.spice, aoi22_1.spice | bootstrapped switch, trim and DAC control, phase drivers, static gates |

int1 is drawn by `layout/int1.py` (`make layout`, into build/layout/int1.gds,
with gdstk) from its capacitor arrays (`layout/arrays.py`) and its active part
(`layout/active.py`). The Cs1 and Cdac1 array places each trim group and the
fixed group about its centre with P and N rows interleaved, Ci1 interleaves
both sides in its own block, both arrays have a ring of dummy units on vss,
and the top plates are wired on met4 and met5, which no clock, reference or
bottom-plate wire crosses. `signoff/int1.toml` checks it alone (DRC in KLayout
and Magic, LVS in netgen, extraction and int1_gain on the extracted netlist at
three corners), and in `signoff/vestrim.toml` every bench that instantiates
int1 simulates its extraction.

![int1 layout](doc/int1_layout.png)

The picture is made by `layout/plot.py` from the GDS (`python3 layout/plot.py
build/layout/int1.gds doc/int1_layout.png`). From the left: the Ci1 array
above cmfb1 and ota1, the Cs1 and Cdac1 array above the top-plate switches,
the bootstrapped switches and the DAC group switches, and int1's pins along
the bottom edge.

The datasheet, with the pins, the electrical table over the corners, the
plots and the tester procedure, is [doc/datasheet.rst](doc/datasheet.rst).
The trim logic is described in [doc/trim_logic.rst](doc/trim_logic.rst).

The sizing tables (gm/ID, switch on-resistance, gate delay) come from
`sizing/` (`make tables`, into `build/sizing/`), and every device size in
`spice/` cites them. The design notes (doc/design_notes.rst) and the design
review (doc/design_review.rst) keep what was learned and what was checked.

## Results

The figures below come from `signoff run` on both configurations in the CI
run of commit 3b63fe9 on a clean clone (`.ci/run` with an empty HOME:
report.json, spec/values.csv and the run folders under build/signoff/int1/ and
build/signoff/vestrim/). Both configurations ended SIGNOFF PASS, every row met
and 4 of 4 faults caught. The run took 2,527 s on 8 cores with at most four
runs at once and 145.9 CPU minutes, with three sine records running beside it;
the clean-clone CI run of 0009987 (documents only changed) gave the same
figures on an idle machine in 2,501 s and 144.0 CPU minutes, and that of
468d02a (the settling fit's handling of a step that never reaches its tail)
the same figures again in 2,954 s and 138.3 CPU minutes, and that of f18e082
(the sine records' floor, outside CI) the same figures in 1,655 s and 97.3
CPU minutes on an idle host, and that of 01a5df0 (the sine reading's
spectrum shared) the same figures in 1,758 s and 101.7 CPU minutes. The
clean-clone CI run of the recommitted tree, commit a2172e3, gave the same figures
in 4,192 s and 248.1 CPU minutes, on a host that ran the same decks up to 3.4
times slower during it, and that of dc59ceb the same figures again in 3,850 s and
229.3 CPU minutes on the same slow host. The run of a2172e3 is the slowest, over the
150 CPU minutes that CI is held to and the 120 aimed at (`ci_cpu` in signoff/pending; the design notes give where the
time goes). The commits named here before a2172e3 were made in a session whose work did not land and was
committed again; none is in this repository's history (the design notes, section Commits
named in these notes).
Corners are tt_027C_1v80, ss_n40C_1v62 and ff_085C_1v98, and mismatch rows
give the mean ± 3 sigma of 30 samples. The netlist column says what int1 was in
the bench: **ext.** is int1's extraction from `layout/int1.py` with every other
cell schematic, **sch.** is a block bench on the schematic, **model** is the
real-number model with that corner's block parameters (characterised in the
same bench on the ext. netlist) and noise estimated from .noise and kT/C.
signoff's own table labels every row of signoff/vestrim.toml "schematic",
while each run's cells.spice there that instantiates int1 holds its 845
extracted wiring capacitors (counted in every such run of this CI run), so the
column below follows the netlists.

| Row | Limit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|
| dc_mean (bitstream mean at +0.3 FS, TRIM = 0: 0.3047, 0.3047, 0.2969) | ≤ 0.03 FS | 0.0047 | 0.0047 | 0.0031 | ext. |
| trim_mean, code +31 (mean 0.0391, ideal 0.0417) | ≤ 0.03 FS | 0.0026 | typical only | typical only | ext. |
| trim_mean, code -31 (mean 0.5547, ideal 0.5583) | ≤ 0.03 FS | 0.0036 | typical only | typical only | ext. |
| power (VDD average over the counted window) | ≤ 1.0 mW | 0.387 | 0.329 (not a row) | 0.492 (not a row) | ext. |
| int1 end-of-ph2 error / largest summing-node excursion (printed, no row) | | 0.10 mV / 0.47 V | 0.08 mV / 0.53 V | 0.14 mV / 0.45 V | ext. |
| model_follow, rms per-cycle difference of x1, model's int1 against the transistor loop (project row) | ≤ 0.069 mV | 0.0188 | 0.0448 | 0.0292 | model, ext. |
| int1_gain, least gain over ±0.6 V, every one of 30 samples | ≥ 60 dB | ss only | 63.7 to 68.0 (least at sample 18) | ss only | ext. |
| int1_gain of the drawn int1 alone (signoff/int1.toml) | ≥ 60 dB | 68.30 | 66.93 | 60.90 | ext. |
| trim_weight, worst trim bit of ±1 to ±16 units (project row) | ≤ 0.3 units | 0.020 | 0.015 | 0.028 | ext. |
| ota1_pm, integrating phase | ≥ 60° | 88.1 | 96.6 | 85.3 | sch. |
| ota1_pm_ph1, sampling phase (project row) | ≥ 60° | 71.5 | 80.9 | 70.1 | sch. |
| ota1 unity-gain frequency / DC loop gain (printed, no row) | | 37.9 MHz / 70.9 dB | 37.6 MHz / 73.6 dB | 42.4 MHz / 66.9 dB | sch. |
| ota1_tail, VDS - VDSAT (project row) | ≥ 50 mV | 398 | 107 | 677 | sch. |
| ota1_offset (project row) | ±9 mV | -4.4 to 4.8 | -4.3 to 4.7 | -4.5 to 4.8 | sch. |
| cm1_pm, lesser of the ph1 and ph2 states (project row) | ≥ 60° | 87.9 | 87.2 | 87.9 | sch. |
| ota2_pm | ≥ 60° | 89.6 | 95.2 | 88.2 | sch. |
| ota2_tail (project row) | ≥ 50 mV | 452 | 164 | 727 | sch. |
| cm2_pm (project row) | ≥ 60° | 89.2 | 87.5 | 89.5 | sch. |
| bias_start_current, 0.1 and 10 us ramps | ≥ 20 uA | 194.3 | 185.7 | 210.9 | sch. |
| bias_start_current_slow, 10 ms ramp (project row) | ≥ 20 uA | 194.3 | 185.7 | 210.9 | sch. |
| bias_start_release, start-up device's gate after 0.1 us, 10 us and 10 ms ramps (project row) | ≤ 300 mV | 3.99 | 0.10 | 17.28 | sch. |
| bias_start_time, 0.1 us / 10 us ramp | ≤ 5 us | 1.39 / 1.27 | 1.26 / 1.09 | 1.64 / 1.30 | sch. |
| comp_trip_high, offset + hysteresis | ±30 mV | -10.7 to 9.5 | -11.1 to 9.8 | -9.9 to 8.8 | sch. |
| comp_trip_low, offset - hysteresis | ±30 mV | -10.9 to 9.3 | -11.3 to 9.6 | -10.1 to 8.6 | sch. |
| sndr, peak SNDR in 20 kHz | ≥ 80 dB | 81.8 at -4 dBFS | 82.3 at -4.5 dBFS | 80.8 at -4 dBFS | model |
| sndr_stretch (printed, gates nothing) | ≥ 86 dB | 81.8 | 82.3 | 80.8 | model |
| model_match, 256-cycle mean, model against transistors | ≤ 0.02 FS | 0 | 0 | 0.0078 | model, ext. |
| trim_residual, worst residual after the search, bridge ±25% FS, ota1 offset ±3 sigma | ≤ 0.01 FS | 0.0059 | 0.0065 | 0.0056 | model with trim_sar |
| logic_bench, failed checks of trim_bench (547 checks) and trim_procedure (48) | 0 | 0 | | | RTL, ideal model |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL and mapped netlist |
| logic_setup_slack / logic_hold_slack, slow and fast corners, 5% derate | ≥ 0 ns | 18.33 / 0.0952 | | | routed layout |
| logic_route, detailed-route and antenna violations | 0 | 0 | | | routed layout |

The drawn int1 passes KLayout's and Magic's DRC with no violation and matches
its schematic in netgen (146 devices, 49 ports). It covers 62,249 um² and
carries 3,551 fF of extracted wiring capacitance (signoff/int1.toml, SIGNOFF
PASS, in the same CI run).

All four planted faults are caught. The logic fault `trim_sar_truncate` (a
magnitude bit kept while more than 512 ones are counted) fails `logic_bench`
with 34 failures. The model fault `ota1_bias_half` (half of ota1's bias feed
left out of bias.spice) brings the model's peak SNDR at ss_n40C_1v62 from
82.3 to 75.8 dB and fails `sndr` there; at tt and ff it stayed above 80 dB
(up to 81.96). Two planted faults are caught by `trim_weight` at every corner:
`swap_trim_groups` (the 8-unit and 16-unit groups on each other's code bits,
8.005 to 8.014 units) and the layout fault `dac16_under_top_spines` (both
16-unit feeds run under their top-plate spines, 0.415 to 0.616 units). The
rows `trim_mean` and `dc_mean` cannot see the first, because their codes (0,
+31, -31) select no group or both groups. What is not met or not built stands
in `signoff/pending`, which CI prints: CI's CPU time against the 120 aimed at,
the extracted loop's run time against the plan, the output common mode's
spread, a label of signoff's tables, the loop's systematic offset that the
model lacks, a second harmonic of the transistor sine records at the peak
that the model lacks, and the terms of int2 that wait for its drawing. Two budget lines
of the noise budget are also missed (ota1's flicker and thermal noise,
doc/design_notes.rst), while the row they serve, `sndr`, is met.

Transistor sine records on the extracted int1 (`make sine`, outside CI) are
in the design notes (the slow corner on transistors), beside the model's
figures for the same input.

## Use

Vestrim needs `signoff`, the project's sign-off command, together with
ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A kit under
`$PDK_ROOT`. These come with the machine image, and CI's `.ci/run` stops when
one is missing. It also installs make and patch from Debian where they are
missing, and the Python packages with pip. On a fresh machine the same set-up
is

    apt-get install -y make patch      # as root, where they are missing
    python3 -m pip install pytest==9.2.0 gdstk==1.0.2 numpy==2.4.6
    export PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow

where the two paths are CI's defaults. matplotlib is needed only for
`doc/plots.py`. Then, from the root of a clone:

    make layout        # draws int1 into build/layout/int1.gds, in about a second
    make sim           # one conversion at typical on the drawn int1, about 10 minutes of one core
    make pytest        # the project's pytest cases
    make test          # pytest, then signoff run on signoff/int1.toml and signoff/vestrim.toml
    make crossings     # the block benches at the crossings of supply, temperature and passives, outside CI
    make sine          # transistor sine records on the drawn int1 and the model beside them, outside CI, about 3 hours
    make sine-spread   # the model's record from 200 starting states, the floor under one record's harmonics, 2.5 to 7 minutes a corner

`make sim` draws the layout first if it is missing, then runs loop_trim at
code 0, the whole modulator on transistors at +0.3 FS with no model and no
Icarus. Every 30 s it prints the wall time, the stage and ngspice's CPU time,
and at the end signoff's output, in which `mean` is the bitstream mean. The
output is kept in build/sim.log and the run in build/sim/. On a fresh clone of
commit 446c43d it took 9.0 minutes of one core, layout included, and gave a
mean of 0.30469.

`make sine` runs `make sine-records`, three records of 4,096 counted cycles
on the drawn int1 at once (at the model's peak amplitude at ss and tt and 6 dB
below it at ss; 2 h 21 min at tt and 2 h 40 min at ss of one core each for
commit a43766c), and then `make sine-model`, the model beside each record
(about 5 minutes a corner), and `make sine-spread`, the model's record at
the same amplitudes from 200 starting states (2.5 to 7 minutes of one core a
corner in the runs of commits cc2a7f7 to 01a5df0,
needing no record), against whose spread one record's harmonics are read. It
needs three cores for about 3 hours.
`SINE_OUT=DIR` puts the records elsewhere than build/sine.

`make test` runs as many jobs as `nproc` gives, at most four, and fails unless
the last line of each sign-off is SIGNOFF PASS or SIGNOFF OPEN. Only SIGNOFF
PASS is signed off, and SIGNOFF OPEN means that every failure stands on the
pending list (`signoff/pending`). CI runs `.ci/run`, which installs what the
checks use, runs `make test` and prints its wall time, the CPU minutes of
every process it started and the open items of `signoff/pending`.
