# Larix

Larix is the line-side NRZ transmitter lane of a retimer. It serialises a 32-bit word at
500 MHz to 16 Gb/s and drives an optical module's modulator-driver chip over a package
trace. Its second mode sends PAM4 at 16 GBd (32 Gb/s) through the same clocks, driver and
channel, with a trim of the level spacing. It is a schematic design on the ASAP7 predictive FinFET models at 0.7 V ±5 % from
-40 to 105 °C. The driver uses interleaved frequency-variant feedback (IFVF), after S. Hong
and S. S. H. Hsu, "An Inductorless 20-Gbaud Overshoot Suppression Modulator Driver Using
Interleave Frequency Variant Feedback in 90-nm CMOS", IEEE Transactions on Microwave Theory
and Techniques, 2023, Section III.

```
8 lanes @ 2 Gb/s ─┬─ mux4 even ─ E ─ cmos2cml ─ Er (CK low) ─┬─ cml_mux2 main ─┬─ MSB segment: gm1 ─ gm2 ─ gm3 (2/3) ─┐ cscg, two stacks ─ pad ─ channel ─ pad ─ 100 Ω
                  └─ mux4 odd  ─ O ─ cmos2cml ─ Or (CK high) ─┤                 └─ LSB segment (NRZ) ┐  ↑fb1 ↑fb2 fb_shift │ ↑term
                                                              └─ E′, O′ ─ cml_mux2 post ─ cml_dly ─ ffe_leg (400) ──────────┤
8 LSB lanes (PAM4) ─ a copy of the serializer with its own qbuf and cml_ckbuf ─┬─ cml_mux2 main ─ LSB segment (PAM4): gm1 ─ gm2 ─ gm3 (1/3) ┘
                                                                               └─ cml_mux2 post ─ cml_dly ─ ffe_leg (133) ─ pad
2 GHz phases ─ qbuf ─ mux4      8 GHz clock ─ cml_ckbuf ─ latches and muxes      tap_dac: FFE code steers tail current, 2:1 between the stacks
replica ─ strongarm ─ larix_cal (RTL) ─ term code          model at ss ─ FFE codes (larix/ffe_code.toml, larix/pam4_ffe_code.toml)
pads ─ level_sense ─ larix_level_cal (RTL) ─ trim code ─ lsb_trim on the LSB stack's tail      mode ─ lsb_enable: LSB serializer off in NRZ
```

Every block is a hand-written SPICE subcircuit in `cells/`, joined in `tx/larix_driver.sp`
(from the quarter-rate muxes' outputs to the pads) and `tx/larix_tx.sp` (the serializers in front
of it). The
logic is SystemVerilog in `rtl/`. `doc/design.rst` gives the conventions the cells share (bias,
levels, codes, clocking), the logic, the model and the calibration hardware,
`doc/design_review.rst` the review of the plan and of the first lane, and
`doc/design_notes.rst` the failures met while designing. `doc/datasheet.rst` is the datasheet
for users of the IP, and its tables are generated from a sign-off run by `doc/datasheet_tables.py`.

## Results

**Release.** The last release run, `signoff run signoff/larix.toml --release` on a clean clone
of commit 15469ee on 2026-12-21, ended in **SIGNOFF FAIL** on the project's row
`pad_current_offset`, so no release of Larix is signed off. The cells have changed since then.
The bias cell now sets the pad current by area, the output cell holds its CS gate level with a
loop, and gm3 steers its whole tail, and no release run has been made of these cells. The
longer account of each run is in `doc/design_notes.rst`.

