Design notes
============

These are the failures we met while building the first cut of every block and the whole loop,
each with its cause and the fix that went in. All of them were seen in schematic simulations
with ngspice 45 on the SG13G2 models.

First integrator (OTA1 and int1)
--------------------------------

Operating point of the loop bench railed
   With the DAC held at VREFP and VSS, 200 uA of differential current flows into an integrator
   that has no DC feedback. The loop1 bench now closes a very slow servo on its input, far below
   every crossover, so the operating point is that of a converting loop.

Wide PMOS fingers
   Single fingers wider than about 10 um raise the model's threshold by about 0.25 V. Every PMOS
   of OTA1 uses fingers of 5 um or less.

No room for a CMFB tail
   A tail device does not fit under the 0.45 V output common mode at 1.08 V. The CMFB amplifier
   uses degenerated sense and reference devices without a tail, whose currents cancel at balance.

Output common mode off by 80 to 100 mV
   Mirror fingers of unequal width and fold sinks at another drain voltage than their reference
   moved the output common mode. Equal finger widths, a cascode replica on the sink reference and
   an integral CMFB path through a 5 pF capacitor fixed it.

Common-mode phase margin of 21 degrees at -40 C and 1.08 V
   The v1 common mode couples through C1 into the pair sources, and the tails' output conductance
   near the knee turns that into fold current, which is positive feedback. Cross-coupled 0.7 pF
   capacitors (which add capacitance for the common mode and take it away for the difference)
   and a lower proportional CMFB gain brought it to 65 degrees or more.

Cascode near triode at the fast corner, 85 C
   The first-stage output sat at 0.29 V. A second-stage device of 40 um by 0.15 um raises its
   gate voltage and keeps the cascodes saturated.

Static noise of 16.8 nV/rtHz at 27 C in the first cut
   The 1/f noise of the pairs dominated the static estimate. Wider pairs, 200 uA tails and
   larger input switches brought the worst corner to 17.2 nV/rtHz at 85 C.

Integral CMFB path cut off at -40 C and 1.08 V
   Its device ran out of range. The fixed sinks were reduced and the integral device resized to
   cover 8 to 24 uA.

Differential phase margin short by 10 degrees
   Raising the Miller nulling resistor from 400 to 600 Ohm added about 10 degrees.

OTA1 common mode not settled when counting began
   The integral CMFB node started at 0 V and was charged only by the quarter-reference current,
   so the integral sinks stayed off after the supply ramp and v1's common mode sat at 75 to
   90 mV for 180 to 470 periods (tt about 234, ss at -40 C about 468). The 80-period warm-up of
   the first landing therefore counted an unsettled loop, which is what showed at ss, 1.08 V,
   85 C as a virtual ground following the DAC (+8.5 mV with d1p high, -46.9 mV with it low) and a
   gain error near 4 %. The integral capacitor now hangs from the proportional node cmx, so that
   cmi rises with the CMFB diode, and the dc post fails a run whose v1 common mode moves by more
   than 10 mV across the counted window.

Common mode still slow after that, 45 mV off at period 100 at ss, -40 C
   Two things kept it slow. The class-AB bias corner (200 kOhm with 1.2 pF, near 0.5 MHz) sits
   inside the common-mode loop, so every common-mode step of o1 left a load-current shift that
   lasted about 50 periods; it is now 50 kOhm. Going to 25 kOhm cost 4 degrees of common-mode
   margin, which shows that this path is part of the loop. The integral zero also sat close to
   the 5 to 10 MHz crossover, so a smaller integral capacitor alone cut the margin to 39
   degrees. The proportional CMFB sinks went from 1:1 to 4:1, which moves the crossover to about
   19 MHz, the fold sinks gave back the same current so the integral device keeps its own, and
   the integral capacitor went from 1.5 to 0.38 pF. The common mode is now within 10 mV by
   period 100 at every corner and at ss, 1.08 V, 85 C.

Cascodes in triode at the fast corner with the real bias
   The fold voltage was set by the bias current through Rcas, which the constant-gm bias moves
   by a factor near 1.7 over the corners. A narrow diode at the cascode length now sets the
   cascode gate one overdrive above the cascodes' own, so that the fold node tracks the sinks'
   saturation voltage (175, 208 and 243 mV at slow, typical and fast). The sinks were doubled
   in width, because their saturation voltage reached 270 mV at 1.69 times the bias.

Thin sourcing margin at ss, -40 C
   The NMOS second stage with a fixed PMOS load left a 3.7 mV step error under a full DAC step.
   The PMOS loads are now driven from o1 through 1.2 pF (with 200 kOhm back to the bias), which
   makes the stage class AB and brings the error to 1.4 mV.

Common-mode phase margin near 45 degrees after the repair
   Saturated sinks and a stronger integral path raised the common-mode loop gain. Moving the
   integral capacitor to cmx and degenerating the CMFB pair with 5 kOhm brought it back above
   52 degrees at every corner.

A failed measure voided every figure of a loop1 run
   The sign-off command drops a whole run when a measure that other lines use fails. The
   sourcing limit in loop1 is now found with vector operations rather than a .meas that may
   fail.

