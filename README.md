# Gamlow

Gamlow is a low-noise bandgap voltage reference hard block on IHP SG13G2. It sets the full scale of the biopotential ADC in a wearable ECG and EEG chip, runs from 2.7 to 3.6 V over -40 to 85 C, and drives the ADC's 5 pF reference input. Its main figure is output noise density at 100 Hz. A six-bit code on TRIM5 to TRIM0, set once at test, trims VREF to VTRIM = 1.1635 V in steps of about 0.12%. CHOP high with a 2 to 4 MHz clock on CLK chops the error amplifier, which moves its flicker noise and offset out of the band. Every figure except the trim and chopped rows is untrimmed, at code 000000, with CHOP low.

The core combines a 1:8 emitter-area ratio with a 4:1 branch-current ratio, so R1 sees VT ln 32. Q3 in the output leg is a VBE multiplier (k = 1 + Ra/Rb = 1.125), so VREF = k VBE3 + (R2/R1) VT ln 32 with R2/R1 = 4.5, and the amplifier's offset and noise reach VREF multiplied by about five rather than eight. Pins, operating conditions, every figure with its source, the model, the plots, the layout and the application notes are in the datasheet, [Gamlow low-noise bandgap reference](doc/datasheet.rst).

## Block diagram

```
 VDD ──┬───────────────┬──────────────────────────────────┬────────────
       │        gamlow_mirror (cascoded sg13_hv PMOS, legs 4:1:1, rppd in every source)
       │          leg 1: 4 Iu      leg 2: Iu        leg 3: Iu
  gamlow_amp          │               │                 │
  two-stage Miller    na              nb              VREF ──┬── VREF pin
  inn = na ◄──────────┤               R1                R2    │
  inp = nb ◄──────────┼───────────────┤                 │   5 pF ADC input
  out ──► gate        Q1 (4 inst.)    Q2 (32 inst.)    Q3 (4 inst.) with Ra, Rb
       │
 gamlow_startup: senses mirror current on gate, kicks na until the loop runs
 gamlow_enable:  EN buffer; parks gate at VDD and pulls VREF to VSS while EN is low
 gamlow_clock:   CHOP buffer, CLK gate, divide-by-two and the phases of the amplifier's choppers
 VSS ──┴───────────────┴───────────────┴──────────────────┴────────────
```

Every block is its own drawn cell, made by a KLayout Python script in layout/ from the kit's PCells. The top cell `gamlow` (278.7 x 439.4 um, 0.122 mm2) has the trim cell, the core and the mirror side by side above the amplifier, wired over one channel between them, with the clock cell in a row of its own below the channel and every port on the left edge.

![Drawn reference](doc/gamlow_layout.png)

## Results

Every transistor figure below comes from the extracted layout, and the model rows from the Python model fed by simulations of the extracted blocks. They were made on 2026-12-25 by the whole CI run, `.ci/run` on a clean clone of commit 5d6badd with an empty HOME: `signoff run signoff/gamlow.toml` and `signoff run signoff/gamlow_layout.toml` (both SIGNOFF PASS, the second with DRC, LVS, the noise row on the whole drawn reference and the layout fault). The sign-off run of commit cfba5fb, whose sources differ only in the solver option of the supply rejection, loop and margins decks, gave the same figures for every row but psrr_100hz and phase_margin, which found no operating point at slow there. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives and bipolars, 2.7 V, -40 C) and fast (ff, bcs, 3.6 V, 85 C). Mismatch rows use 30 fixed-seed samples at each corner, and every row runs with TRIM held at 000000 unless it names codes. The column "first circuit" gives the schematic figure (with estimated wire loads) at the worst corner of the first transistor-level circuit (sign-off run of commit aafcda7), before the repairs recorded in [Gamlow design notes](doc/design_notes.rst).

The whole CI run (installs, 228 tests, GDS, rule script and both sign-offs with the four planted faults) took 22 minutes 21 seconds on 8 cores, against 6 minutes 47 seconds for commit 117ed98 before the trim cell. The trim cell makes every flat run of the top dearer; ngspice's KLU solver, which the transients now use, won back most of it (CPU table in the design notes).