Every figure below is from one CI run, `.ci/run` on a clean clone of commit 99adc6e with an
empty HOME and a read-only copy of the shared files beside it, on transistor schematics with the
driver wire loads ×2, except the model rows, which are estimates, and the flow rows, which are
from the routed logic. It passed (exit 0) with SIGNOFF OPEN: `spec` 51 of 52 items and `faults`
6 of 7, the two misses standing on `signoff/pending`. It took 19 min 23 s on 8 cores, and its
benches and faults 128.2 CPU minutes (`python3 -m larix.cputime` on its run folder), so a machine
of 2 cores needs about 64 minutes of CI's 120. The commits after it change documents and the
pending list, and the last gives the mismatch loop deck and the static stack deck the driver's
133-fin LSB tap leg, after which single runs of those benches at tt and ss gave the same figures.

Each lane figure comes from a transient of 127 PRBS7 bits after a 24-bit lead-in and each PAM4
figure from 127 PRBS7 symbols after a 24-symbol lead-in, so they are counts and not error rates.

The driver is two fully switched segments on the same pads. The MSB segment carries two thirds
of the pad current and the LSB segment one third, each through its own half-size gm1 and gm2,
feedback cells and gm3, into one `cscg` with two stacks, so the four PAM4 levels are made by
currents into the calibrated termination as the two NRZ levels are (`doc/design.rst`, "PAM4
mode"). In NRZ both segments carry the same bit. The output stack carries 7.5 mA, and
gain-boosted common gates hold the sinks' drain at 0.189·vdd, the LSB stack's loop holding its
tail at the MSB stack's.

The benches train themselves before they measure. Each simulates the replica and the
StrongARM comparator at its corner, runs the calibration RTL (`larix_cal`, in Icarus) against
the comparator's answers, and uses the code it finds. The pam4 bench then trains the LSB trim
the same way: it takes the level comparator's trip and the means of the two training patterns
from operating points of the driver at its corner, runs `larix_level_cal` in Icarus
on the comparator's answers, and sends its symbols on the code that the logic loads. The FFE
codes of both modes are the ones that the model chose at ss, kept in `larix/ffe_code.toml` and
`larix/pam4_ffe_code.toml` with their generator. The feedback codes are the register defaults.

| Code | tt | ss | ff | Where it comes from |
|---|---|---|---|---|
| Termination, 6 bits | 25 | 41 | 9 | calibration RTL on the replica at the corner |
| FFE in NRZ, 3 bits | 5 | 5 | 5 | model at ss, `python3 -m larix.model choose --corner ss` |
| FFE in PAM4, 3 bits | 6 | 6 | 6 | model at ss, `python3 -m larix.model choose-pam4 --corner ss` |
| Feedback 1 and 2, 3 bits each | 4, 4 | 4, 4 | 4, 4 | register defaults |
| PAM4 LSB trim, 5 bits | 15 | 15 | 15 | level training RTL on `level_sense` at the corner |

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 bits in error, of 127 | 0 | 0 | 0 | 0 | lane |
| Far-end eye height (mVppd) | 165 | 161 | 167 | ≥ 100 at ss | lane |
| Far-end eye width (UI) | 0.92 | 0.90 | 0.93 | ≥ 0.55 at ss | lane |
| Energy, 4:1 muxes to pad (pJ/bit) | 1.21 | 1.00 | 1.47 | ≤ 2.0 at tt (stretch 1.2) | lane |
| Pad current at the lane's codes (mA) | 7.21 | 7.27 | 7.25 | 7.5 planned | lane |
| Model eye height and width error (%) |  | 0.8, 3.5 |  | ≤ 20 at ss | lane |
| IBIS-AMI eye height (mVppd) and error (%) | 166.4, 0.9 | 162.5, 1.0 | 167.8, 0.3 | ≤ 20 % at ss | lane |
| Step overshoot, tap off (%) | 0.29 | 0.01 | 0.75 | ≤ 10 | blocks |
| Rise time 20–80 %, tap off (ps) | 17.8 | 17.2 | 18.4 | ≤ 25 | blocks |
| Rout after calibration, lowest (Ω) | 50.0 | 48.5 | 50.6 | ≥ 45 | blocks |
| Rout after calibration, highest (Ω) | 50.3 | 50.3 | 50.8 | ≤ 55 | blocks |
| Return loss to 8 GHz, worst (dB) | 8.44 | 8.18 | 8.63 | ≥ 8 | blocks |
| De-emphasis at FFE code 7 (dB) | 6.00 | 5.34 | 6.23 | ≥ 4.5 | blocks |
| FFE codes rising from code 0 | 8 | 8 | 8 | 8 | blocks |
| Tap skew at the output gates (ps) | 3.47 | 4.28 | 1.81 | ±6 planned | blocks |
| Skew of the LSB segment's gm3 in NRZ (ps) | −1.01 | −0.70 | −1.39 | ±3 planned | blocks |
| Sinks, CS pair and CG, lowest at 10 % over (V) | 0.122, 0.144, 0.105 | 0.110, 0.099, 0.119 | 0.128, 0.174, 0.104 | 0.1 at ss | blocks |
| Stage tails, lowest (V) | 0.116 | 0.131 | 0.109 | 0.1 planned | blocks |
| Model eye width at 1e-12, FFE code 5 (UI) | 0.799 | 0.800 | 0.802 | ≥ 0.40 at ss (stretch 0.50) | blocks |
| Calibrated R moved by the comparator's 3σ (%) | 3.29 | 3.30 | 4.06 | ≤ 5 | mismatch, 30 seeds |
| LSB weight moved by the boost loops, 3σ (%) | 0.68 | 1.19 | 0.44 | ≤ 5 | mismatch, 30 seeds |
| Held outer level moved by bias and loops, 3σ (%) | 5.82 | 5.37 | 7.27 | ≤ 15 | mismatch, 30 seeds |
| Logic tests failing, of 98 | 0 | | | 0 | logic |
| Routed logic, worst setup / hold slack (ns) | 0.0047 / 0.0203 | | | ≥ 0 at slow and fast | flow |
| Routed logic, router DRC markers | 0 | | | 0 | flow |
| Synthesised logic, setup slack into the lanes (ns) | 0.1088 | | | ≥ 0 at slow | sta |
| FFE codes whose static de-emphasis rises, and the four held PAM4 levels in order | 8, 3 of 3 steps | | | 8, 3 | static |
| Switched fraction of the output pairs, worst held state | 0.9966 | **0.9762** | 0.9998 | ≥ 0.98 | static |
| Pad current of the held states, lowest and highest (mA) | 7.55, 7.69 | 7.51, 7.66 | 7.57, 7.69 | 7.275 to 7.725 | static |

| PAM4 figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Symbols in error, of 127 | 0 | 0 | 0 | 0 (at tt first) | pam4 |
| Worst far-end eye height (mV) | 43.7 | 43.2 | 43.3 | ≥ 25 at ss | pam4 |
| Worst far-end eye width (UI) | 0.489 | 0.472 | 0.506 | ≥ 0.40 at ss | pam4 |
| RLM at the far end | 0.979 | 0.983 | 0.956 | ≥ 0.95 | pam4 |
| Energy at 32 Gb/s (pJ/bit) | 0.814 | 0.669 | 1.005 | ≤ 1.0 at tt (stretch 0.75) | pam4 |
| Level training failed | 0 | 0 | 0 | 0 | pam4 |
| Trained trim code, and the codes of the two searches | 15 (16, 13) | 15 (16, 13) | 15 (16, 13) | 5 bits | pam4 |
| Held outer level at the trained code (mV) | 105.3 | 106.5 | 105.6 |  | pam4 |
| Held outer level against 25 Ω × the design current (%) | −1.1 | 0.0 | −0.9 | ±15 | pam4 |
| Static RLM at the trained code | 0.991 | 0.973 | 0.996 |  | pam4 |
| Static RLM with no trim, code 15 | 0.991 | 0.973 | 0.996 | ≥ 0.95 | pam4 |
| Superposition error of the segments (%) | 0.28 | 0.05 | 0.13 | ±3 | pam4 |
| Skew of the LSB segment after the MSB (ps) | −0.20 | 0.10 | −0.45 | ±3 | pam4 |
| Model eye height and width error (%) |  | 0.9, 0.8 |  | ≤ 20 at ss | pam4 |
| IBIS-AMI worst eye height (mV) and error (%) | 46.6, 6.7 | 45.4, 5.1 | 47.1, 8.9 | ≤ 20 % at ss | pam4 |
| IBIS-AMI worst eye width (UI) and error (%) | 0.498, 1.8 | 0.489, 3.5 | 0.511, 0.9 | ≤ 20 % at ss | pam4 |
| Level training time (µs) | 2.98 | 2.98 | 2.98 |  | pam4 |
| Model worst eye width at 1e-6, PAM4 FFE code 6 (UI) |  | 0.391 |  | ≥ 0.25 at ss (stretch 0.35) | blocks |
| Level comparator offset, 3σ (mV) | 7.18 | 7.36 | 7.09 |  | mismatch, 30 seeds |
| Static RLM trained with that offset either way | 0.991 | 0.973 | 0.995 |  | mismatch, 30 seeds |

The output cell's gate-level loop puts the CS pair at 0.101 V at ss at FFE codes 0 and 7 alike
(0.099 V at code 7 with the pad current 10 % over), and the CS pairs steer 0.993 or more of
their tail at ss. The worst switched fraction at ss, 0.976, is the LSB tap pair's at PAM4 FFE
code 6, under the plan's 0.98, so the row `switched_fraction` and the planted gm3 load fault,
which the faults check cannot count while that row fails, stand on `signoff/pending` with a first
attempt at the fix. The bias cell's replica by area moves the held outer PAM4 level 5.4 to 7.3 %
at 3σ, where the 20-fin replica moved it 33.5 to 35.4 %. These misses, the IBIS view's two
misses and the crossings' misses stand on `signoff/pending`. The datasheet, `doc/datasheet.rst`,
carries these figures for both modes with energy block by block.

The six crossings of `larix/spice.py`, two of them with the resistors and capacitors moving
apart, were last run with the lane, blocks and pam4 benches by `make crossings` on the cells
before the new bias and output cells (`doc/crossings.md`). `make crossings`, which now runs the
static bench too, has not been run again on the new cells. Single runs of the static bench at ss
with 0.665 V, 105 °C and R −15 % give a switched fraction of 0.975 (the LSB tap pair) and a pad
current of 7.44 to 7.59 mA there, and a scratch run of the blocks bench's operating deck gives a
return loss of 7.76 dB at the same crossing with C +10 % (`doc/design_notes.rst`, "Levels held").

The model's eye rows are estimates. The model superposes the transistor single-bit response
of each FFE code through a scikit-rf fit of the channel and assumes 0.01 UI rms Gaussian
random jitter, 1 mV rms Gaussian noise and no crosstalk. The IBIS-AMI eye is the far-end eye of
the same 127 PRBS7 bits, formed from the IBIS buffer's own step through the channel and the AMI
filter at FFE code 5, with jitter and noise off. In PAM4 it is the far-end eye of the pam4
bench's own 127 symbols through AMI_GetWave at the trained trim code and PAM4 FFE code 6. It is
5.1 % taller than the transistor eye at ss, with a far-end RLM of 0.974 against the
transistor's 0.983.

![Far-end eye at tt](doc/plots/eye_tt.png)
![Far-end PAM4 eye at tt](doc/plots/eye_pam4_tt.png)
![Bathtub at ss](doc/plots/bathtub_ss.png)
![PAM4 bathtub at ss](doc/plots/bathtub_pam4_ss.png)
![PAM4 bring-up at tt](doc/plots/training_pam4.png)
![Channel insertion loss](doc/plots/channel_loss.png)
![Routed logic](doc/plots/layout.png)

The logic goes through the stock OpenROAD flow on asap7 (`make flow`). In the CI run above
the routed layout of the logic with its PAM4 word path and level training, 3470 cells, had
4.7 ps of setup slack at the slow corner and 20.3 ps of hold slack at the fast corner, with the
5 % derate and the flow's extracted parasitics, and no router DRC marker. `doc/design.rst` gives
its constraints and figures. In that run the flow bench took 12.9 CPU minutes.

The NRZ and PAM4 eyes above come from `make lane` and `make pam4` on commit b5df672, on the
cells released before the new bias and output cells, and were not drawn again on them (159.4
mVppd and 0.942 UI at FFE code 5, and 42.2 mV and 0.493 UI for the worst of the three PAM4 eyes
at PAM4 FFE code 5). The bathtub and the PAM4 bathtub come from `python3 -m larix.model choose
--corner ss` and `choose-pam4 --corner ss` with `--workers 4 --plot` on commit 5a71f7b, the runs
that chose FFE code 5 in NRZ and PAM4 FFE code 6. The PAM4 bring-up comes from `make
training_pam4` on commit 2dccc7d. The channel's insertion loss comes from `make channel` and
the routed logic from `make layout_plot` after `make flow`. The rows that are not met yet, and
the parts not built yet, stand in `signoff/pending`.

## Views for board teams

`views/larix.ibs` is an IBIS 7.1 file of the pad pair, made by `python3 -m larix.ibis write`
from ngspice runs of the transistor driver at tt, ss and ff, which fill its typ, min and max
columns. It holds the V-I tables of each pad with the driver held in each state, the V-t
waveforms of both edges into 50 Ω to ground and to Vcc, C_comp with the on-die pad, and the
differential pin pair `padp`, `padn`. The tables are taken at the calibrated termination code
of each corner with the tap off, and every V-t table now starts and ends within 3.2 mV of its
V-I crossing. Its `[Algorithmic Model]` names the AMI library `larix_tx_x86_64.so` and its
parameter file `larix_tx.ami`, which lie beside it. Three figures of the file stand on
`signoff/pending`, each with a paragraph in the file's notes that says what a board team should
do: C_comp at ss is 351 fF against the plan's 330 fF, the max column's edges are slower than
typ's, and typ does not lie between min and max in every row of the V-I tables, because every
column's termination is calibrated to the same target and pulls up to its own Vcc.

The AMI library is C++, built by `make ami`, and carries both modes. In NRZ it applies only
what the IBIS buffer lacks, the FFE tap of the chosen code with the timing and weights fitted to
the transistor pulses of each corner (`python3 -m larix.ami fit`), so code 0 is the IBIS buffer
alone. In PAM4 (`Modulation` PAM4, `mode` pam4) it applies the PAM4 tap of both segments and
places the four levels where the transistor driver holds them at the trim code, both fitted
from the pam4 bench's runs (`python3 benches/pam4_lane.py ami-fit`). A board team keeps the
three files in one folder, loads `larix.ibs` in its channel tool, and sets `ffe_code` or
`pam4_ffe_code` (0 to 7, default 6) and `trim_code` (0 to 31, default 15). The `corner`
parameter follows the tool's IBIS corner (typ, min, max), which picks the fit of tt, ss or ff.
`doc/datasheet.rst` gives the parameters and `doc/design.rst` describes both views and how
their tables are meant.

## Wire loads

No analog block is drawn, so every wire load of the driver and feedback cells is doubled in
place of extraction, and every transmitter figure of the sign-off is from the schematic with
the driver wire loads ×2. `make wireloads` runs the lane and the blocks bench at tt, ss and ff
with single and doubled loads and writes `doc/wireloads.md`. The table below is taken from
that file, made on commit ba6d731, on the first output stack, with a 1 ps largest time step. It
has not been made again for the boosted stack. No row that held with single loads failed with
doubled loads.

| Figure | tt single → doubled | ss single → doubled | ff single → doubled |
|---|---|---|---|
| Far-end eye height (mVppd) | 205.5 → 202.6 | 166.4 → 164.5 | 201.5 → 199.2 |
| Far-end eye width (UI) | 0.919 → 0.913 | 0.887 → 0.891 | 0.919 → 0.914 |
| Step overshoot, tap off (%) | 0.13 → 0.05 | 0.25 → 0.47 | 0.44 → 0.36 |
| Rise time 20–80 %, tap off (ps) | 12.9 → 13.5 | 16.8 → 17.7 | 10.5 → 11.0 |
| Return loss to 8 GHz, worst (dB) | 9.29 → 9.04 | 8.99 → 8.75 | 9.58 → 9.27 |
| Rout after calibration, lowest (Ω) | 47.0 → 47.0 | 43.8 → 43.8 | 49.4 → 49.4 |
| De-emphasis at FFE code 7 (dB) | 5.78 → 5.74 | 6.27 → 6.42 | 6.13 → 6.10 |

## Clock phase

The 8 GHz clock rises 81 ps after `c0` in every bench. `make phasescan` moves it over one clock
period on the whole transistor transmitter and compares 64 PRBS7 bits at the pads at each
delay. On the cells released (commit 75c09b8, 161.4 minutes on four ngspice runs) the first bit
in error lies 31.88 and 30.00 ps at tt, 16.88 and 46.25 ps at ss and 42.50 and 19.38 ps at ff earlier and later from 81 ps. The plan's ±31 ps is not held, so
`phase_margin` stands on `signoff/pending`.

![Bit errors and pad eye against the clock delay](doc/plots/phase_scan.png)

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 models under `$PDK_ROOT/asap7`, Python 3.11
with the packages of `requirements.txt` (pyibis-ami among them), g++ for the AMI library,
Icarus Verilog (`iverilog`, `vvp`) and Yosys for the logic, the OpenROAD flow scripts under
`$FLOW_HOME` with OpenROAD and KLayout for its layout, and the sign-off command `signoff`,
which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

These commands do all the set-up on a fresh machine:

```
make lane     # the typical lane, with its eye plot in doc/plots/eye_tt.png
make pam4     # the typical PAM4 lane, with its eye plot in doc/plots/eye_pam4_tt.png
make logic    # synthesis check of rtl/ in Yosys, then the logic bench on made-up comparator tables and the level tables
make training # one bring-up from the logic bench on the replica's tables, plotted in doc/plots/training.png
make training_pam4 # one PAM4 bring-up with the level training, plotted in doc/plots/training_pam4.png
make flow     # larix_top through the stock OpenROAD flow on asap7 into build/flow, with its slacks and DRC
make ami      # the AMI library views/larix_tx_x86_64.so
make phasescan # the 8 GHz clock's delay after c0 over one period at tt, ss and ff, about 1.5 hours
make crossings # lane, blocks, pam4 and static at the six crossings, and a PAM4 lane trained at 25 C run cold and hot
make test     # the AMI library, pytest, then signoff run signoff/larix.toml
```

`make channel` redraws the channel plot, `make wireloads` the wire-load table and `make layout_plot`
the plot of the layout that `make flow` left. `make phasescan` moves the 8 GHz clock over
one period against the 2 GHz phases at tt, ss and ff and writes `doc/phase_scan.md` and its plot.
`python3 -m larix.ami fit` and `python3 benches/pam4_lane.py ami-fit` write the AMI library's NRZ and PAM4
headers from transistor runs at tt, ss and ff, and `python3 -m larix.ibis write` the IBIS file.
`python3 doc/datasheet_tables.py build/signoff/larix --commit HASH` writes the datasheet's
tables, `doc/datasheet_tables.rst`, from the folder of a whole `signoff run` made on commit HASH.
It reads the verdict from `report.json` and every figure from the bench logs under `spec/`, and it
stops with a message when a bench, a corner or a figure is missing. CI runs `.ci/run`, which calls `make test` and
prints `signoff/pending`.

## Benches and faults

| Bench | What it runs |
|---|---|
| `lane` | calibration at the corner, then PRBS7 through the channel on the whole transistor deck, with the eye, errors, energy by block, and the agreement of the model and of the IBIS-AMI views with the transistor eye |
| `blocks` | on the driver alone, with sources in place of the quarter-rate muxes: calibration at the corner, then the step, Rout in both data states, return loss, the eight FFE codes and their step ratios, tap skew, the output stack on its own at FFE codes 0 and 7 with the design current and 10 % over, the tails of every stage, the DC transfer from the main mux to the pads in NRZ and in PAM4 drive, and the model, with its PAM4 eye and its choice of the PAM4 FFE code at ss |
| `pam4` | calibration at the corner, then the level training (the level comparator's trip, operating points of the training patterns and `larix_level_cal` in Icarus on the comparator's answers), then 127 PRBS7 symbols at 16 GBd through the channel on the trained code, with the symbol errors, the three eyes, RLM, energy at 32 Gb/s, the held outer level and the static RLM with no trim, pulse runs of each segment for their skew and superposition, energy by block, at ss the model's eye of the same symbols, and at tt, ss and ff the IBIS-AMI eye of the same symbols through the library in PAM4 |
| `mismatch` | the calibration search on the replica and StrongARM, the trip of the level comparator, and the output cell with the bias cell (the LSB weight and the outer level), over 30 fixed seeds of threshold mismatch, and the RLM that the level training reaches with the level comparator's trip 3σ either side |
| `logic` | the cocotb testbenches of every logic block and the Icarus reset test |
| `flow` | `larix_top` through the stock OpenROAD flow on asap7, then the worst setup and hold slack at the slow and fast Liberty corners, each timed on its own with the extracted parasitics, and the router's DRC markers |
| `sta` | `larix_top` through the flow's synthesis alone, then the setup slack at the slow Liberty corner with ideal clocks, over every path and into the lanes |
| `static` | the driver's held levels from operating points at the register's reset codes: the static de-emphasis of the eight FFE codes in NRZ and the four PAM4 levels at tt, and at tt, ss and ff the switched fraction of the CG and tap pairs and the pad current in the held steady states |

Seven planted faults in `tests/faults/` must each be caught by the sign-off: the tap's sign
reversed in `ffe_leg` (`static_deemph_steps`, one code rising), the MSB gm3 loads at half their
value (`switched_fraction`, 0.974 at tt and 0.765 at ss in scratch runs of the static bench on the patched cells),
the LSB main mux's outputs
swapped into the LSB segment's gm1 (`static_pam4_level_order`, one of three level steps rising), two code bits crossed
in `tap_dac` (`static_deemph_steps`, two codes rising), the calibration stepping the wrong way
(`logic_failures`), the second level search with both inversions, which keeps the level
comparator's offset (`logic_failures`, through the planted-offset cases), and the lanes' output
delay taken from the word clock's period (`sta_setup_slack`, −1.39 ns). A fault reruns its row's
bench, so each is aimed at the shortest bench that sees it. The three circuit faults were
caught on the pam4 and blocks benches before, and the lanes' window on the whole flow
(`doc/design_notes.rst`, "Sign-off time").

## Layout of the repository

| Folder | What it holds |
|---|---|
| `cells/` | one subcircuit a file, all of them leaves except `mux4`, which is built of `cmos_latch` |
| `tx/` | the transmitter top and the driver under it |
| `channel/` | the package trace (generated by `larix/channel.py`), pads and receiver input |
| `rtl/` | the logic, one module a file, and the calibration and level training harnesses in `rtl/sim/` |
| `benches/` | the lane, blocks, pam4, mismatch and logic benches, and the block decks in `benches/cells/` |
| `larix/` | measurement (NRZ and PAM4), PRBS, waveform reading, channel fit, calibration, the model, the IBIS and AMI generators and ngspice running |
| `views/` | the IBIS file, the AMI parameter file, and the AMI library's source in `views/ami/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the cocotb testbenches in `tests/logic/`, the planted faults in `tests/faults/` and the cases |
