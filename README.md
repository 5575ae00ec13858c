# Gamlow

Gamlow is a low-noise bandgap voltage reference hard block on IHP SG13G2. It sets the full scale of the biopotential ADC in a wearable ECG and EEG chip, runs from 2.7 to 3.6 V over -40 to 85 C, and drives the ADC's 5 pF reference input. Its main figure is output noise density at 100 Hz. There is no trim, so every figure is untrimmed.

The core combines a 1:8 emitter-area ratio with a 4:1 branch-current ratio, so R1 sees VT ln 32. Q3 in the output leg is a VBE multiplier (k = 1 + Ra/Rb = 1.125), so VREF = k VBE3 + (R2/R1) VT ln 32 with R2/R1 = 4.5, and the amplifier's offset and noise reach VREF multiplied by about five rather than eight. Pins, operating conditions, every figure with its source, the model, the plots, the layout and the application notes are in the datasheet, [Gamlow low-noise bandgap reference](doc/datasheet.rst).

## Block diagram

```
 VDD ──┬───────────────┬──────────────────────────────────┬────────────
       │        gamlow_mirror (cascoded sg13_hv PMOS, legs 4:1:1)
       │          leg 1: 4 Iu      leg 2: Iu        leg 3: Iu
  gamlow_amp          │               │                 │
  two-stage Miller    na              nb              VREF ──┬── VREF pin
  inn = na ◄──────────┤               R1                R2    │
  inp = nb ◄──────────┼───────────────┤                 │   5 pF ADC input
  out ──► gate        Q1 (4 inst.)    Q2 (32 inst.)    Q3 (4 inst.) with Ra, Rb
       │
 gamlow_startup: senses mirror current on gate, kicks na until the loop runs
 gamlow_enable:  EN buffer; parks gate at VDD and pulls VREF to VSS while EN is low
 VSS ──┴───────────────┴───────────────┴──────────────────┴────────────
```

Every block is its own drawn cell, made by a KLayout Python script in layout/ from the kit's PCells. The top cell `gamlow` (268 x 396 um) has the trim cell, the core and the mirror side by side above the amplifier, wired over one channel between them, with every port on the left edge.

![Drawn reference](doc/gamlow_layout.png)

## Results

Every transistor figure below comes from the extracted layout, and the model row from the Python model fed by simulations of the extracted blocks. They were made by `make signoff` on commit 7302290 on 2026-12-25, which ran `signoff run signoff/gamlow.toml` and `signoff run signoff/gamlow_layout.toml` (both SIGNOFF PASS, the second with DRC, LVS and the noise row on the whole drawn reference) in 9 minutes 19 seconds on 8 cores. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives and bipolars, 2.7 V, -40 C) and fast (ff, bcs, 3.6 V, 85 C). Mismatch rows use 30 fixed-seed samples at each corner. The column "first circuit" gives the schematic figure (with estimated wire loads) at the worst corner of the first transistor-level circuit (sign-off run of commit aafcda7), before the repairs recorded in [Gamlow design notes](doc/design_notes.rst). The whole CI run (.ci/run on a clean clone of commit dcb2735 with an empty HOME: installs, 163 tests, GDS, rule script and both sign-offs with the three planted faults) took 9 minutes 34 seconds on 8 cores.

