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
| int1 | spice/int1.spice | ota1, cmfb1, bootstrapped input switches, Cs1 and Cdac1 of 120 units a side, Ci1 = 5.76 pF, phase buffers, DAC logic |
| int2 | spice/int2.spice | ota2, cmfb2, Cs2 = 30, Ci2 = 60 and Cdac2 = 10 units a side, phase buffers, DAC logic |
| comparator | spice/comparator.spice | dynamic preamplifier, regenerative latch, static output latch |
| bias | spice/bias.spice | self-biased MOS reference with a start-up that works at DC, 10 uA to ota1 and 5 uA to ota2 |
| shared cells | spice/bootstrap.spice, dac_logic.spice, phase_buffer.spice, inv_*.spice, nand2_1.spice, aoi22_1.spice | bootstrapped switch, trim and DAC control, phase drivers, static gates |

The sizing tables (gm/ID, switch on-resistance, gate delay) come from
`sizing/` (`make tables`, into `build/sizing/`), and every device size in
`spice/` cites them. The design notes (doc/design_notes.rst) and the design
review (doc/design_review.rst) keep what was learned and what was checked.

## Results

RESULTS_TABLE

## Use

Vestrim needs `signoff`, the project's sign-off command, together with ngspice
and the sky130A kit under `$PDK_ROOT`. Only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every failure stands on the pending list (`signoff/pending`).

    make sim     # one conversion at typical (loop_dc at tt_027C_1v80), prints the bitstream mean
    make test    # the project's own tests, then signoff run signoff/vestrim.toml

`make test` fails unless the last line of the sign-off is SIGNOFF PASS or
SIGNOFF OPEN. CI runs `.ci/run`, which installs what the checks use and then
runs `make test`.