Wiring of the drawn block cost about 15 degrees of phase margin
   The first extraction lost 15 degrees against the schematic at tt, -40 C, 1.08 V. Taking the
   wiring capacitance off single nets showed where: the pair drains (4.6 degrees), the fold
   nodes (3.6), the pair sources (1.9) and o1 with the class-AB nodes (1.8). Differential
   partners were moved apart and inner trunks placed next to their pins, which cut the p-to-n
   coupling from 33 to 45 fF down to about 3 fF. Even so the extracted block had 52 degrees at
   ff, 1.32 V, 85 C, with its crossover at 456 MHz. A Miller nulling resistor of 450 Ohm in
   place of 600 Ohm brings the crossover there to 322 MHz and the margin to 69.5 degrees (loop1 on
   the extracted block, with OTA1 sizes of an intermediate step). 900 Ohm left 20 degrees, and
   3 pF of Miller capacitance with 600 Ohm gave only 54.2.

Drawn block: DRC and LVS
   Magic's via types are cut-sized, so both metals are now painted 0.05 um round each via. The
   generator's contact strips on the 0.3 um wide cascode diode broke M1.d and got a Metal1
   extension upward only, because the first one broke M1.b against the gate bar. The 10 pF
   capacitors exceed the largest MIM plate (MIM.g) and are drawn as two parallel halves. Magic
   writes rppd without EXTBlock, which LVS needs over the whole resistor, so a short script adds
   it to the GDS.

Extracted block three times as costly as its schematic
   Magic writes each finger of a multi-finger device as a transistor of its own, so the
   extraction held 538 transistors where the schematic has 62, and a dc run on it had not ended
   after 13.5 CPU-minutes. ``tools/merge_fingers.py`` writes the fingers of each device as one
   instance with m, keeping the mean drain and source areas and every wiring capacitance. Writing
   them as one device with ng instead gave 3 degrees more phase margin, because the kit's model
   divides its outer fringe capacitance by ng, so m is the form that simulates the same circuit.
   With m, loop1 gives the same figures to every printed digit on both netlists.

Second integrator (OTA2 and int2) and comparator
-------------------------------------------------