| Row | Limit | tt | slow | fast | Source | First circuit | Status |
|---|---|---|---|---|---|---|---|
| noise_100hz (uV/rtHz) | at most 1.5 | 0.730 | 0.618 | 0.827 | extracted layout, run of 7302290 | 1.32 | met in both configurations |
| noise_integrated, 0.5 to 150 Hz (uVrms) | at most 20, stretch | 19.9 | 16.6 | 22.8 | extracted layout, run of 7302290 | 36.0 | unmet at fast, pending |
| vref_typical (V) | 1.10 to 1.25, tt | 1.1654 | | | extracted layout, run of 7302290 | 1.1655 | met |
| vref_high, vref_low (V) | 1.067 to 1.2875 | 1.1654 | 1.1685 | 1.1602 | extracted layout, run of 7302290 | 1.1603 | met |
| vref_mismatch_high, _low, 30 samples (V) | 1.067 to 1.2875 | 1.1488 to 1.1786 | 1.1565 to 1.1795 | 1.1397 to 1.1759 | extracted layout, run of 7302290 | 1.1432 | met |
| vref_sigma, 30 samples (mV) | at most 4, stretch | 7.7 | | | extracted layout, run of 7302290 | 7.2 | unmet, pending |
| tempco, box -40 to 85 C (ppm/C) | at most 50 | 13.6 | 33.5 | 7.6 | extracted layout, run of 7302290 | 33.5 | met |
| psrr_100hz (dB) | at least 50 | 91.1 | 78.4 | 72.4 | extracted layout, run of 7302290 | 60.1 | met |
| settle_ramp_10us (us) | at most 20 | 4.9 | 6.7 | 4.6 | extracted layout, run of 7302290 | 12.4 | met |
| settle_ramp_1ms (us) | at most 20 | 0 | 0 | 0 | extracted layout, run of 7302290 | 0 | met |
| settle_enable (us) | at most 20 | 7.5 | 14.9 | 6.0 | extracted layout, run of 7302290 | 14.0 | met |
| supply_current (uA) | at most 50, tt | 45.9 | | | extracted layout, run of 7302290 | 40.7 | met (row at tt only) |
| off_current (nA) | at most 200 | 0.018 | 0.010 | 0.51 | extracted layout, run of 7302290 | 1.1 | met |
| phase_margin (deg) | at least 45 | 57.4 | 55.8 | 55.2 | extracted layout, run of 7302290 | 54.8 | met |
| model_noise_agreement (%) | at most 15, tt | 0.11 | 2.8 | 0.14 | model against extracted layout, run of 7302290 | | met (project row at slow and fast) |
| overshoot_startup, 10 us ramp (%), project row | at most 10 | 0.4 | 2.5 | 6.5 | extracted layout, run of 7302290 | 50.6 | met |
| overshoot_enable, worse EN rise (%), project row | at most 10 | 7.2 | 6.9 | 1.6 | extracted layout, run of 7302290 | | met |
| settle_ramp_sweep, ramps of 10 us to 1 ms (us), project row | at most 20 | 0 to 8.2 | 0 to 6.7 | 0 to 9.6 | extracted layout, run of 7302290 | | met |
| settle_enable_mismatch, 30 samples (us), project row | at most 20 | 7.5 to 7.6 | 13.6 to 15.5 | 6.0 | extracted layout, run of 7302290 | 14.4 | met |

Both planted circuit faults are caught: one unit short in mirror leg 1 fails vref_low, and the input pair drawn a tenth as wide fails noise_100hz (run of 7302290); on a patched copy run with `signoff sim`, the model's noise at tt moved to 2.56 uV/rtHz with it. The planted layout fault is caught in the layout configuration. Everything not met stands in signoff/pending, which CI prints: the two stretch rows.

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
| `make rules` | the project's own check of LU.b and the wide-line spacing on the drawn top |
| `make plots` | the datasheet's plots in doc/, from bench and model runs of the extracted layout |
| `make crossings` | each block's shortest bench at the four crossing corners, into the document Gamlow at the crossing corners |
| `make noise-breakdown` | noise at 100 Hz by device group, on the schematic |
| `make core-sweep`, `make device-noise`, `make bipolar-share` | the core alone with an ideal loop, kit noise checks, and mismatch from the bipolars alone |

While designing, one bench at one corner is run with

    signoff sim signoff/gamlow.toml model --corner tt --samples 0

and with `--schematic` on the hand-written netlists instead of the extraction.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a block and the top, hand-written except gamlow_core.sp, which cells/gamlow_core.py generates; the top is also the LVS schematic |
| layout | one KLayout script a cell, their shared helpers (kit.py), the rule script and the extraction configuration |
| benches | ngspice decks, one for each bench of the sign-off, the model bench's block decks in benches/model, and the design benches core_sweep, device_noise and noise_breakdown |
| gamlow_measure | box temperature coefficient, noise density and integral, and settle time and overshoot, run as bench post scripts |
| gamlow_model | the model of errors and noise (equations.py), its readers of block results and its command bench |
| signoff | the two configurations, the locked limits and the pending list |
| tests | pytest tests, their input cases and the planted faults |
| scripts | design runs outside the sign-off, the crossings configuration and the plots |
| doc | datasheet and its plots, design review, design notes and crossings |
