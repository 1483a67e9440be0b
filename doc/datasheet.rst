Zinchop datasheet
=================

Zinchop is a second-order continuous-time delta-sigma modulator with a 1-bit quantizer for the
direct-sampling AM-band receiver of an IHP SG13G2 radio chip. It samples at 208 MHz and converts
the band from 20 kHz to 1.6 MHz (oversampling ratio 65) from one 1.2 V supply. Full scale is
0.8 Vppd, so a DC input of +0.5 FS is +0.2 V between INP and INN and gives a mean bitstream of +0.5.

Both integrators are active-RC. The first one splits its OTA's input stage into three chopped
paths: path A is chopped near fs/2 and paths B and C at fs/26, staggered so that every sampling
period holds exactly one chopping edge. The input pairs' 1/f noise is moved out of the band, and
the sampling of the virtual ground by the flipping gates stays uniform, so quantization noise and
interferers do not fold into the band. A resistive NRZ DAC feeds the bit back into both virtual
grounds, a passive direct path at the comparator input compensates the loop delay, and a
resonator resistor from the second integrator moves the noise-transfer zeros into the band.

.. image:: chop_sequence.png

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.2 V, from 1.08 V to 1.32 V
   * - VREFP
     - reference input
     - 0.80 V DAC reference from the chip's reference buffer, 10 pF decoupling inside the IP
   * - INP, INN
     - analog input
     - 0.8 Vppd differential full scale, common mode 0.175 V +- 0.05 V
   * - CLK
     - digital input
     - 208 MHz, 50 % duty, jitter at most 0.5 ps rms. Every SNDR figure is from runs with a
       clock without jitter.
   * - RST_N
     - digital input
     - low clears the chopping generator, asserted asynchronously, released through two flops
   * - CHOP_EN
     - digital input
     - high runs the choppers, low holds every path plain; synchronised and applied at a
       26-period frame boundary
   * - DOUT
     - digital output
     - bitstream, changes 0.57 ns (fast) to 1.33 ns (slow) after the falling clock edge into
       50 fF and holds for a whole period, so it is taken on the rising edge (dc runs of the CI
       run of e1c69c2)

Operating conditions
--------------------

Every row below holds from 1.08 V to 1.32 V and from -40 C to 85 C. The sign-off corners are
typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C,
bcs passives), with VREFP at 0.8 V. Rows marked with both temperatures run at -40 C and 85 C
at each corner. The slow-corner runs use an input common mode of 0.225 V, the top of the
permitted range, where the first virtual ground has the least headroom. There is no trim.

Performance
-----------

