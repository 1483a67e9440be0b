Design review
=============

The findings below come from the design review of the plan, held before any design work with
only the specification and the plan to go on, from a second reading of the plan that added
two cases (S1 and S2), and from reviews of the first landing (L1 to L10) and of the third
(T1 to T15). Each finding
gives the failing case, its severity, the fix that went into the design and the test or run that
covers it. Where the covering part is not built yet, the table says so and the part is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS-input StrongARM pulls both outputs low in reset, so a NAND SR latch gives
       Q = Q̄ = 1 while the DAC latch is transparent and the loop opens.
     - blocker
     - NOR SR latch, which holds on 0/0.
     - ``tb/comparator.sp`` at the slow corner (``make comparator``, run by CI), which fails on
       any sample of the reset phase where Q and Q̄ are not complementary; the density rows.
   * - R2
     - At ss, 1.08 V, -40 C a short PMOS pair needs about 0.66 V source-gate voltage, so with
       vx1 at 0.30 V the tail falls into triode.
     - major
     - Input common mode 0.175 V, vx1 and vx2 at 0.25 V, each path's n-well tied to its source,
       pair length chosen at that corner.
     - Saturation margins of every pair and tail device printed by ``tb/loop1.sp`` and
       ``tb/loop2.sp`` at every corner; the density and loop rows at the slow corner.
   * - R3
     - At RC -20 % a -6 dBFS interferer at fs/13 + 0.3 MHz clips OTA1 and lifts the in-band
       floor from -79 to -71 dBFS.
     - major
     - Rin split in two with 20 pF differential between the midpoints; the model clips each OTA at
       its measured swing.
     - The input network is in ``cells/int1.spice``. The fold rows at tt under 8 mismatch samples,
       and ``make interferer`` (model, slow and fast corners, recorded in ``doc/interferer.rst``).
   * - R4
     - CHOP_EN falling mid-frame returns all three paths on one edge; CHOP_EN is asynchronous.
     - minor
     - CHOP_EN through two flops and applied only at a frame boundary; RST_N asserted
       asynchronously and released through two flops.
     - ``rtl/chopgen.sv``; the dc bench counts the chopping edges of every period at the driver
       outputs; the gen_bench and gen_reset rows (``rtl/chopgen_tb.sv``, ``rtl/reset_tb.sv``).
   * - R5
     - A direct path of Rz in series with C2 puts OTA2's closed-loop pole in every loop path and
       costs about 2.5 dB of SQNR at the fast RC corner.
     - blocker
     - Passive resistive sum at the comparator input (Ra from v2, Rb from the DAC2 node), OTA2
       loaded GBW of 400 MHz or more.
     - ``cells/comparator.spice``; OTA2 GBW printed by ``tb/loop2.sp``; the model sndr rows.
   * - R6
     - Loop coefficients derived for ideal OTAs lose 4 to 12 dB of SQNR with 250 MHz two-pole
       OTAs.
     - major
     - The model takes the measured OTA1 response and the second integrator's measured transfer.
       Rd2, the summing resistors and Rg were kept, because the sndr rows are met with them.
     - The model sndr rows at every corner and both temperature ends.
   * - R7
     - Chopping on the falling edge coincides with the DAC step, so path skew folds quantization
       noise to about -84 dBFS.
     - major
     - First the chopping flip-flops on the rising edge and the generator on the falling edge.
       The transistor spectrum (T15) then showed that edges 2.4 ns after the DAC step swap a
       virtual ground that has not settled. Now the flip-flops take the falling edge and the
       generator the rising edge (both clock branches inverted), and a four-stage delay line
       before the DAC predrivers puts the DAC1 edge's midpoint 0.26 to 0.47 ns after the
       chopping edges, so that the swap still comes ahead of the DAC step, not on it.
     - ``cells/clkbuf.spice``, ``cells/chopdrv.spice`` and ``cells/dac.spice``; the dc bench
       reads the chopping edges at the driver outputs and prints vx1 at them (project row
       vx1_chop at every corner); the model takes each path's measured chopping instant and
       refuses a chopping edge that is not ahead of the DAC edges; the fold rows, the
       sndr_mismatch row and the budget's chopper-path line show the result.
   * - R8
     - The 208-period truncation term is 0.017 FS at RC -21 %, and two independent windows can
       differ by more than 0.02 FS.
     - major
     - Budget recomputed; DAC switch under 1 % of Rdac1 at the slow corner; the model replays the
       transistor window from the transistors' states.
     - The density rows at every corner and under mismatch, and the agree row (the dc post
       replays each counted window in the model from the transistors' states).
   * - R9
     - A ten-times Miller capacitor in OTA1 leaves the model SNDR above 66 dB, so the planted
       fault would not be caught.
     - major
     - The planted model fault is a ten-times Miller capacitor in OTA2.
     - Not covered. The fault ``miller_ota2`` on the project row sndr_slow_hot does not catch
       it: the model SNDR with the fault is 66.2 dB at its worst (slow, 85 C), above the row's
       66 dB, and OTA2 does not slew with it in transistors (T6). It stays planted as a listed
       miss in ``signoff/pending``. The model-moving circuit fault that is caught is
       ``r2_narrow`` (T6).
   * - R10
     - The RC spread is -21 % to +24 % and its worst case (wcs, 85 C) is not a corner because the
       slow corner is cold.
     - minor
     - The model SNDR rows run at both temperature ends of each corner.
     - The sndr rows.
   * - R11
     - The second-integrator noise line ignored R2, Rd2 and Rcm2.
     - minor
     - Budget line set to -95 dBFS with Rcm2 counted.
     - The model's printed budget counts R2, Rd2 and Rcm2 in its resistor line and OTA2's noise
       in its OTA line.
   * - R12
     - Path A's gates act as a switched-capacitor resistor at vx1 and raise OTA1's noise gain; a
       large gate capacitance behind the chopper adds a pole near 0.5 to 0.9 GHz.
     - major
     - Gate capacitance at most 0.2 pF per device; the noise row says it is a static estimate.
     - Gate capacitance of every path printed by ``tb/loop1.sp``; ``tb/noise1.sp`` states the
       static estimate. The model switches each path's measured gate capacitance at its own
       chopping instants, with its sampled noise.
   * - S1
     - Wiring each Rb from the same side's DAC2 node gives the direct path the wrong sign
       (A0 = -1.3). At +0.5 FS the loop then settles into a 12-period limit cycle whose mean is
       still right, so the density rows pass while the noise shaping is damaged.
     - major
     - Each comparator input takes Rb from the opposite side's DAC2 node.
     - The dc bench reads the comparator summing node across every DAC change and fails the run
       when the step has the sign of the bit just fed back. The dc post prints the v2 swing of
       the model's replay against the transistors' as a figure; whether the replay runs the same
       loop is judged by track_v2 (T2), because the free-running swing refused runs whose
       forced-bit replay tracked the transistors within 1.3 to 1.9 % (doc/design_notes.rst).
   * - S2
     - The permitted input common mode of 0.225 V puts vx1 at 0.283 V, above the 0.27 V that the
       headroom rule allows, and no bench varied the input common mode.
     - major
     - Pair and tail sized for vx1 = 0.285 V at the slow corner. With fingers of 5 um or less
       the kit gives 0.53 to 0.55 V of source-gate voltage at L = 0.3 um, ss and -40 C, so the
       tail keeps 272 mV there.
     - ``tb/loop1.sp`` runs at 0.175 V and 0.225 V input common mode and prints the margins of
       both; the dc bench and the model's block decks (``tb/model/``) run the slow corner at
       0.225 V.

Review of the first landing
---------------------------

The landed netlists and benches were read again at design-review depth, with operating points of
int1 at ff, 1.32 V, 85 C and at ss, 1.08 V, 85 C (once from the benches' ideal bias and once from
the bias cell) and dc runs at three crossings of the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - loop1, loop2 and noise1 biased the OTAs from an ideal 10 uA and 0.45 V. The bias cell gives
       16.9 uA and 0.495 V at ff, 1.32 V, 85 C and about 0.57 times nominal at ss, -40 C.
     - major
     - Every block bench instantiates the bias cell and takes ib1, ib2 and vcm from it. loop1,
       noise1 and int1_op also hold the DAC nodes with the dac cell.
     - The pm_ota1, pm_cm1, pm_ota2, pm_cm2 and noise_int1 rows at every corner, and
       ``make crossed``.
   * - L2
     - With the real bias at ff, 1.32 V, 85 C the fold node of OTA1 sat at 0.337 V and its
       cascodes 114 mV inside triode, because the fold voltage followed Ib times Rcas.
     - major
     - A wide-swing cascode bias (a narrow diode at the cascode length in place of Rcas), fold
       sinks of twice the width. The fold node now sits at 175, 208 and 243 mV at the slow, typical
       and fast corners.
     - ``tb/int1_op.sp`` (schematic only) prints the margin of every stacked device at every
       corner; ``tb/loop1.sp`` prints OTA1's loaded gain and GBW.
   * - L3
     - At ss, 1.08 V, 85 C the density error was 0.022 to 0.030 FS, with the virtual ground sitting
       near +50 mV while d1p was high and near -7 mV while it was low.
     - major
     - The cause was not OTA1's sourcing. The integral CMFB node started at 0 V and was charged by
       about 2 uA into its 5 pF, so OTA1's output common mode had not settled when the count
       began, and one output sat near ground. The integral capacitor now hangs from the
       proportional CMFB node, so that it rises with the diode at start-up. The second stage is
       class AB as well, which brings the step error at ss, -40 C from 3.7 to 1.4 mV.
     - The project's row ``density_slow_hot`` (ss, 1.08 V, 85 C, at -0.5 and +0.5 FS); the dc bench
       prints the mean virtual-ground difference for each fed-back bit at every corner.
   * - L4
     - At ss, 1.08 V, 85 C the supply current reached only 0.835 of its final value at the first
       counted period, and the start-up bench loaded the bias with one small diode.
     - major
     - The start-up bench loads the bias cell with the whole modulator (both integrators, the
       comparator, the DAC, the clock buffer, the chopper drivers and the generator). The slow
       settling was OTA1's integral CMFB path, not the bias cell: v1's common mode took 130 to
       470 periods to settle, and the supply current alone did not show it at tt. A faster
       integral path (a stronger proportional path, a smaller integral capacitor, a faster
       class-AB bias corner) settles it within 10 mV by period 100. The supply current then
       still rose by 2.5 % at tt and 7 % at ss, -40 C across the window. A run with a probe in
       each block's supply showed that this tail was OTA1's bias line, not the bias cell:
       Rab went from 50 to 12.5 kOhm and OTA1's reference from 10 to 20 uA, and the warm-up is
       120 periods, or 170 at a 1.08 V supply.
     - The startup row with the whole modulator as load; the dc post fails a run whose supply
       current differs by more than 1 % between the first and last counted frames, or whose v1
       common mode moves by more than 10 mV across the window.
   * - L5
     - loop1 and noise1 read device internals and a node inside the C1 capacitor model, so they
       could not run on the extracted first integrator.
     - major
     - int1 brings out OTA1's outputs (op, on), the C1 plates with the CMFB sense (v1p, v1n) and
       the virtual grounds (vx1p, vx1n) as pins. loop1 breaks both loops between op and v1 with a
       voltage and a current injection and combines them by Tian's formula. Device readouts moved
       to ``tb/int1_op.sp``, which runs on the schematic only.
     - pm_ota1 and noise_int1 in ``signoff/zinchop.toml`` and pm_ota1 in ``signoff/int1.toml``, on
       the extracted block, with the same deck as on the schematic.
   * - L6
     - The 20 pF input capacitor had its bottom plate on one side only.
     - minor
     - Two 10 pF capacitors in anti-parallel. Each C1 has its top plate on the virtual ground, so
       that the bottom plate's substrate capacitance loads v1 rather than lowering the feedback
       factor at vx1.
     - LVS of ``signoff/int1.toml``; pm_ota1 and noise_int1 on the extracted block.
   * - L7
     - The low end of the input common mode (0.125 V) was never run.
     - minor
     - loop1 runs 0.125, 0.175 and 0.225 V and reports the worst. The dc bench takes the input
       common mode as a parameter.
     - pm_ota1 and pm_cm1 at every corner, and ``make crossed`` (doc/crossed_corners.rst).
   * - L8
     - Neither OTA's output common mode nor OTA1's sourcing was printed.
     - minor
     - loop1 prints OTA1's output common mode and its error against vcm, and the output current
       that OTA1 sources against the demand. loop2 prints OTA2's output common mode.
     - ``tb/loop1.sp`` and ``tb/loop2.sp`` at every corner.
   * - L9
     - The direct-path step was read with about 5 % of the v2 change left in.
     - minor
     - The subtraction is weighted by Rb/(Ra+Rb) = 0.948, read from the drawn lengths of the
       summing resistors in the comparator's netlist.
     - ``tests/test_dc_post.py`` and the dc bench.
   * - L10
     - The chopper driver wrote one flip-flop and its drivers out three times.
     - minor
     - One flip-flop and its drivers in ``cells/chopff.spice``, instantiated for each path in
       ``cells/chopdrv.spice`` behind one shared local clock.
     - The dc bench, which counts the chopping edges of every counted period.

Review of the third landing
---------------------------

The landed netlists, benches, layout script, model and logic were read again at design-review
depth, with short runs at one corner each and a whole-modulator sine run in transistors. The
table keeps what covers each case so far. A case marked open has no fix in this release yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At the slow corner every DAC1 edge drives vx1p - vx1n to about 70 mV, where one path's
       pair steers 68 % of its tail, 11 to 14 % below its small-signal slope. OTA1's loaded GBW
       is 138 MHz there on the extracted block, against 300 MHz.
     - major
     - Partly. The chopping edges now come where vx1 has settled, just ahead of the DAC edges
       (T15), so the swapped gates no longer carry the step's tail. The peak itself is the DAC's
       full-scale step into the second stage's output impedance, which neither a 0.7 ns RC edge
       on DAC1 nor a second stage 1.5 or 2 times wider brings near 21 mV, and it is open
       (doc/design_notes.rst).
     - The dc post prints ``vx1_peak_mv`` and ``vx1_chop_mv``, held by the project rows vx1_peak
       and vx1_chop at 21 mV at every corner, the level at which a path's pair at ss, 1.08 V,
       -40 C falls 1 % below its small-signal slope (tb/steering.sp: 21.6 mV, and 10.3 % at
       70 mV). In the CI run of 1d1d8ce vx1_chop reads 6.5 to 15.4 mV and passes at every
       corner (39.1 to 55.0 mV at ss, -40 C before); vx1_peak reads 59 to 82 mV and is listed in
       ``signoff/pending``.
   * - T2
     - With a DC input the agree row cannot fail, because charge balance fixes the bit density
       and the replay takes the DAC levels and timing from the run it is judged against.
     - blocker
     - The replay takes the DAC levels and timing and the chopping instants from the block
       decks. ``track_v2`` holds the model's per-period change of v2 over the first 26 counted
       periods, with the feedback held to the transistors' bits and the integrators' states
       rebuilt from 3 recorded periods, against the transistors'.
     - The project row track_v2 (at most 0.1) on every dc run. On the dc runs of the review's
       circuit the model read 0.013 to 0.049 at tt and fast and 0.109 at ss, 1.08 V, -40 C, and
       the broken model (no Rg, second integrator at 0.8) 0.143 to 0.231. In the CI run of
       1d1d8ce the model reads 0.009 to 0.033 at tt and fast and 0.210 to 0.254 at ss, 1.08 V,
       -40 C, where the pairs compress (listed in ``signoff/pending``). The v2 swing of the
       free-running replay is printed, no longer judged: at ff, 1.32 V, -0.5 FS it read 1.37
       in a run that track_v2 followed at 0.013.
       ``tests/test_replay.py`` replays a recorded tt window (tests/cases/) through both: 0.034
       against 0.213. Rg alone moves the figure only from 0.034 to 0.038, so the resonator is
       held by the notch test of T12.
   * - T3
     - DAC edge asymmetry is averaged away: under mismatch DAC1's rise and fall areas differ by
       up to 4.1 ps, which costs about 3 dB in the model.
     - major
     - The block deck times each DAC's rise and fall separately (delay, 10-90 % edge and the
       step's area time), at the corner and under each mismatch sample, and the loop moves each
       DAC on the edge of the direction it takes.
     - The project row sndr_mismatch (``fold.sndr_db`` at least 66 dB under the 8 fixed-seed
       samples at tt). In the CI run of 1d1d8ce DAC1's area times part by -3.9 to +1.6 ps under
       these samples and the SNDR reads 69.8 to 72.6 dB (-5.5 to +4.2 ps and 67.1 to 72.0 dB
       before the chopping moved). A delay line of small inverters in DAC1's data path, tried
       for the chopping repair, parted them by up to 10.8 ps and took the row to 63.3 dB, so the
       delay went into the DAC latch's shared clock instead. ``tests/test_loop.py`` shows a
       40 ps skew moving the bit density as predicted and changing sign with the directions. On
       the tt, 85 C parameters of ``tests/cases/`` the model gives 71.1, 67.5, 63.0 and 57.5 dB (mean of
       4 records) with DAC1's rise and fall areas parted by 0, 5, 10 and 20 ps, so a DAC1 that
       parts by 10 ps fails the row.
   * - T4
     - The budget's DAC line is a placeholder, each line is read from one noise-free record, and
       no test touches ``zinchop/budget.py``.
     - major
     - The SNDR is the mean of 8 records that differ in noise seed and tone phase, printed with
       its worst and its spread. Each line is measured over the same 8 records, a line within
       the floor's scatter prints a note instead of a number, and the bench prints the lines'
       power sum against the simulated in-band error.
     - ``tests/test_budget.py``: an injected white input noise is found by its line within
       1 dB, and a source 60 dB down prints no number. The model runs of the sndr bench at tt
       and slow put the budget's sum within 0.3 dB of the simulated error.
   * - T5
     - CI took 221.3 CPU-minutes, at least 111 minutes of a 120-minute limit on a 2-core
       machine.
     - major
     - The start-up fault and both model faults are judged on one-point rows of the project's
       own configuration (startup_slow_cold, sndr_slow_hot). The dc deck runs xtrtol=7 with
       rshunt and a 300 ps maximum step, loop1's sourcing transient a 0.3 ns maximum step, and
       the startup bench 6 us past the ramp (doc/design_notes.rst has the runs).
     - The CPU time that ``.ci/run`` prints. No per-bench table is printed yet.
   * - T6
     - The model-moving circuit fault is not caught: ten-times Miller capacitors in OTA2 give
       66.2 dB at slow, 85 C, and in transistors OTA2 never slews with them.
     - major
     - The Miller fault stayed planted. R2 drawn at w = 0.5 um in the second integrator
       is planted as well.
     - The fault ``r2_narrow`` on the project row sndr_slow_hot (62.68 dB in the CI run of
       c005664, against 66 dB). With the SNDR now the mean of 8 records, the Miller fault is
       caught there too, by 0.08 dB (65.92 dB), so it is no longer a listed miss.
   * - T7
     - RST_N falling mid-frame gives up to three chopping edges in one period. The generator
       bench skips the check there, and the cosimulation deck with CHOP_EN dropped mid-frame is
       run by nothing.
     - minor
     - Open.
     - Nothing yet. The dc post prints ``chop_bad_periods`` with no row.
   * - T8
     - Deleting the period counter's reset is not caught by the reset test, and the generator
       bench's reference mirrors the design.
     - minor
     - Open.
     - Nothing yet.
   * - T9
     - Pending rows and review claims were untrue: OTA1's loaded GBW, the devices in its
       common-mode loop, the ideal sources that benches still hold, which deck prints margins,
       and two different figures named ``ota1_gbw_mhz``.
     - major
     - Open.
     - Nothing yet.
   * - T10
     - OTA1's output common mode sits 26.9 to 28.6 mV above vcm at ff, 1.32 V, 85 C, though the
       netlist's comment says the integral path removes the error.
     - minor
     - Open.
     - Nothing yet.
   * - T11
     - Drawn int1: the phase lines of path C couple ten times more charge into vx1 than the
       others, Rg and the sense resistors are not in common centroid, and the kit's Magic
       rules extract no n-well capacitance.
     - minor
     - Open.
     - Nothing yet.
   * - T12
     - ``tests/test_loop.py`` passes a loop with Rg's sign flipped or without Rg.
     - minor
     - The test reads the notch itself: the in-band error between 0.6 and 0.85 MHz must sit
       10 dB below that of the same loop without Rg, on the same seed.
     - ``tests/test_loop.py``, where the loop with Rg flipped and the loop without Rg both fail
       the check.
   * - T13
     - ``.ci/run`` checks for none of Yosys, OpenROAD, OpenSTA, $FLOW_HOME and $PDK_ROOT.
     - minor
     - Open.
     - Nothing yet.
   * - T14
     - ``make dc`` starts 13 dc runs where the README names three.
     - minor
     - Open.
     - Nothing yet.
   * - T15
     - The whole modulator in transistors gives 67.8 dB SQNR plus distortion at tt and 61.0 dB at
       ss, 1.08 V, 85 C with wcs passives, against a noise-free model spread of 69.5 to 78.1 dB
       and 68.8 to 75.7 dB.
     - blocker
     - The mechanism was found: each chopping edge swapped one path's gates between vx1p and
       vx1n 2.4 ns after the DAC1 edge, while vx1 still held what depends on the bits before
       (28 mV rms at ss, 85 C); with the choppers held a 1024-period record at ss, 85 C had its
       in-band error 14.8 dB lower. The chopping edges now come from the falling clock edge, just
       ahead of the DAC edges, which the DAC latch's delayed clock holds 0.28 to 0.65 ns later
       (R7), so the gates swap a settled virtual ground (6.5 to 15.4 mV). In 1024-period records
       the in-band error went from -68.9 to -70.5 dBc at tt and from -60.6 to -69.1 dBc at ss,
       1.08 V, 85 C, at the low edge of the model's 16 tone phases (worst -70.2 and -69.3 dBc),
       and reads -72.5 dBc at ff, 1.32 V, 85 C. The cold corner is open: at ss, 1.08 V, -40 C
       a record reads -54.9 dBc with 14.5 mV at the chopping edges, against a model mean of
       -73.2 dBc, and -75.7 dBc with the choppers held; with xtrtol=3 it reads -55.5 dBc, so
       the excess comes with the chopping but not from vx1 at its edges, and its cause is not
       found.
     - doc/design_notes.rst (Transistor spectrum) has every diagnostic run, and the project row
       vx1_chop holds vx1 at the chopping edges at every corner (met in the CI run of 1d1d8ce,
       missed at 39 to 55 mV by the circuit before). ``make spectrum`` (outside CI) has not
       been run on this circuit, so doc/transistor_spectrum.rst still shows the
       delayed-chopping trial. Listed in ``signoff/pending`` as transistor_sndr.