Common-mode phase margin of 0 degrees
   The CMFB sensing node (50 kOhm against the pair's gate capacitance) made a pole inside the
   loop. 50 fF across each sensing resistor cancels it.

CMFB tail in triode at the slow corner, -40 C
   The CMFB pair ran at 1 uA/um and needed 0.51 V of source-gate voltage, which left the tail
   no room. The pair is now 56 um at 0.25 um, in weak inversion, and the tail keeps 60 mV.

Common-mode margin fell to 31 degrees after that fix
   The wider pair raised the common-mode loop gain. The CMFB-controlled share of the first-stage
   load is now about a quarter, with the rest fixed.

Output common mode drifted to 0.5 V
   The fixed load took more than the pair current, which the tail's low drain voltage had
   reduced. The fixed load is now set a little below the pair current.

OTA2 loaded GBW of 365 MHz at 85 C
   The Miller capacitor went from 0.15 to 0.12 pF, which gives 425 MHz at the slow corner and
   85 C with 66 degrees of phase margin or more.

Comparator resolution of 1.48 ns at the slow corner
   The PMOS pair has only about 0.6 V of source-gate voltage at 1.08 V and the SR latch tripped
   late. A wider pair and tail, a stronger clock inverter and stronger NMOS in the SR latch give
   1.18 ns. A clocked PMOS pull-up across the outputs was tried and made it slower.

SR latch half set in the loop2 operating point
   The comparator shared the OTA's supply in that bench, and its latch settled half set with a
   crowbar current of up to 90 uA, which inflated the OTA2 current. The comparator now has its
   own supply in loop2 and a nodeset on its latch.

Bias, clock, DAC, chopper drivers and generator
-----------------------------------------------

Core started without its start-up device
   Junction coupling on the supply ramp kicked the constant-gm core on, so a tied-off start-up
   device would not have been noticed. 1 pF on each bias line holds the core off until the
   start-up device acts.

Bias current moved 7 % per 100 mV of supply
   The PMOS mirror gates sat very low. A wider PMOS mirror and a retuned resistor brought it to
   about 5 % per 100 mV. There are no cascodes yet, so the rest of the supply dependence remains.

DAC switch gate edges of 177 ps
   Gate drivers of 15 and 30 um with 2.5 and 5 um predrivers sharpen them, and the latch's PMOS
   gates take the DAC clock directly.

Generator stepped twice per period
   An adc_bridge with a band between its two thresholds hands Icarus 1, x, 0 on one clock edge,
   which counts as two falling edges. Both thresholds now sit at VDD/2.

Generator outputs in the wrong order
   d_cosim takes its vectors most significant bit first, so the instance lists
   {CHOP_EN, RST_N, CLK} and {C, B, A} in that order.

Benches
-------

Failed measures that kept old values
   A failed ``meas`` or ``let`` in ngspice keeps its previous value, and ``<`` and ``>`` in a
   control block redirect output. The comparator, chopping and start-up decks use ``lt`` and
   ``gt``, preset every measure, and print their figures only when every one of them succeeded.

A bias that never started printed no figure
   The start-up deck printed nothing when the bias did not start, which the sign-off command takes
   as a run that could not be judged rather than as a failed row, so the tied-off start-up device
   went uncaught. The deck now prints the simulated time after the ramp (then 12 us, now 6 us) as a lower bound
   of the settling time, which fails the row, and prints no figure only when its own measures
   could not be computed.

Supply figure missing from the dc record
   A control-block parameter named ``vdd`` collided with the node vector of the same name, so the
   echoed setup line was lost. It is now called ``supply``.

Timestep too small at a comparator clock edge
   The comparator deck takes a 5 ps maximum step. ``method=gear`` alone did not help there.

Twice the time points at every clock edge
   The d_cosim generator makes ngspice cut trtol from 7 to 1 for the whole circuit, which
   doubles the time points at each clock edge. ``set xtrtol=3`` takes back most of that. With 7
   the slow corner stopped with "timestep too small" while OTA1's output common mode came up.
   That was from a supply ramp, and the deck now runs 7 (see below). Both settings gave the same bit density at tt, slow and fast within one bit.

Trapezoidal integration in the dc bench stopped the generator
   To bring the dc run cost down we tried trapezoidal integration with xtrtol=5 in place of gear
   with 3. It took about 95 time points a period instead of 140 and cut the Newton iterations of
   a tt run from 210,000 to 131,000, and in full runs at tt, slow, fast and ss, 1.08 V, 85 C on the
   design before the bias-line change the count of ones moved by one bit in one case. On the
   final design all three dc runs at ss, 1.08 V, 85 C then stopped with "time reversal in Icarus
   Shim VPI": the analog solver stepped back behind a time the generator had already reached. The
   dc bench keeps gear.

A railed operating point read as a phase margin
   At tt, -40 C, 1.08 V and 0.225 V input common mode, loop1 on the merged extraction printed
   92.8 degrees from an operating point with v1 railed (output common mode 127 mV off). Gmin and
   source stepping had failed, and ngspice's silent fallback, a transient operating point, cannot
   move the 1000 F servo capacitor. It was not an equilibrium of the circuit: a transient from a
   supply ramp settles to the normal state. loop1, noise1 and int1_op now take the state after a
   power-up transient, with a faster servo path that is held afterwards, and refuse an operating
   point that moved more than 1 mV from it or whose output common mode is more than 50 mV from
   vcm. loop2 refuses one whose output common mode is more than 100 mV off.

Start-up bench stopped at 0.69 V of supply
   With the whole modulator as the bias cell's load, the comparator's SR latch resolves near
   0.69 V of a 10 us ramp at ss, -40 C, and a 5 ns maximum step failed there. The deck now takes a
   2 ns maximum step.

Start-up row missed at ff, 1.08 V, 85 C after the reference doubled
   The crossing run printed 12 us, the bench's bound for a bias that never started. The bias had
   started within 0.5 us: ib1 settled at 30.2 uA, just above the 30 uA top of the band in which
   the bench counts a current as started, which was set for 10 uA outputs. The band is now 6 to
   60 uA for ib1 and 3 to 30 uA for ib2.

Supply current hid an unsettled common mode
   At tt the supply current was flat to 0.1 % across the counted window while v1's common mode
   moved by 385 mV, so a settling check on the supply current alone was not enough. The dc post
   checks both.

Supply current still rising across the counted window
   With OTA1's common mode settled by period 100, the dc post's settling check found the supply
   current still rising across the counted window: by 2.3 to 2.6 % at tt and 6 to 8 % at ss,
   1.08 V, -40 C. We first blamed the bias cell, because the start-up row (5 % band) passed.
   A diagnostic dc run with a current probe in each block's supply showed otherwise: the bias
   cell, the second integrator and the comparator are flat from about period 80, and the whole
   tail is OTA1's. Its ib line carries about 6 pF of mirror gates and reaches the class-AB load
   gates through Rab, fed by 10 uA, so it settled with a tail of about 40 periods at tt (ratio
   0.53 per 26-period frame). Rab went from 50 to 12.5 kOhm and OTA1's reference from 10 to
   20 uA (the bias cell's ib1 sink and OTA1's diode are both two units now). In the same
   diagnostic run OTA1's supply current is then within 0.5 % from period 104 at tt and within
   0.3 % from period 156 at ss, 1.08 V, -40 C. The warm-up is 120 periods, or 170 at a 1.08 V
   supply. The pm_ota1 and pm_cm1 figures on the drawn block rose by about 1.5 degrees with the
   smaller Rab (fast corner, 64.7 and 48.6 degrees).


dc run time
   Trapezoidal integration cut a dc run's iterations by a third but stopped the generator's
   Icarus shim with a time reversal at ss, 1.08 V, 85 C, so the deck keeps gear. Starting from
   the operating point without help left both integrators railed, and the loop then took as
   long to settle as after a supply ramp. With the integrator outputs held at balance in the
   operating point (.ic, released at the first time step) the supply current settles within
   0.5 % by period 64 at tt and by period 100 at ss, 1.08 V, -40 C, against 120 and 170 periods
   after a supply ramp. The dc deck now starts that way, and start-up from a ramp is left to the
   startup bench.

dc runs still too costly for a 2-core CI
   The CI run of 09a01a2 took 221.3 CPU-minutes, most of it in the 19 dc runs at about 7 minutes
   each. By ngspice's own counters 87 % of a run is device evaluation, 1514 equations for about
   200 PSP transistors, and 77 of the 90 time points of a period sit in the 0.8 ns after each
   clock edge. In diagnostic copies of the dc deck (+0.5 FS), xtrtol=5 with a 300 ps maximum
   step cut the Newton iterations from 167,000 to 129,000 at tt and from 193,000 to 162,000 at
   the slow corner, and xtrtol=7 to 115,500 and 139,000. Trapezoidal integration stopped the
   Icarus shim with a time reversal at ss, 1.08 V, -40 C and 85 C even with xtrtol=7, and
   xtrtol=10 ended in "timestep too small" at the slow corner. xtrtol=7 also ended in "timestep
   too small" at tt, 0 FS, after the internal node of an rppd segment of OTA1's sense resistor
   went singular, and rshunt=1e12 (1 pA per volt from every node to ground) held it: that run
   took 125,000 iterations against 181,000. The deck now runs xtrtol=7, rshunt=1e12 and a 300 ps
   maximum step. Against the old settings the bit density stayed the same at +0.5 FS at tt and
   slow and at -0.5 FS at ss, 1.08 V, 85 C, and moved by one bit (from 0.0131 to 0.0035 FS) at
   -0.5 FS at tt. In the CI runs the worst figure of each corner moved by at most one bit (fast
   from 0.0068 to 0.0096 FS).

Crossings refused by the v2 swing check
   With the new integration settings ``make crossed`` refused two dc runs for the v2 swing of
   the model's replay against the transistors': 1.47 at ff, 1.08 V, 85 C, +0.5 FS (the replay
   swings 316 mV, the transistors 216 mV, while the transistors' density error is 0.0029 FS) and
   2.13 at ss with bcs passives, 0 FS. The same two points with the old settings gave a ratio of
   0.99 at the first, and supply drifts of 1.66 % and -1.31 % at -0.5 and 0 FS at the second. The
   time steps move the bit pattern, and the peak-to-peak check moves with it, so no fix went in
   here and the runs are listed in signoff/pending. After the chopping moved to the falling edge
   the check refused the dc run at ff, 1.32 V, -0.5 FS for a ratio of 1.37, while the
   forced-bit replay of the same run tracked the transistors' v2 within 1.3 % (track_v2 =
   0.013) and the density error was 0.0029 FS. Each free-running loop settles into an idle
   pattern of its own, so the swing tells nothing about the loop filter that track_v2 does not
   tell better: the dc post now prints the ratio and no longer refuses a run for it.

Half of loop1 in its sourcing transient
   By ngspice's timer a loop1 run at tt, 1.08 V, -40 C spent 15 of its 28 s per input common
   mode on the 230 ns sourcing transient, more than on its four AC sweeps, because the 0.1 ns
   output step was also its maximum step. With a 0.3 ns maximum step the whole run took 52 s
   instead of 83, the step error read 1.894 to 1.913 mV against 1.909 to 1.911 mV, and the phase
   margins, which come from the AC sweeps before it, are unchanged. A 1 ns step moved the step
   error by 10 %.

Start-up window longer than it needs
   The startup bench ran 12 us past the end of the ramp, against settling times under 0.5 us.
   With 6 us the four runs at the slow corner gave the same currents and settling times, and a
   bias that never starts prints the 6 us window, three times the row's limit.

A shorter warm-up was not found
   The warm-up is set by OTA1's output common mode, which rises to 0.7 to 0.9 V in the first
   15 periods after the integrators are released and takes until period 50 to 60 (90 at
   1.08 V) to come back. In the operating point v1 is held, so OTA1's common-mode loop is open,
   its integral node sits at 0.56 V and the first-stage outputs are railed at 29 mV. Holding
   the SR latch in a valid state (.ic on q and qb, so that the DAC is not half set), holding the
   virtual grounds at their resistive level, and starting v1 20 mV above vcm each left the
   settling within a frame of where it was, so the warm-up stays at 64 periods (100 at 1.08 V).

Transistor spectrum
-------------------

Distortion from chopping on an unsettled virtual ground
   With a -6 dBFS tone the whole modulator in transistors gave 61.0 dB of SQNR plus distortion
   at ss, 1.08 V, 85 C (4096 periods, first integrator extracted), against a model spread of
   68.8 to 75.7 dB, with harmonics up to the seventh. We split the causes with short records:
   1024 counted periods, the tone on bin 2 (406 kHz), a Hann window, and the in-band error read
   as the bins above the tone's own (bins 4 to 7, 0.81 to 1.42 MHz) against the tone. Every run
   was a copy of tb/spectrum.sp at ss, 1.08 V, 85 C with wcs passives; the changed copies were
   kept out of the project.

   .. list-table::
      :header-rows: 1

      * - run
        - in-band error (dBc)
        - bin of HD3 (dBc)
        - vx1 rms at the chopping edges (mV)
      * - the circuit as it was
        - -60.6
        - -64.1
        - 28.0
      * - CHOP_EN held low
        - -75.4
        - -79.2
        - no edges
      * - DAC1 from ideal sources with fast, equal edges
        - -64.0
        - -67.3
        - 21.3
      * - DAC1 from ideal sources with a 0.7 ns RC edge
        - -61.7
        - -64.1
        - 31.6
      * - OTA1's second stage at 1.5 times its width and current
        - -71.8
        - -83.6
        - 4.8
      * - the same with Rz at 300 Ohm
        - -70.9
        - -80.9
        - 14.8
      * - chopping edges 1.4 ns later (six long inverters in the clock branch)
        - -74.4
        - -78.5
        - 9.7

   The dc deck's xtrtol=7 stopped two of these records, so all but the first ran with 5; the
   first run repeated with 5 gave -60.6 against -60.9 dBc, so the setting does not move the
   figure. At the typical corner the circuit as it was gave -68.9 dBc with 17.3 mV at the
   chopping edges, and at ss, 1.08 V, -40 C -59.3 dBc with 46.1 mV. There the choppers held
   gave -70.6 dBc (HD3 bin -73.8 dBc), so at the cold corner too the chopping is most of the
   excess and the pairs' compression the rest (that record stopped with xtrtol=5 and ran with 3).

   The cause is the charge that the flipping path's gates carry across. Every period one path's
   input chopper swaps its two gates (about 130 fF each) between vx1p and vx1n, so a charge of
   about twice the gate capacitance times vx1p - vx1n moves through the virtual ground. The
   chopping edges came 0.82 ns after the rising edge, 2.4 ns after the DAC1 edge, and by then
   vx1 had not settled from the DAC step: a 200 uA step into vx1 (the DAC1 edge) lifts it by
   74 mV within 1 ns, and at ss, 85 C it takes about 4 ns to come down to the 20 mV that the
   step's own current holds there. What remains of the step depends on the bits before, so
   the swapped charge is a bit pattern of its own fed back into the first integrator.
   Compression of the input pairs is the smaller part at 85 C: a pair there loses 1 % of its
   slope at 34 mV and 4.3 % at 70 mV (tb/steering.sp), and the record with the choppers held
   holds its HD3 at -79 dBc.

   So the cure is a virtual ground that has settled when the gates swap. Three ways were tried
   in transistors. Chopping edges late in the period from a delay line and a faster OTA1 second
   stage were not kept (the next two entries). Chopping edges taken from the falling clock edge,
   just ahead of the DAC edges, are in this release (Chopping edges just ahead of the DAC edges,
   below).

Chopping edges late in the period, tried and not kept
   Six long inverters (0.5/1 um at L = 0.5 um) in the clock tree's chopper branch delayed the
   chopper flip-flops' clock, so the edges came 1.0 to 2.2 ns after the rising edge (ff, -40 C
   to ss, 85 C), 0.9 to 1.7 ns before the DAC edges, still one in every period. At ss, 85 C
   that took the in-band error from -60.6 to -74.4 dBc (the table above) and vx1 at the edges to
   9.7 mV, and the dc runs read 7.3 mV at tt and 6.2 mV at fast. It was not kept, for these
   reasons. At ss, 1.08 V, -40 C it made things worse: a 1024-period record gave -55.5 dBc with
   24.1 mV at the edges and the HD3 bin at -57.7 dBc, against -59.3 dBc with 46.1 mV for the
   circuit as drawn, and the dc runs there still read 20 to 27 mV. The separate chopping
   event in the middle of the period cost the dc deck 35 % more time points at fast (39,495
   against 29,272 for the same run; 14 % with an ideal 1.2 ns delay in place of the inverters,
   29 % with one slow ramp and two inverters), which would have taken CI well past its
   150 CPU-minutes. And with it the dc run at ss, -40 C, -0.5 FS ended in "timestep too small"
   at 992 ns with xtrtol=7 (xtrtol=6 ran it; more Newton iterations per step, a higher reltol
   and a rerun of the transient after a reset did not, the last because the generator's Icarus
   process cannot go back in time). The frame current at ss, -40 C also reached the dc post's
   1 % drift limit, because the current is still 0.5 % low at period 100 and a frame's current
   moves by up to 0.5 % with its bit pattern. The 4096-period records of make spectrum were run
   on this trial circuit (doc/transistor_spectrum.rst): 70.7 dB of SQNR plus distortion at tt
   (HD3 -77.7 dBc) and 65.0 dB at ss, 1.08 V, 85 C (HD3 -70.1 dBc), against noise-free model
   spreads of 72.0 to 78.3 dB and 69.5 to 74.6 dB over 8 tone phases. So even with the chopping
   moved the slow-hot corner keeps an HD3 that the linear model does not have, which fits the
   pairs' compression there (4.3 % at 70 mV).

