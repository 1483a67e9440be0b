# Zinchop

Zinchop is a second-order continuous-time delta-sigma modulator for the direct-sampling AM-band
receiver of an IHP SG13G2 radio chip. It samples at 208 MHz with a 1-bit quantizer and aims at
66 dB SNDR from 20 kHz to 1.6 MHz, from one 1.2 V supply. Full scale is 0.8 Vppd, so a DC input of
+0.5 FS is +0.2 V between INP and INN and gives a mean bitstream of +0.5.

The first integrator is active-RC around a two-stage Miller OTA whose input stage is split into
three chopped paths. Path A is chopped near fs/2 and paths B and C at fs/26, staggered so that
every sampling period holds exactly one chopping edge. That removes the 1/f noise of the input
pairs without folding quantization noise or interferers into the band. The scheme follows the
multi-path multi-frequency chopping of Javvaji et al., "A 6GHz Multi-Path Multi-Frequency
Chopping CT ΔΣ Modulator achieving 122dBFS SFDR from 150kHz to 120MHz BW" (VLSI 2023, section
"Proposed Chopping Technique").

```
             2 x Rin   vx1 +--------+ v1  R2   vx2 +--------+ v2  Ra  +------------+ SR  +-----------+
INP/INN --/\/\--+--/\/\--+--| OTA1   |---/\/\---+---| OTA2   |--/\/\--+--| StrongARM  |----| DAC latch |--+--> DOUT
                = 20 pF  |  | 3 paths|   C1     |   | C2     |        |  | + NOR latch|    | (CLK low) |  |
                         |  +--------+          |   +--------+   Rb --+  +------------+    +-----------+  |
                         +-- Rdac1 <-- DAC1 <---+--- Rdac2 <-- DAC2 <------------------------------------+
                         +-- Rg <----------------------- v2 (cross-coupled)
CLK -> clkbuf -> comparator, DAC latch, chopdrv, chopgen        RST_N, CHOP_EN -> chopgen -> chopdrv -> 3 paths
bias (constant gm, start-up) -> OTA1, OTA2, VCM = 3/8 VDD        VREFP -> DAC1, DAC2
```

Each comparator input takes Ra from its own side of v2 and Rb from the opposite side's DAC2
node, so the direct path pulls the comparator input against the bit just fed back.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the pins, the operating conditions,
every row with its figure at each corner, the model's error budget and the main curves. The
table below is the same run in short: the worst value of each row at each corner from
`.ci/run` on a clean clone of commit 1d1d8ce. Transistor figures are ngspice 45 on the whole
modulator with the first integrator as Magic's capacitance-only extraction (its parallel
fingers merged into one instance with a multiplier by `tools/merge_fingers.py`) and every other
block as its schematic. Model figures are estimates of the Python model on block parameters
simulated by the same command at the same corner.

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| density_tt | at most 0.03 FS | 0.006163 |  |  | transistors, first integrator extracted |
| density | at most 0.03 FS | 0.006163 | 0.003968 | 0.009615 | transistors, first integrator extracted |
| density_mismatch | at most 0.03 FS | 0.01315 |  |  | transistors, first integrator extracted |
| power | at most 5 mW | 2.965 |  |  | transistors, first integrator extracted |
| pm_ota1 | at least 55 deg | 67.68 | 70.21 | 64.72 | transistors, first integrator extracted |
| pm_cm1 | at least 45 deg | 49.27 | 49.73 | 48.58 | transistors, first integrator extracted |
| pm_ota2 | at least 55 deg | 69.5 | 72 | 66.95 | transistors, schematic, OTA1 as behavioural sources |
| pm_cm2 | at least 45 deg | 55.42 | 60.32 | 50.31 | transistors, schematic, OTA1 as behavioural sources |
| startup | at most 2 us | 0.33 | 0.45 | 0.27 | transistors, first integrator extracted |
| noise_int1 | at most 20 nV/rtHz | 16.26 | 17.31 | 15.38 | transistors, first integrator extracted, static .noise estimate |
| sndr | at least 66 dB | 71.34 | 69.77 | 70.24 | model, on block decks with the first integrator extracted |
| sndr_stretch (stretch) | at least 72 dB | 71.34 | 69.77 | 70.24 | model, on block decks with the first integrator extracted |
| fold | at most -80 dBFS | -93.9 |  |  | model, on block decks with the first integrator extracted |
| fold_stretch (stretch) | at most -90 dBFS | -93.9 |  |  | model, on block decks with the first integrator extracted |
| agree | at most 0.02 FS | 0.009615 | 0 | 0.009615 | model replay against the transistors, first integrator extracted |
| gen_bench | at most 0 count | 0 |  |  | logic simulation (Icarus) |
| gen_reset | at most 0 count | 0 |  |  | logic simulation (Icarus) |
| flow_route | at most 0 count | 0 |  |  | routed layout (OpenROAD, OpenSTA) |
| flow_setup | at least 0 ns | 1.011 |  |  | routed layout (OpenROAD, OpenSTA) |
| flow_hold | at least 0 ns | 0.1192 |  |  | routed layout (OpenROAD, OpenSTA) |
| density_slow_hot | at most 0.03 FS |  | 0.004042 |  | transistors, first integrator extracted |
| vx1_peak | at most 21 mV | 69.28 | 82.2 | 64.58 | transistors, first integrator extracted |
| vx1_chop | at most 21 mV | 7.33 | 15.36 | 8.495 | transistors, first integrator extracted |
| track_v2 | at most 0.1 | 0.03291 | 0.2541 | 0.01331 | model replay against the transistors, first integrator extracted |
| sndr_mismatch | at least 66 dB | 69.77 |  |  | model, on block decks with the first integrator extracted |
| startup_slow_cold | at most 2 us |  | 0.36 |  | transistors, first integrator extracted |
| sndr_slow_hot | at least 66 dB |  | 69.77 |  | model, on block decks with the first integrator extracted |

