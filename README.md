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

Every block is its own drawn cell, made by a KLayout Python script in layout/ from the kit's PCells. The top cell `gamlow` (278.7 x 440.8 um, 0.123 mm2) has the trim cell, the core and the mirror side by side above the amplifier, wired over one channel between them, with the clock cell in a row of its own below the channel and every port on the left edge.

![Drawn reference](doc/gamlow_layout.png)

## Results

Every transistor figure below comes from the extracted layout, and the model rows from the Python model fed by simulations of the extracted blocks. The figures come from the CI run of commit e05bbe6 (`.ci/run` on a clean clone with an empty HOME), whose spec check failed only on rows of the pending list and on trimmed_error_chopped at slow, which the next commit (e0fe748) adds to that list; the two commits differ in that line alone. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives and bipolars, 2.7 V, -40 C) and fast (ff, bcs, 3.6 V, 85 C). Mismatch rows use 30 fixed-seed samples at each corner. Every row runs with TRIM held at 000000 and CHOP low unless it names codes or the chopped mode; chopped rows run CLK at 4 MHz unless they name 2 MHz. The column "before" gives the figure of the CI run of commit 5d6badd, before the chopped mode and the mirror's source resistors.

The spec check of that run took 54 minutes on this machine (3260 s), against 22 minutes 21 seconds for the whole of commit 5d6badd: the chopped transients and the reruns of failed decks carry most of it. CI misses its 30-minute aim.

| Row | Limit | tt | slow | fast | Before (worst) | Status |
|---|---|---|---|---|---|---|
| noise_100hz (uV/rtHz) | at most 1.5 | 0.642 | 0.554 | 0.724 | 0.817 | met |
| noise_integrated, 0.5 to 150 Hz (uVrms) | at most 20, stretch | 17.2 | 14.6 | 19.7 | 22.6 | met |
| vref_typical (V) | 1.10 to 1.25, tt | 1.1654 | | | 1.1654 | met |
| vref_high, vref_low (V) | 1.067 to 1.2875 | 1.1654 | 1.1684 | 1.1603 | 1.1603 | met |
| vref_mismatch_high, _low, 30 samples (V) | 1.067 to 1.2875 | 1.1538 to 1.1840 | 1.1590 to 1.1828 | 1.1469 to 1.1827 | 1.1411 | met, all 90 runs |
| vref_sigma, 30 samples (mV) | at most 4, stretch | 6.66 | | | 5.93 | unmet, pending |
| tempco, box -40 to 85 C (ppm/C) | at most 50 | 10.6 | 27.7 | 11.2 | 27.7 | met |
| psrr_100hz (dB) | at least 50 | 89.2 | 87.2 | 89.6 | 87.3 | met |
| settle_ramp_10us (us) | at most 20 | 5.7 | 6.8 | 5.2 | 4.9 | met |
| settle_ramp_1ms (us) | at most 20 | 0 | 0 | 0 | 0 | met |
| settle_enable (us) | at most 20 | 9.3 | 15.2 | 5.7 | 13.3 | met |
| supply_current (uA) | at most 50, tt | 45.9 | | | 45.9 | met |
| off_current (nA) | at most 200 | 1.9 | 1.6 | 3.2 | 0.73 | met; the node shunts and gmin of 1e-11 add a few nA |
| phase_margin (deg) | at least 45 | 73.9 | 73.2 | 72.2 | 56.9 | met |
| model_noise_agreement (%) | at most 15, tt; project row at slow and fast | 0.19 | 0.24 | 0.17 | 0.21 | met |
| trimmed_error, 30 samples (% of VTRIM), project row | at most 0.25 | 0.183 | 0.187 | 0.187 | 0.193 | met; 14, 16 and 3 decks needed a rerun |
| trim_step_max (%), project row | at most 0.15 | 0.131 | 0.130 | 0.133 | 0.131 | met |
| chop_noise_100hz, estimate (uV/rtHz), project row | at most 0.45 | 0.293 | 0.267 | 0.316 | (0.493 at fast before the mirror change) | met |
| chop_noise_integrated, estimate (uVrms), project row | at most 12 | 5.94 | 4.98 | 6.82 | (13.0) | met |
| chop_supply_current (uA), project row | at most 50, tt | 49.66 | | | | met |
| chop_settle_startup (us), project row | at most 20 | 9.0 | 13.6 | 6.7 | | met (25.7 at slow before the output gap) |
| chop_vref (V), project rows | 1.067 to 1.2875 | 1.1633 | 1.1671 | 1.1579 | | met |
| chop_settle_enable, chop_overshoot_enable, chop_inputs_above_vss (project rows) | | no figure | no figure | no figure | | the chopped EN sequence stops in ngspice at every corner; pending |
| chop_off_current, CLK 4 MHz with EN low (nA), project row | at most 200 | 1.9 (CHOP low) | 0.47 | 3.6 | | no figure with CHOP high (same stopped runs); pending |
| chop_ripple, worst of 3 samples (uVpp), project row | at most 1000 (aim 300) | 375 at 2 MHz, 198 at 4 MHz | 208, 131 | 561, 260 | | met; over the aim at fast and 2 MHz |
| chop_stuck_vref, 30 samples, both positions (V), project rows | 1.067 to 1.2875 | 1.1509 to 1.1841 | 1.1568 to 1.1829 | 1.1433 to 1.1827 | | met |
| phase_margin_chopper_held (deg), project row | at least 45 | 74.1 | 73.4 | 72.4 | | met |
| trimmed_error_chopped, 30 samples (%), project row | at most 0.25 | 0.152 | no figure | 0.172 | | met at tt and fast; slow lost sample 3, pending |

The planted faults: one unit short in mirror leg 1 fails vref_low, the input pair drawn a tenth as wide fails noise_100hz, two bit lines of the trim tree crossed fail nonmonotonic_steps, one switch of the input chopper wired to the wrong input fails chop_stuck_vref_low, and Q2's base left open in the core fails LVS in the layout configuration. In the CI run of e05bbe6 the four circuit faults were caught (vref_low 0.939 V at fast, noise_100hz 3.16 uV/rtHz at fast, nonmonotonic_steps 8 at every corner, chop_stuck_vref_low 0.023 V at slow); that run stopped before the layout configuration. Everything not met stands in signoff/pending, which CI prints.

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