OTA1 faster in its second stage, tried and not kept
   With the second stage at 1.5 times its width and current (36 um NMOS, 190 um PMOS, Cab and
   Rab scaled to keep their corner) in the extracted netlist, the records at ss, 85 C gave
   -71.8 dBc (Rz 450 Ohm) and -70.9 dBc (Rz 300 Ohm), the rows of the table above. Drawn and
   extracted it does not hold up. With Rz at 450 Ohm the schematic's phase margin is
   48.8 degrees at ff, 1.32 V, 85 C, and with 300 Ohm the drawn block's is 54.2 degrees at ff,
   1.08 V, -40 C. With 300 Ohm and Cc at 2.7 pF the drawn block keeps 58.1 degrees at ff and
   64.4 at ss, but its loaded crossing at ss, 1.08 V, -40 C is 147 MHz against 138 MHz as
   drawn, and the record at ss, 85 C gave -61.2 dBc with 16.9 mV at the chopping edges, no
   better than the circuit as it is (the record at ss, -40 C ended in "timestep too small" at
   2.9 us). At twice the width the schematic's margin was 31 degrees at ss, 1.08 V, 85 C. The
   wiring of the drawn block loads the first-stage outputs, so more second-stage current buys
   little crossing frequency there, and the second stage stays as it is.

