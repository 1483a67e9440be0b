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

The rows of `signoff/zinchop.toml` are judged on the whole modulator in transistors, simulated
with ngspice 45. The first integrator is the drawn block: Magic's capacitance-only extraction,
in which `tools/merge_fingers.py` writes the parallel fingers of each device as one instance with
a multiplier (539 transistors become 62, and every wiring capacitance stays). Every other block
is its schematic, with junction areas on every device and estimated wire loads. `signoff/int1.toml`
judges DRC, LVS and pm_ota1 on the same extraction. The merge changes no figure: loop1 at tt gave
67.68 degrees on both the merged and the unmerged netlist. Each cell below is the worst value at
that corner over the row's supplies, temperatures and inputs, from `.ci/run` on a clean clone.
No figure comes from the Python model, which is not built yet.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| density_tt, density (FS) | 0.03 max | 0.0131 | 0.0057 | 0.0125 | dc at -0.5, 0 and +0.5 FS, first integrator extracted |
| density_mismatch (FS) | 0.03 max | 0.0131 | | | dc at tt, 4 fixed-seed mismatch samples at -0.5 and +0.5 FS, extracted |
| density_slow_hot (FS) | 0.03 max | | 0.0056 | | dc at ss, 1.08 V, 85 C, -0.5 and +0.5 FS, extracted (the project's own row) |
| power (mW) | 5 max | 2.95 | | | dc at 0 FS, extracted |
| pm_ota1 (deg) | 55 min | 67.7 | 70.2 | 64.7 | loop1 on the extracted first integrator, in both configurations, worst of vdd 1.08/1.32 V, -40/85 C and input common mode 0.125/0.175/0.225 V |
| pm_cm1 (deg) | 45 min | 49.3 | 49.7 | 48.6 | loop1, as above |
| pm_ota2 (deg) | 55 min | 69.5 | 72.0 | 67.0 | loop2, worst of vdd and temperature, schematic (OTA1 as behavioural sources) |
| pm_cm2 (deg) | 45 min | 55.4 | 60.3 | 50.3 | loop2, as above |
| startup (us) | 2 max | 0.33 | 0.45 | 0.27 | startup with the whole modulator as load, worst of ramp 0.1/10 us and -40/85 C, extracted |
| noise_int1 (nV/rtHz) | 20 max | 16.26 | 17.31 | 15.38 | noise1 at -40 and 85 C, static estimate with the choppers held, extracted |
| sndr, fold, agree, gen and flow rows | | | | | not built yet, listed in `signoff/pending` |

The table is from `.ci/run` on a clean clone of commit a413ddc with an empty HOME, which ended
in SIGNOFF PASS for `signoff/int1.toml` and SIGNOFF OPEN for `signoff/zinchop.toml` (open only
on the rows that `signoff/pending` lists). Every dc run of it held exactly one chopping edge in
each of the 208 counted periods, and the supply current of its first and last counted frames
agreed within 1 %.

`signoff/int1.toml` also passes DRC (the kit's KLayout deck), LVS and its planted fault (one
output-chopper connection of path B swapped in the layout script, which LVS catches).

The dc post refuses a run whose supply current differs by more than 1 % between the first and
last counted frames (the CI runs above stayed within 0.54 %), or whose OTA1 output common mode
moves by more than 10 mV across the window.

![v2, comparator input and DOUT at -0.5 FS, fast corner](doc/dc_fast_minus_half_fs.png)

The plot shows the first 52 counted periods of the fast-corner dc run at -0.5 FS (from the CI
run of commit dd5218e, with the first integrator as its schematic and before the change of
OTA1's bias line). It was made by `tools/plot_dc.py` (which needs matplotlib) from
that run's record. The direct path shows as the step of the comparator input (cp - cn) just
after each falling clock edge where DOUT changes.

The first integrator is 272 um by 414 um. The three paths sit in common centroid
(A B C C B A, with dummies) on the tail, pair and chopper rows, the fold sinks are interleaved,
and the two sides' input and DAC resistors alternate. The picture was made by `make layout-plot`.

![first integrator layout](doc/int1_layout.png)

The crossings of the specification's ranges that no locked corner names (ss at 1.08 V and 85 C,
ff at 1.08 V and 85 C, ff at 1.32 V and -40 C, ss with bcs passives, ff with wcs passives, and
the input common mode at 0.125 V and 0.225 V) are run by `make crossed`, which writes
[doc/crossed_corners.rst](doc/crossed_corners.rst). The density at ss, 1.08 V, 85 C, where the
first landing lost its gain, is a row of the project's own (density_slow_hot).
Its last run, on the final circuit, met every row at every crossing except two dc runs at
+0.5 FS, which the dc post refused for a supply drift just over 1 % (listed in `signoff/pending`).

### Run cost

One typical-corner dc run (329 periods, of which 120 are warm-up) on the drawn first integrator
takes about 210,000 Newton iterations, and 419 to 436 s by ngspice's own timer with eight runs
sharing 8 cores (`signoff sim signoff/zinchop.toml dc --corner tt`), or 884 to 936 s in the CI
run below, where about fourteen runs shared them. That is above the plan's
5 CPU-minutes. About 85 % of it is the evaluation of the devices (253 PSP transistors after the
merge of the extracted fingers), and the rest is the matrix. The merge keeps the drawn block at
62 transistors, but its wiring capacitance and resistor segments still make a time point about
40 % dearer than on the schematic, and the faster bias line took the warm-up from 130 to 120
periods (170 at a 1.08 V supply). Trapezoidal integration with `xtrtol=5` cut the iterations to
131,000 and was within one bit at every corner on the design before the bias-line change, but it stopped the generator's Icarus shim with
a time reversal at ss, 1.08 V, 85 C, so the deck keeps gear with `xtrtol=3`. `.ci/run` ends by
printing its CPU time (bash `times`). The CI run of the table took 240.6 CPU-minutes with `make crossed`
running beside it on the same 8 cores. A second run of the whole of `.ci/run` on a clean clone of
commit c9374a5 beside the project (empty HOME), alone on the machine, gave the same figures and
took 195.5 CPU-minutes (194.0 user and 1.5 system) in about 37 minutes, just under the
200 CPU-minutes that a 2-core machine can carry inside CI's 120 minutes. The 19 dc runs are most
of it.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines and in
CI, together with ngspice 45, Icarus Verilog, Magic, netgen, KLayout and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

On a fresh machine, the main job (the typical-corner dc run, printing the bit density for
-0.5, 0 and +0.5 FS) is

    make dc

and the tests (unit tests of the measurement code, and the comparator latch deck at the slow
corner) are

    make test

`make layout` draws the first integrator with Magic into `build/layout/int1.gds` (the build does
it too), and `make crossed` runs the crossings described above.

`.ci/run` installs what it needs, builds everything from source, runs the tests and then
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`, which lists every
row not met yet and every part not built yet, and ends with the CPU time of the whole run.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one block per file as a hand-written SPICE subcircuit, and the top level `zinchop.spice` |
| `layout/` | the Magic script that draws the first integrator from its schematic, its helpers, and `extract.toml`, which names the drawn block for `signoff extract` |
| `rtl/chopgen.sv` | the chopping-sequence generator, run in ngspice through d_cosim |
| `tb/` | the ngspice benches, and `crossed.toml` with the corners that only `make crossed` runs |
| `tools/` | the crossing runner, the dc plot and the finger merge of the extracted first integrator |
| `zinchop/` | Python code that turns simulator output into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, the crossings report and the layout picture |