The table gives the worst figure of each row at each corner, over the row's supplies,
temperatures, inputs and mismatch samples, from ``.ci/run`` on a clean clone of commit
1d1d8ce (``signoff run`` of ``signoff/zinchop.toml`` and ``signoff/int1.toml``). It was made
by ``tools/spec_table.py`` from that run's ``spec/values.csv``. A transistor figure comes from
ngspice 45 on the whole circuit with the first integrator as Magic's capacitance-only
extraction and every other block as its schematic; loop2 has OTA1 as behavioural sources.
Noise is a static .noise estimate with the choppers held, because ngspice has no periodic noise
analysis. A model figure is an estimate of the Python model on block parameters that the same
run simulated at that corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - from
   * - density_tt
     - at most 0.03 FS
     - 0.006163
     - 
     - 
     - transistors, first integrator extracted
   * - density
     - at most 0.03 FS
     - 0.006163
     - 0.003968
     - 0.009615
     - transistors, first integrator extracted
   * - density_mismatch
     - at most 0.03 FS
     - 0.01315
     - 
     - 
     - transistors, first integrator extracted
   * - power
     - at most 5 mW
     - 2.965
     - 
     - 
     - transistors, first integrator extracted
   * - pm_ota1
     - at least 55 deg
     - 67.68
     - 70.21
     - 64.72
     - transistors, first integrator extracted
   * - pm_cm1
     - at least 45 deg
     - 49.27
     - 49.73
     - 48.58
     - transistors, first integrator extracted
   * - pm_ota2
     - at least 55 deg
     - 69.5
     - 72
     - 66.95
     - transistors, schematic, OTA1 as behavioural sources
   * - pm_cm2
     - at least 45 deg
     - 55.42
     - 60.32
     - 50.31
     - transistors, schematic, OTA1 as behavioural sources
   * - startup
     - at most 2 us
     - 0.33
     - 0.45
     - 0.27
     - transistors, first integrator extracted
   * - noise_int1
     - at most 20 nV/rtHz
     - 16.26
     - 17.31
     - 15.38
     - transistors, first integrator extracted, static .noise estimate
   * - sndr
     - at least 66 dB
     - 71.34
     - 69.77
     - 70.24
     - model, on block decks with the first integrator extracted
   * - sndr_stretch (stretch)
     - at least 72 dB
     - 71.34
     - 69.77
     - 70.24
     - model, on block decks with the first integrator extracted
   * - fold
     - at most -80 dBFS
     - -93.9
     - 
     - 
     - model, on block decks with the first integrator extracted
   * - fold_stretch (stretch)
     - at most -90 dBFS
     - -93.9
     - 
     - 
     - model, on block decks with the first integrator extracted
   * - agree
     - at most 0.02 FS
     - 0.009615
     - 0
     - 0.009615
     - model replay against the transistors, first integrator extracted
   * - gen_bench
     - at most 0 count
     - 0
     - 
     - 
     - logic simulation (Icarus)
   * - gen_reset
     - at most 0 count
     - 0
     - 
     - 
     - logic simulation (Icarus)
   * - flow_route
     - at most 0 count
     - 0
     - 
     - 
     - routed layout (OpenROAD, OpenSTA)
   * - flow_setup
     - at least 0 ns
     - 1.011
     - 
     - 
     - routed layout (OpenROAD, OpenSTA)
   * - flow_hold
     - at least 0 ns
     - 0.1192
     - 
     - 
     - routed layout (OpenROAD, OpenSTA)
   * - density_slow_hot
     - at most 0.03 FS
     - 
     - 0.004042
     - 
     - transistors, first integrator extracted
   * - vx1_peak
     - at most 21 mV
     - 69.28
     - 82.2
     - 64.58
     - transistors, first integrator extracted
   * - vx1_chop
     - at most 21 mV
     - 7.33
     - 15.36
     - 8.495
     - transistors, first integrator extracted
   * - track_v2
     - at most 0.1
     - 0.03291
     - 0.2541
     - 0.01331
     - model replay against the transistors, first integrator extracted
   * - sndr_mismatch
     - at least 66 dB
     - 69.77
     - 
     - 
     - model, on block decks with the first integrator extracted
   * - startup_slow_cold
     - at most 2 us
     - 
     - 0.36
     - 
     - transistors, first integrator extracted
   * - sndr_slow_hot
     - at least 66 dB
     - 
     - 69.77
     - 
     - model, on block decks with the first integrator extracted

The bit density is counted over 208 clock periods after a warm-up from the operating point,
with DC inputs of -0.5, 0 and +0.5 FS. The mismatch rows use fixed seeds (4 samples for the
density, 8 for the folded tone and the SNDR under mismatch). The model's SNDR is the mean of 8
records that differ in noise seed and tone phase. At 208 periods one bit is 0.0096 FS, so the agreement of the
model with the transistors is at most one bit.

The model
---------

The model (``zinchop/loop.py``) simulates the continuous-time loop exactly between the events
of each clock period: the comparator decision at the rising edge, the chopping edge of the one
path that flips in that period, and the DAC edges, each on a straight ramp placed and shaped by
the measured rise or fall of the direction the bit takes. In between, the loop is a linear system of the input pole, the first virtual
ground, OTA1's fitted loaded response and the second integrator's fitted transfer, so each
stretch is one matrix exponential. At each chopping edge the flipping path's gates swap between
vx1p and vx1n and share their charge with the virtual ground, which is the switched-capacitor
load that folds an interferer when the paths differ. Each path carries its own chopped offset
and 1/f noise. The OTA outputs are held at their measured swing.

Every parameter comes from block decks (``tb/model/``) run by the same command at the same
corner through the sign-off header and netlist, with the first integrator extracted: the
resistors and capacitors, OTA1's loaded gain and swing, the second integrator's transfer, each
path's gate capacitance, offset and transconductance, the chopping instants, each DAC's delay,
edge and step area for a rising and for a falling bit, its levels, and the .noise spectra split into the chopped paths, the rest of OTA1 and
OTA2. Noise enters as seeded sequences with those spectra. Nothing is kept between runs.

Error budget
------------

The budget gives the in-band error at a -6 dBFS tone near 200 kHz (196.8 kHz, bin 31 of 32768
periods), each line with one source switched on over the quantization floor. Quantization is
the loop with every source off, so it holds the OTAs' finite gain and bandwidth, the RC values
and clipping. Every line and the SNDR are measured over the same 8 records, which differ in
noise seed and tone start phase. A source scaled up tenfold in amplitude is measured over the
floor and scaled back by 20 dB, which holds while the loop is linear in it, and a line that
stays within the floor's own scatter (two standard errors over the 8 records) prints no figure,
only a note saying so. The lines come from the model bench of the CI run of commit 1d1d8ce.