| Row | Limit | tt | slow | fast | Source | First circuit | Status |
|---|---|---|---|---|---|---|---|
| noise_100hz (uV/rtHz) | at most 1.5 | 0.721 | 0.614 | 0.817 | extracted layout | 1.32 | met in both configurations |
| noise_integrated, 0.5 to 150 Hz (uVrms) | at most 20, stretch | 19.7 | 16.5 | 22.6 | extracted layout | 36.0 | unmet at fast, pending |
| vref_typical (V) | 1.10 to 1.25, tt | 1.1654 | | | extracted layout | 1.1655 | met |
| vref_high, vref_low (V) | 1.067 to 1.2875 | 1.1654 | 1.1684 | 1.1603 | extracted layout | 1.1603 | met |
| vref_mismatch_high, _low, 30 samples (V) | 1.067 to 1.2875 | 1.1491 to 1.1764 | 1.1555 to 1.1770 | 1.1411 to 1.1735 | extracted layout | 1.1432 | met |
| vref_sigma, 30 samples (mV) | at most 4, stretch | 5.93 | | | extracted layout | 7.2 | unmet, pending |
| tempco, box -40 to 85 C (ppm/C) | at most 50 | 10.6 | 27.7 | 11.2 | extracted layout | 33.5 | met |
| psrr_100hz (dB) | at least 50 | 89.2 | 87.3 | 89.6 | extracted layout | 60.1 | met |
| settle_ramp_10us (us) | at most 20 | 4.8 | 4.9 | 4.6 | extracted layout | 12.4 | met |
| settle_ramp_1ms (us) | at most 20 | 0 | 0 | 0 | extracted layout | 0 | met |
| settle_enable (us) | at most 20 | 8.1 | 13.3 | 5.5 | extracted layout | 14.0 | met |
| supply_current (uA) | at most 50, tt | 45.9 | | | extracted layout | 40.7 | met (row at tt only) |
| off_current (nA) | at most 200 | 0.044 | 0.031 | 0.73 | extracted layout | 1.1 | met |
| phase_margin (deg) | at least 45 | 59.9 | 59.2 | 56.9 | extracted blocks | 54.8 | met |
| model_noise_agreement (%) | at most 15, tt; project row at slow and fast | 0.16 | 0.21 | 0.15 | model against extracted layout | | met |
| overshoot_startup, ramps of 10 us to 1 ms (%), project row | at most 10 | 0.92 | 1.27 | 4.20 | extracted layout | 50.6 | met |
| overshoot_enable, worse EN rise (%), project row | at most 10 | 3.3 | 3.6 | 2.3 | extracted layout | | met |
| amp_inputs_above_vss, lowest na or nb (V), project row | at least -0.2 | -0.012 | -0.014 | -0.010 | extracted layout | | met |
| settle_ramp_sweep, ramps of 10 us to 1 ms (us), project row | at most 20 | 0 to 8.1 | 0 to 4.9 | 0 to 9.5 | extracted layout | | met |
| settle_enable_mismatch, 30 samples (us), project row | at most 20 | 8.1 to 8.2 | 13.2 to 13.5 | 5.5 to 5.6 | extracted layout | 14.4 | met |
| settle_trim_ends, overshoot_startup_trim_ends, codes -32 and +31, 10 us ramp (us; %), project rows | at most 20; at most 10 | 4.9; 0.19 | 5.1; 0.77 | 4.7; 4.51 | extracted layout | | met |
| settle_enable_trim_ends, overshoot_enable_trim_ends, codes -32 and +31 (us; %), project rows | at most 20; at most 10 | 8.1; 3.74 | 13.4; 3.82 | 5.6; 2.81 | extracted layout | | met |
| trimmed_error, 30 samples over -40 to 85 C (% of VTRIM), project row | at most 0.25 (aim 0.15) | 0.177 | 0.176 | 0.193 | extracted layout; model 0.208, 0.182 and 0.180 | | met |
| trim_step_max (%), project row | at most 0.15 | 0.130 | 0.129 | 0.131 | extracted layout | | met |
| trim_range_low, trim_range_high (%), project rows | at most -3.4; at least 3.3 | -3.89, +3.75 | -3.83, +3.70 | -3.95, +3.81 | extracted layout | | met |
| nonmonotonic_steps, project row | at most 0 | 0 | 0 | 0 | extracted layout | | met |