The corner-free rows of the generator (gen and flow) stand in the tt column. In the CI run of
1d1d8ce `signoff run` ended in SIGNOFF PASS for `signoff/int1.toml` (DRC, LVS, pm_ota1 on the
extracted block and its layout fault) and SIGNOFF OPEN for `signoff/zinchop.toml`, open on the
project rows vx1_peak and track_v2, which `signoff/pending` lists. Every row of the
specification passed, the project row vx1_chop now passes at every corner, and all five
planted faults were caught. The model's budget puts quantization, with the OTAs' finite gain
and bandwidth and the RC spread in it, 8 to 13 dB above every noise line at every corner, so
the margin to 66 dB (3.8 dB at slow, 85 C) is set by the RC spread and the loop accuracy, not
by noise.

The transistors now bear the model out more closely, but not at every corner. A design-review
run of the whole modulator in transistors with a -6 dBFS sine on bin 4 of 4096 counted periods
(203 kHz), first integrator extracted, gave 67.8 dB of SQNR plus distortion at tt and 61.0 dB
at ss, 1.08 V, 85 C with wcs passives on the circuit before, where the model without noise
spreads from 69.5 to 78.1 dB and from 68.8 to 75.7 dB over 8 tone phases. The mechanism was
found (doc/design_notes.rst, Transistor spectrum): every chopping edge swapped one path's
input gates between vx1p and vx1n 2.4 ns after the DAC1 edge, while vx1 still held a tail of
the DAC step that depends on the bits before. The chopping edges now come from the falling
clock edge, just ahead of the DAC edges, and the DAC latch opens on a copy of the clock delayed
by four inverters, so that the DAC edges follow 0.28 to 0.65 ns later. vx1 at the chopping
edges reads 6.5 to 15.4 mV in the CI run of 1d1d8ce (39 to 55 mV at ss, -40 C before), and
the vx1_chop row passes at every corner. In 1024-period records (tone on bin 2, Hann window,
the in-band bins above the tone) the in-band error went from -68.9 to -70.5 dBc at tt and from
-60.6 to -69.1 dBc at ss, 1.08 V, 85 C, at the low edge of the noise-free model's 16 tone
phases (worst -70.2 and -69.3 dBc); at ff, 1.32 V, 85 C it reads -72.5 dBc, inside them.
At ss, 1.08 V, -40 C the record reads -54.9 dBc against a model mean of -73.2 dBc, and
-75.7 dBc with the choppers held: there the chopping still costs about 20 dB with only 14.5 mV
on vx1 at its edges, and the cause is not found. The 4096-period records of `make spectrum` take about two hours of one core each
and have not been run on this circuit, so
[doc/transistor_spectrum.rst](doc/transistor_spectrum.rst) still shows the delayed-chopping
trial circuit (70.7 dB at tt and 65.0 dB at ss, 1.08 V, 85 C). `signoff/pending` lists the
distortion as transistor_sndr, with the rows vx1_peak and track_v2.

The planted faults, each a patch that `signoff run` applies to a copy:

| fault | patch | caught by |
|---|---|---|
| startup_tied_off | the bias start-up device's gate tied to VSS | the project row startup_slow_cold (6 us, the window printed as a lower bound) |
| output_chopper_swap | one output-chopper connection of path B swapped in the layout script | LVS of `signoff/int1.toml` |
| generator_slip | path A also flips in the period where C flips | the gen_bench row (3520 failures) |
| r2_narrow | R2 of the second integrator drawn at w = 0.5 um instead of 1 um | the project row sndr_slow_hot (64.27 dB) |
| miller_ota2 | both Miller capacitors of OTA2 typed ten times too large | the project row sndr_slow_hot, by a small margin (65.88 dB, worst record 65.11 dB) |