.. list-table::
   :header-rows: 1

   * - in-band error (dBFS)
     - tt, -40 C
     - tt, 85 C
     - slow, -40 C
     - slow, 85 C
     - fast, -40 C
     - fast, 85 C
   * - quantization
     - -79.7
     - -79.8
     - -78.3
     - -77.5
     - -77.2
     - -77.9
   * - ota thermal
     - -90.1
     - -88.0
     - -88.9
     - -87.0
     - -90.6
     - -88.9
   * - resistor thermal
     - -87.9
     - -85.8
     - -87.3
     - -85.3
     - -88.3
     - -86.3
   * - residual flicker
     - -88.8
     - -86.7
     - -88.1
     - -86.0
     - -89.4
     - -87.2
   * - dac mismatch
     - -100.6
     - -93.0
     - -88.0
     - -84.1
     - -95.5
     - -104.3
   * - chopper path mismatch
     - -104.5
     - -104.2
     - -101.2
     - -102.8
     - -102.8
     - -101.6
   * - power sum of the lines
     - -78.3
     - -77.6
     - -76.7
     - -75.4
     - -76.4
     - -76.6
   * - in-band error simulated with every source on
     - -78.7
     - -77.4
     - -77.2
     - -75.8
     - -76.4
     - -76.3
   * - sum minus simulated (dB)
     - 0.3
     - -0.2
     - 0.5
     - 0.4
     - -0.0
     - -0.3
   * - SNDR, mean of 8 records (dB)
     - 72.6
     - 71.3
     - 71.2
     - 69.8
     - 70.4
     - 70.2
   * - SNDR, worst record (dB)
     - 71.7
     - 70.8
     - 70.6
     - 69.1
     - 69.3
     - 69.3
   * - SNDR spread, sigma (dB)
     - 0.68
     - 0.26
     - 0.51
     - 0.40
     - 0.79
     - 0.46
   * - CPU time of the bench (s)
     - 64.0
     - 62.7
     - 65.8
     - 66.0
     - 61.6
     - 63.6

The DAC line is each DAC's difference between its rising and its falling edge, which the block
deck times per direction. At the corners the two directions differ by about a picosecond, close
to what the deck can resolve, so part of that line may be the simulator's timing. Under the
fold bench's 8 mismatch samples at tt they part by up to 3.9 ps on DAC1 and 11.2 ps on DAC2,
and the SNDR with each sample's mismatch (69.8 to 72.6 dB) is held to 66 dB by the project row
sndr_mismatch.

Quantization sets the floor everywhere, and the corner (RC spread and OTA bandwidth) moves it by
about 3 dB. Thermal noise of the OTAs, of the input and DAC resistors and the residual 1/f noise
of the unchopped load devices each sit 7 to 13 dB below it, and DAC1's edge asymmetry at the
slow corner comes within 6.6 to 10.3 dB of it. At the worst corner (slow, 85 C) the lines add up to
-75.4 dBFS against a simulated in-band error of -75.8 dBFS. The model has a linear OTA1, so none
of this holds the distortion that the transistors show at the cold corner (What stays open).

Curves
------

The curves below are model estimates at the typical corner and 27 C, from ``make plots``
(``tools/plots.py`` on the block parameters of ``signoff sim signoff/zinchop.toml model
--corner tt --at temp=27``), made with the model code of commit 8e8c11f. The rows themselves run at
-40 C and 85 C.

.. image:: model_spectrum.png

The output spectrum at a -6 dBFS, 200 kHz input, 2^16 clock periods with a 4-term
Blackman-Harris window. The dotted lines mark the band.

.. image:: sndr_vs_level.png

SNDR against the input level at 200 kHz. The loop does not overload up to -2 dBFS.

.. image:: fold_vs_frequency.png

The in-band tone folded from a -6 dBFS interferer placed at fs/13 or fs/26 plus an offset,
read at that offset, without mismatch. ``make interferer`` runs the same sweep at the slow and
fast corners and records it in ``doc/interferer.rst``: the folded tone stays at -88 dBFS or
below there, and no OTA output reaches its swing.

.. image:: transistor_spectrum.png

The whole modulator in transistors against the model (grey, mean of 8 tone phases, noise off)
with a -6 dBFS tone at 152 kHz, 4096 periods, from ``make spectrum`` (doc/transistor_spectrum.rst).
These records are of a trial circuit whose chopping edges came about 1 ns before the DAC edges,
not of this release's: 70.7 dB of SQNR plus distortion at tt and 65.0 dB at ss, 1.08 V, 85 C,
below the model's lowest phase by 1.3 and 4.4 dB. The 4096-period records of this release's
circuit have not been run; its 1024-period records are in What stays open, below.

.. image:: int1_layout.png