All three planted circuit faults are caught: one unit short in mirror leg 1 fails vref_low (0.939 V at fast), the input pair drawn a tenth as wide fails noise_100hz (3.19 uV/rtHz at fast), and two bit lines of the trim tree crossed in the schematic and the layout script fail nonmonotonic_steps (8 steps that do not rise at tt). The planted layout fault, Q2's base left open in the core, is caught by LVS in the layout configuration. Everything not met stands in signoff/pending, which CI prints: the two stretch rows.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), whose models and OSDI files signoff loads, and the KLayout, Magic and Netgen that signoff runs for DRC, LVS and extraction.
- Python 3 with the klayout module (0.30.12) for the layout scripts and the rule script, numpy for gamlow_measure and gamlow_model, pytest for the tests and matplotlib for the plots.

## Commands

Run the sign-off of both configurations (every bench at every corner on the extracted layout, the model bench, mismatch, DRC and LVS of the drawn reference, the planted faults):

    make

Run the tests, the rule script and the sign-off, installing the Python packages first on a fresh machine:

    bash .ci/run

`.ci/run` installs numpy, pytest, klayout, psutil and matplotlib into build/venv and calls `make test`, which runs pytest, prints signoff/pending, builds the GDS and runs layout/rules.py on the drawn top, then runs the sign-off. Its parts and the design runs can be run alone, with build/venv/bin on the PATH:

| Command | What it does |
|---|---|
| `make gds` | runs every layout script, writing build/gds/CELL.gds |
| `make extracted` | Magic's extraction of gamlow_core and gamlow with selft=0 put back, for the sign-off |
| `make rules` | the project's own check of LU.b, the wide-line spacing and NoFill over the matched devices on the drawn top |
| `make plots` | the datasheet's plots in doc/, from bench and model runs of the extracted layout |
| `make crossings` | each block's shortest bench at the four crossing corners, into the document Gamlow at the crossing corners |
| `make noise-breakdown` | noise at 100 Hz by device group, on the schematic |
| `make margins` | Vds - Vdsat of every mirror, cascode, pair, tail and second-stage device, on the schematic at the three corners and the four crossings |
| `make wiring` | VREF and the box coefficient from a resistance-and-capacitance extraction of the top beside the C-only one, at tt, slow and fast |
| `make core-sweep`, `make device-noise`, `make bipolar-share` | the core alone with an ideal loop, kit noise checks, and mismatch from the bipolars alone |
| `make chop-statistics` | chopped ripple and mean VREF over all 30 mismatch samples at CLK 2 MHz, at the three corners |

While designing, one bench at one corner is run with

    signoff sim signoff/gamlow.toml model --corner tt --samples 0

and with `--schematic` on the hand-written netlists instead of the extraction.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a block and the top, hand-written except gamlow_core.sp, which cells/gamlow_core.py generates; the top is also the LVS schematic |
| layout | one KLayout script a cell, their shared helpers (kit.py), the rule script and the extraction configuration |
| benches | ngspice decks, one for each bench of the sign-off, the model bench's block decks in benches/model, and the design benches core_sweep, device_noise, noise_breakdown and margins |
| gamlow_measure | box temperature coefficient, noise density and integral, and settle time and overshoot, run as bench post scripts |
| gamlow_model | the model of errors and noise (equations.py), its readers of block results and its command bench |
| gamlow_trim_bench | the trim bench: trims 30 mismatch samples at 27 C and 3.3 V and sweeps them over temperature; VTRIM is set here |
| gamlow_chop_bench | the chopped mode's command benches: ripple on the samples with the largest offset, the stopped clock, and the held chopper positions |
| signoff | the two configurations, the locked limits and the pending list |
| tests | pytest tests, their input cases and the planted faults |
| scripts | design runs outside the sign-off, the crossings configuration and the plots |
| doc | datasheet and its plots, design review, design notes and crossings |