A shaped DAC1 edge does not lower the virtual ground's peak
   A 0.7 ns RC edge on ideal DAC1 sources took vx1's peak from 71 to 57 mV and left the in-band
   error where it was, because it moves charge later in the period, towards the chopping edge.
   In a step test on the schematic (a 200 uA differential step into vx1, ss, 1.08 V, 85 C) the
   peak was 74 mV with a sharp step, 59, 54 and 46 mV with 0.7, 1.0 and 1.5 ns exponential
   edges. The peak is the step's current into the second stage's output impedance before OTA1
   answers, so with the full-scale DAC current and this OTA it stays near 70 mV at every corner.

Chopping edges just ahead of the DAC edges
   The chopping edges now come from the falling clock edge, in the same stretch of the period
   as the DAC edges but ahead of them, where vx1 has had nearly a whole period to settle. Both
   leave the clock tree's trunk through logic of the same kind, so their order holds at every
   corner, which the delay line of the earlier trial did not give. Three steps led there, each
   tried in 1024-period records (tone on bin 2, Hann window, bins 4 to 7 as above, tone phase
   0, xtrtol=5) in diagnostic copies of tb/spectrum.sp:

   - The chopper branch of the clock tree inverted and the flip-flops clocked by it directly
     (the generator left on the falling edge): the edges came 0.09 to 0.17 ns before the
     midpoint of the DAC1 edge. vx1 at the edges fell to 7 to 8 mV, but the in-band error was
     -67.5 dBc at tt and -67.2 dBc at ff, 1.32 V, 85 C, no better than before: the swap
     overlapped the start of the DAC step, which is the coincidence that the plan's review warned
     of. In this form the generator stepped on the same edge as the flip-flops that take its
     outputs, and only one stage of the clock tree kept them apart.
   - The generator's branch inverted too, so that it steps on the rising edge, half a period
     ahead of the flip-flops: -72.0 dBc at ss, 1.08 V, 85 C, with the edges 0.18 ns ahead.
   - A delay line of four inverters (two of them at L = 0.3 um) between the DAC latch and the
     DAC1 and DAC2 predrivers, so that the DAC1 edge's midpoint came 0.26 ns (ff, 1.32 V, 85 C)
     to 0.47 ns (ss, 1.08 V, 85 C) after the chopping edges. The records of the table below
     are of this circuit. Under the fold bench's 8 mismatch samples it parted DAC1's rise and
     fall area times by up to 10.8 ps (5.5 ps before), and the sndr_mismatch row fell to
     63.3 dB; with its devices three to four times wider, still 9.0 ps and 64.5 dB.
   - So the delay moved into the latch's clock, which both sides share: each input switch of
     the DAC latch is two devices in series, one on the clock as before, which closes the latch
     at the rising edge, and one on a copy of the clock delayed by four inverters, which opens
     it late. In the CI run of 1d1d8ce the block decks put the DAC1 edge's midpoint 0.28 ns
     (fast, -40 C) to 0.65 ns (slow, 85 C) after the chopping edges, 0.41 to 0.43 ns at tt, and
     under the 8 samples DAC1's directions part by at most 3.9 ps. That is the circuit of this
     release.

   .. list-table::
      :header-rows: 1

      * - record with the delay line in the data path
        - in-band error (dBc)
        - bin of HD3 (dBc)
        - vx1 rms at the chopping edges (mV)
        - model, 16 tone phases, mean and worst (dBc)
      * - tt, 1.2 V, 27 C
        - -70.9
        - -72.6
        - 6.9
        - -74.2, -71.1
      * - ss, 1.08 V, 85 C
        - -72.7
        - -77.2
        - 8.2
        - -72.9, -66.9
      * - ff, 1.32 V, 85 C
        - -74.8
        - -78.4
        - 8.1
        - -74.4, -69.8

   In the table above the model column is the noise-free model on the same records at 16 tone
   phases, on the block parameters of the CI run of ef2f08a (tt at 27 C from the parameters of
   make spectrum), whose
   chopping came 0.8 ns after the rising edge; moving the model's chopping instants to 2.95 ns
   moved its mean SNDR at ss, 85 C from 68.90 to 68.93 dB, so the column stands for this circuit
   too. The same records of the circuit before gave -68.9 dBc at tt and -60.6 dBc at ss, 85 C.
   The extra loop delay of the DAC moved the model's mean SNDR at ss, 85 C by less than 0.5 dB
   when the model's DAC edges were shifted by 0.1 to 0.3 ns (68.87 to 69.40 dB against
   68.90 dB); on the block parameters of the clock-delayed latch the model bench at the slow
   corner reads 69.77 dB at 85 C and 70.63 dB at -40 C (69.40 and 68.40 dB before).

   The same records of the circuit of this release (the clock-delayed DAC latch, commit
   1d1d8ce, cells from its CI run), beside the model on that run's block parameters:

   .. list-table::
      :header-rows: 1

      * - record of the circuit of this release
        - in-band error (dBc)
        - bin of HD3 (dBc)
        - vx1 rms at the chopping edges (mV)
        - model, 16 tone phases, mean and worst (dBc)
      * - tt, 1.2 V, 27 C
        - -70.5
        - -74.1
        - 6.8
        - -74.1, -70.2 (tt, 85 C parameters)
      * - ss, 1.08 V, 85 C
        - -69.1
        - -72.2
        - 8.8
        - -73.5, -69.3
      * - ff, 1.32 V, 85 C
        - -72.5
        - -75.5
        - 8.1
        - -73.3, -65.6

   So at tt and at ss, 85 C a single record of the transistors sits at the low edge of the
   model's 16 phases (0.3 dB inside and 0.2 dB outside), and at ff inside them; the circuit
   before gave -68.9 and -60.6 dBc there. One record per corner cannot say more than that.

   In the dc runs of the CI run of 1d1d8ce vx1 at the chopping edges reads 6.5 to 7.3 mV at tt,
   7.5 to 8.5 mV at fast and 12.9 to 15.4 mV at ss, 1.08 V, -40 C (39.1 to 55.0 mV there
   before), below the 21 mV of the vx1_chop row at every corner. The peak after each DAC1 edge
   is unchanged (76 to 82 mV at ss, -40 C), and so is the pairs' compression at it, which the
   model does not carry: track_v2 there reads 0.210 to 0.254 (0.109 to 0.183 before), and 0.009
   to 0.033 at tt and fast.

   The cold corner is not mended. A 1024-period record of the circuit with the delay line in the
   data path at ss, 1.08 V, -40 C (with the time-step guide of the next entry) gave -56.5 dBc,
   the bin of HD3 at -59.2 dBc, with only 12.5 mV at the chopping edges. On the circuit of this
   release the same record gave:

   .. list-table::
      :header-rows: 1

      * - record at ss, 1.08 V, -40 C
        - in-band error (dBc)
        - bin of HD3 (dBc)
        - vx1 rms at the chopping edges (mV)
      * - chopping, xtrtol=5 (the spectrum deck's)
        - -54.9
        - -56.6
        - 14.5
      * - chopping, xtrtol=3
        - -55.5
        - -57.3
        - 14.4
      * - CHOP_EN held low, xtrtol=3
        - -75.7
        - -82.8
        - no edges
      * - CHOP_EN held low, xtrtol=5
        - -68.6
        - -70.4
        - no edges

   The model on the same run's block parameters reads -73.2 dBc mean, -67.7 dBc worst over 16
   tone phases. So at the cold corner the chopping still costs about 20 dB, and not through the
   solver's tolerance (the chopped records agree within 0.6 dB at xtrtol 3 and 5), nor through
   an unsettled virtual ground (14.5 mV at the edges, against 28 mV at ss, 85 C on the circuit
   before, which then cost 15 dB). Its cause is not found. Two suspects are left: the input
   chopper switches, whose overdrive is smallest at ss, 1.08 V, -40 C, so that the gates
   settle slowest after each swap, and the paths' unequal coupling of their phase lines to vx1p
   and vx1n in the drawn block (finding T11 of the review).

Timestep too small where the comparator resolves
   With the chopping edges moved away from the rising edge, every 1024-period sine record at
   ss, 1.08 V, -40 C ended in "timestep too small", with xtrtol=5 and with 3, and so did the dc
   run at ss, 1.08 V, 85 C, -0.5 FS, always 0.6 to 0.8 ns after a rising edge, where the
   comparator resolves at the slow corner (up to 1.48 ns for a small input). The chopper
   flip-flops used to switch in that stretch and kept the solver's steps short through it;
   alone, the comparator's latch was met with steps of 60 ps and more. A source that nothing is
   connected to, whose corners are breakpoints every 0.1 ns from 0.35 to 1.45 ns after each
   rising edge, now sits in the dc, spectrum and model decks. A first guide with four corners
   from 0.45 to 0.75 ns carried a short repeat of a failed sine record at ss, -40 C through, where
   more Newton iterations per step (itl4=50) did not, but the whole record then stopped 1.0 ns
   after an edge, and so did the dc run at ss, 85 C, -0.5 FS. In a 200 ns repeat of that dc run
   the whole guide ran through, and so did xtrtol=5, a 50 ps maximum step and reltol=1e-4; the
   guide took the fewest Newton iterations of those (20,646 against 21,024 to 38,482). Over the
   whole dc runs at the slow corner the circuit with the data-path delay line and the guide took
   156,000 to 176,000 Newton iterations against 133,000 to 153,000 for the circuit before (CI
   run of ef2f08a), 15 to 18 % more. In the CI run of e1c69c2, with the guide at every corner,
   the 19 dc runs took 105.7 CPU-minutes by ngspice's timer against 73.0 before, and the whole
   run 172.0 CPU-minutes, over the 150 that CI may take. The runs at 1.2 V and 1.32 V had never
   stopped without the guide (every 1024-period record at tt and ff, and the dc runs at fast
   with a four-corner guide), so the guide now sits only in the runs below 1.1 V, behind an
   ``.if`` on vdd; in a 200 ns repeat it is absent from the tt dc run and present in the slow
   one (6,117 time points, as before). In the same CI run the start-up run at ss, -40 C with the
   10 us ramp stopped with "timestep too small" 0.67 V into the ramp; with rshunt=1e12, as the
   dc deck has, it runs through. With the whole guide every 1024-period record at ss, 1.08 V,
   -40 C of the circuit of this release ran to its end, chopped and held, with xtrtol=5 and 3,
   and so did the dc runs of the CI run of 1d1d8ce.

Sine records stopped with the dc deck's xtrtol
   With xtrtol=7 a 1024-period sine record ended in "timestep too small" at tt after 600 ns,
   and at ss, 85 C with the choppers held after 230 ns. The spectrum deck uses xtrtol=5, with
   which both 4096-period records of the delayed-chopping trial and every 1024-period record
   of the circuit before but one ran to their end (the wider second stage at ss, -40 C stopped
   at 2.9 us). For the circuit of this release see the entry before.

Model
-----

OTA responses that no plain rational function follows
   The loaded OTA1 gain, measured in situ as -v1/vx1, flattens near 0 dB at about -177 degrees
   above 400 MHz, because there the output follows the virtual ground through C1. A strictly
   proper fit missed it by up to 75 %. The fit now carries that feedthrough as a direct term
   taken from the response between 1 and 2 GHz, and the model moves C1 (1 + D) to the left of
   the virtual ground's equation, which leaves 1.9 pF there at tt instead of 8.9 pF.

OTA2's in-situ ratio holds right-half-plane poles
   -v2/vx2 of the second integrator fits only with a pole pair near 120 + 630j MHz in the right
   half-plane (zeros of vx2's own response), and the loop built on any stable fit of it grew at
   900 MHz. The model takes the second integrator's whole transfer v2/v1 from the same AC run
   instead, which is stable, and feeds DAC2 through R2/Rd2 of it. Above about 500 MHz that ratio
   turns erratic where v1 is small, so it is fitted up to 300 MHz, or 200 MHz where that fails
   (slow corner, -40 C).

Fits that left the virtual ground without capacitance
   A fit without feedthrough up to 300 MHz can end with a direct term below -1 once its poles
   above 100 GHz are pruned, which leaves the first virtual ground with negative capacitance.
   The replay in the dc post picked such a fit at tt. A fit is now refused where the virtual
   ground would keep less than half its own capacitance.

v2 swing check failed at zero input
   The dc post compared the spread (standard deviation) of v2 in the model's replay with the
   transistors'. At 0 FS, tt, the two windows part after a few periods into different idle
   patterns, and the spread differed by 25 % while the peak-to-peak swing differed by 10 %. The
   check now compares the peak-to-peak swing at the clock edges, with the same limit of a
   quarter.

A mismatch sample refused by the model's block deck
   In the first CI run one fold sample (tt, sample 6) stopped because OTA2's output common mode
   sat 68 mV from vcm at the held operating point, against the deck's 50 mV guard. That is a
   real offset of the CMFB under mismatch, not a railed state, and the density runs at the same
   samples were fine. The guard is now 100 mV for OTA2, as in loop2, and stays 50 mV for OTA1.

The Miller fault in OTA2 moves the SNDR too little
   With both Miller capacitors of OTA2 ten times too large, the model SNDR falls by 3 to 4 dB,
   to 66.2 dB at slow, 85 C, and stays above the row's 66 dB at every corner, against the 62 dB
   that planning expected. The DAC2 current slews v2 at about 8 V/us, well under the faulty
   OTA2's 100 uA over 1.2 pF, so a slew limit that the model lacks would not change that much.
   A dc run with the fault, made for the review of the third landing, agrees: OTA2's pair is
   steered at most 0.22 of its tail and the Miller current peaks at 12 of about 50 uA, so OTA2
   never slews. The fault stays planted as a listed miss in signoff/pending. The circuit slip
   that the model does catch is R2 of the second integrator drawn at w = 0.5 um
   (``tests/faults/r2_narrow.patch``), which halves the v1-to-v2 coefficient: the model gives
   62.19 dB at slow, 85 C (a ``signoff sim`` run of the model bench on a patched copy). Both
   faults are judged on the project row sndr_slow_hot, one model run at that point, instead of
   the sndr row's six. Once the SNDR became the mean of 8 records, the Miller fault read
   65.92 dB against 68.90 dB without it (CI run of c005664), so the row catches it by 0.08 dB
   and it left the pending list.