The start-up fault and both model faults are judged on one-point rows of the project's own
configuration, each one run of a locked row (startup at ss, 1.08 V, -40 C with the 0.1 us ramp,
sndr at ss, 1.08 V, 85 C), so that each fault costs one simulation (figures of the CI run of
1d1d8ce). The Miller fault is caught by only 0.12 dB. The model takes the faulty second
integrator's measured transfer, and its mean SNDR falls by 3.9 dB, from 69.77 to 65.88 dB; a
single record scattered by about 1.8 dB with the
tone's phase, so the earlier single-record figure of 66.20 dB let it pass. In a dc run with the
fault, made for the review of the third landing, OTA2's pair was steered at most 0.22 of its
tail, so OTA2 never slews and the linear model is right about it.

![model output spectrum at -6 dBFS, 200 kHz, tt](doc/model_spectrum.png)

### The model

`zinchop/loop.py` simulates the loop exactly between the events of each clock period (the
comparator decision, the one chopping edge and the DAC edge), with OTA1's loaded response and
the second integrator's transfer fitted from AC runs of the drawn block in situ, and each path
switching its own gate capacitance, offset and noise at its own instant, and each DAC moving on
the measured edge of the direction its bit takes. `zinchop/params.py`
runs the block decks of `tb/model/` through the sign-off header and netlist, so every figure
is from the corner of that run. `zinchop/budget.py` prints the in-band budget, and
`zinchop/spectrum.py` the SNDR and tone measures, which are tested on synthetic sines with known
answers. The SNDR is the mean of 8 records that differ in noise seed and tone phase, printed
with its worst and spread, and the budget's lines are measured over the same records and set
against the simulated in-band error. The dc post replays each counted window in the model with
the DAC and chopping timing of the block decks (the agree row), prints the v2 swing of that
free-running replay against the transistors' as a figure, and prints `track_v2`: the model's per-period
change of v2 with the feedback held to the transistors' bits, against the transistors', which a
model without Rg and with its second integrator at 0.8 fails (the track_v2 row and
`tests/test_replay.py`). `make interferer` sweeps a -6 dBFS interferer near fs/13 and
fs/26 at the slow and fast corners and writes [doc/interferer.rst](doc/interferer.rst); the
folded tone stayed at -88 dBFS or below there (runs of the circuit before the chopping edges
moved to the falling clock edge, not run again since). `make plots` remakes the curves of the
datasheet. Where the closest fit of OTA1's response leaves the loop filter with a growing mode,
the model takes the next fit and says so in its notes (`tests/test_loop.py`, on a recorded
mismatch sample).

A fold run, its block decks included, takes 39 to 50 CPU-seconds (the eight mismatch samples
at tt of the CI run of commit 1d1d8ce, by the model's own count of its CPU time and its
simulations'; 21 to 26 s in the CI run of ef2f08a, before the block deck's timing window grew
from 11.5 to 31.5 periods). The sndr bench, with its 8 records for the SNDR and for each of the
six budget lines, took 62 to 66 CPU-seconds in the same run, and these times move with the load
of the machine.

### The generator

`rtl/chopgen.sv` is simulated with the transistors through d_cosim. `rtl/chopgen_tb.sv` checks
it against a period-by-period reference model under directed and fixed-seed random enable and
reset sequences, and `rtl/reset_tb.sv` drives every input unknown, asserts reset and counts
unknown outputs; `rtl/gen_check.sh` runs both (the gen rows). `flow/flow.sh` takes the
generator through the kit's stock OpenROAD flow in `build/flow` and times the routed result with
OpenSTA at the slow and the fast Liberty corner, each alone with a 5 % derate (the flow rows).

### Run cost

`.ci/run` on a clean clone of commit 1d1d8ce beside the project, alone on the machine with an
empty HOME, took 143.1 CPU-minutes (141.5 user and 1.7 system) in about 25 minutes on 8 cores.
On a 2-core machine that is at least 72 minutes of CI's 120. The CI run of dfab183, which
changed only documents and `signoff/pending` text, printed 168.7 CPU-minutes, with the same
Newton iteration count in every dc run: the host ran slower (the dc runs took 102.4 CPU-minutes
against 89.7, the model benches 80 to 93 s against 62 to 66 s), so on a slow host CI now goes
past its 150 CPU-minutes, and `signoff/pending` lists it (dc_cpu_time). The CI run of e1c69c2, with the
time-step guide in every dc run and two transistor runs sharing the machine at the lowest
priority, took 172.0 CPU-minutes, which is why the guide now sits only in the runs below
1.1 V. The CI run of ef2f08a, before the chopping edges moved, took 125.9 CPU-minutes, that of
44d1930 140.3 and that of 09a01a2 221.3.