The drawn first integrator, 272 um by 414 um, with the three paths in common centroid.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - patch (applied to a copy)
     - result in the CI run
   * - startup_tied_off
     - the bias start-up device's gate tied to VSS
     - caught by the project row startup_slow_cold: 6 us, the window printed as a lower bound
   * - output_chopper_swap
     - one output-chopper connection of path B swapped in the layout script
     - caught by LVS of ``signoff/int1.toml``
   * - generator_slip
     - path A also flips in the period where C flips
     - caught by the gen_bench row: 3520 failures
   * - r2_narrow
     - R2 of the second integrator drawn at w = 0.5 um instead of 1 um
     - caught by the project row sndr_slow_hot: 64.27 dB
   * - miller_ota2
     - both Miller capacitors of OTA2 typed ten times too large
     - caught by the project row sndr_slow_hot, by a small margin: 65.88 dB (mean of 8 records,
       worst 65.11 dB, sigma 0.82 dB)

The start-up fault and both model faults are judged on one-point rows of the project's own
configuration (startup at ss, 1.08 V, -40 C with the 0.1 us ramp, sndr at ss, 1.08 V, 85 C),
each one run of a locked row. The figures are from the CI run of commit 1d1d8ce. The Miller
fault moves the mean SNDR by 3.9 dB, from 69.77 dB, and it is caught only because the mean over 8
records no longer sits on one record's luck; OTA2 still never slews with it.

What stays open
---------------

Every item below is listed in ``signoff/pending`` with its figures.

- The whole modulator in transistors does not yet bear the model out at every corner. A
  design-review run with a -6 dBFS sine on bin 4 of 4096 counted periods gave 67.8 dB of SQNR
  plus distortion at tt and 61.0 dB at ss, 1.08 V, 85 C on the circuit before, where every
  chopping edge swapped one path's input gates between vx1p and vx1n while the virtual ground
  still held the tail of the last DAC1 step. The chopping edges now come from the falling clock
  edge, just ahead of the DAC edges, which the DAC latch's delayed clock holds 0.28 to 0.65 ns
  later. In 1024-period records (tone on bin 2, Hann window, the in-band bins above the tone)
  the in-band error went from -68.9 to -70.5 dBc at tt and from -60.6 to -69.1 dBc at ss,
  1.08 V, 85 C, at the low edge of the noise-free model's 16 tone phases (worst -70.2 and
  -69.3 dBc), and reads -72.5 dBc at ff, 1.32 V, 85 C. At ss, 1.08 V,
  -40 C a record reads -54.9 dBc against a model mean of -73.2 dBc, and -75.7 dBc with the
  choppers held: there the chopping still costs about 20 dB with only 14.5 mV on vx1 at its
  edges, and the cause is not found. The 4096-period records of
  ``make spectrum`` have not been run on this circuit (doc/design_notes.rst, Transistor
  spectrum).
- The first virtual ground reaches 59 to 82 mV at each DAC1 edge, against 21 mV, where a
  path's pair at ss, 1.08 V, -40 C falls 1 % below its small-signal slope (row vx1_peak). At
  the chopping edges it now holds 6.5 to 15.4 mV, and the row vx1_chop passes at every corner.
- At ss, 1.08 V, -40 C the model's replay of v2 misses the transistors' (track_v2 0.210 to
  0.254 against 0.1), because the model's OTA1 is linear and the input pairs compress there.
- A dc run still takes about 5 CPU-minutes and more (165 to 404 s with eight runs sharing 8
  cores in the CI run of 1d1d8ce). The whole CI run took 143.1 CPU-minutes in about 25 minutes
  on 8 cores, and the same work printed 168.7 CPU-minutes on a slower host (CI run of
  dfab183), over the 150 that CI may take.
- Three benches and the model's block decks still hold a neighbouring block with ideal
  elements: loop2 drives v1 from behavioural sources for OTA1, loop1, noise1 and int1_op hold
  the second integrator's virtual ground with an ideal source, and the model's integrator deck
  holds the operating point of both integrators with ideal servo sources.
- OTA1 misses the plan's block budgets of 60 dB DC gain and 300 MHz loaded GBW at some
  corners, and three devices of its bias and CMFB path sit inside triode at ff, 1.32 V, 85 C;
  no row uses them and every row holds.
- In the last crossings run of ``make crossed``, on the circuit before the chopping moved, the
  dc post refused 3 of 27 dc runs: one for a supply drift of -1.04 % (ff, 1.32 V, 85 C at
  0.125 V input common mode) and two whose model replay swung v2 by 1.47 and 2.13 times the
  transistors' swing (ff, 1.08 V, 85 C and ss with bcs passives), a check that the dc post no
  longer makes. The crossings have not been run on this circuit.
- The stretch rows: SNDR reaches 69.8 dB at its worst corner against the stretch goal
  of 72 dB.