The 19 dc runs are most of it: 89.7 CPU-minutes by ngspice's own timer, 165 to 404 s a run with
eight runs sharing 8 cores (113,000 to 185,000 Newton iterations; 73.0 CPU-minutes and 107,000
to 153,000 iterations in the CI run of ef2f08a). The chopping edges no longer fall in the short
steps that follow the rising edge, and the runs at 1.08 V carry the time-step guide. Each
starts from the operating point with the integrators held at balance, settles for 64 periods
(100 at a 1.08 V supply) and counts 208. The cut from 09a01a2 came from ngspice's usual
truncation tolerance (xtrtol=7 instead of 3, which the d_cosim generator would otherwise set to
1), a 300 ps maximum step between the clock edges and rshunt, which holds a resistor's internal
node that went singular with the larger steps; the bit density moved by at most one bit against
the old settings in every run compared. Besides that, loop1's sourcing transient takes a 0.3 ns
maximum step, the startup bench ends 6 us after its ramp instead of 12, and the start-up and
model faults each rerun one simulation on a one-point row instead of the locked row's every
corner and temperature. doc/design_notes.rst has the runs behind each change. Each dc post also
runs the block decks with the modulator's timing for its replay, and the model bench runs 8
records of 32768 periods for its SNDR and each budget line, 62 to 66 CPU-seconds a bench.

The crossings of the specification's ranges that no locked corner names (ss at 1.08 V and 85 C,
ff at 1.08 V and 85 C, ff at 1.32 V and -40 C, ss with bcs passives, ff with wcs passives, and
the input common mode at 0.125 V and 0.225 V) are run by `make crossed`, which writes
[doc/crossed_corners.rst](doc/crossed_corners.rst). The density at ss, 1.08 V, 85 C is a row
of the project's own (density_slow_hot). The last crossings run, at b281711 with the dc deck's
present settings, met every row where a figure was printed, and the dc post refused 3 of its 27
dc runs (listed as crossed_dc in `signoff/pending`): one for a supply drift of -1.04 % and two
whose model replay swung v2 by 1.47 and 2.13 times the transistors' swing.

The first integrator is 272 um by 414 um. The three paths sit in common centroid
(A B C C B A, with dummies) on the tail, pair and chopper rows, the fold sinks are interleaved,
and the two sides' input and DAC resistors alternate.

![first integrator layout](doc/int1_layout.png)

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines and in
CI, together with ngspice 45, Icarus Verilog, Magic, netgen, KLayout and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

On a fresh machine, the main job (the typical-corner dc run, printing the bit density for
-0.5, 0 and +0.5 FS) is

    make dc

and the tests (unit tests of the measurement and model code, and the comparator latch deck at
the slow corner) are

    make test

`make layout` draws the first integrator with Magic into `build/layout/int1.gds` (the build does
it too). `make crossed` runs the crossings described above, `make interferer` the interferer
sweep, `make plots` the datasheet's curves (it installs matplotlib into the venv), `make
spectrum` the whole modulator in transistors with a -6 dBFS tone for 4096 periods at tt and at
ss, 1.08 V, 85 C (two runs of over an hour of one core each, then `make spectrum-report` writes
the page), `make gen-check` the generator's benches and `make flow` its flow. `signoff sim
signoff/zinchop.toml steering --corner slow` prints the steering curve of one input path of
OTA1, from which the virtual-ground rows take their limit. One bench at one corner is
`make sim BENCH=model CORNER=slow`.

`.ci/run` installs what it needs, builds everything from source, runs the tests and then
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`, which lists every
row not met yet and every part not built yet, and ends with the CPU time of the whole run.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one block per file as a hand-written SPICE subcircuit, and the top level `zinchop.spice` |
| `layout/` | the Magic script that draws the first integrator from its schematic, its helpers, and `extract.toml`, which names the drawn block for `signoff extract` |
| `rtl/` | the chopping-sequence generator (run in ngspice through d_cosim), its testbench and reset test |
| `flow/` | the generator's stock OpenROAD flow script, its configuration, constraints and timing script |
| `tb/` | the ngspice benches, the model's block decks in `tb/model/`, and `crossed.toml` with the corners that only `make crossed` runs |
| `tools/` | the crossing runner, the plots, the datasheet table, the interferer and transistor-spectrum reports and the finger merge of the extracted first integrator |
| `zinchop/` | the Python model (loop, block parameters, spectrum measures, budget, replay) and the code that turns simulator output into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes, the crossings and interferer reports and the curves |
