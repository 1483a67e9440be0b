* Zinchop top level
* The chopping generator runs in d_cosim; its model line (chopgen) sits in the deck because
* it names the compiled generator by the project's root.
.subckt zinchop vdd vss vrefp inp inn clk rst_n chop_en dout

* clock tree and bias
Xclock clk clkc clkd clkh clkg vdd vss clkbuf
Xbias vdd vss ib1 ib2 vcm bias

* loop filter
Xint1 inp inn d1p d1n v2p v2n v1p v1n v1p v1n vx1p vx1n cha chab chb chbb chc chcb ib1 vcm vdd vss int1
Xint2 v1p v1n d2p d2n v2p v2n ib2 vcm vdd vss int2

* quantizer and feedback
Xcmp v2p v2n d2p d2n clkc q qb vdd vss comparator
Xdac q qb clkd d1p d1n d2p d2n dout vrefp vdd vss dac

* chopping sequence
* The bridges are the only ideal elements between blocks: the generator steps on the rising CLK
* edge (clkg is inverted) and the chopper drivers' flip-flops retake its outputs on the falling
* CLK edge (clkh is inverted), half a period later, so the bridge edges do not reach the paths.
* d_cosim takes its vectors most significant bit first: {CHOP_EN, RST_N, CLK} and {C, B, A}.
* Both bridge thresholds sit at vdd/2, because a band between them hands Icarus 1-x-0 on a
* clock edge, which it counts as two falling edges.
Agenin [chop_en rst_n clkg] [gen grst gclk] zinchop_tologic
Agen [gen grst gclk] [gc gb ga] chopgen
Agenout [gc gb ga] [c b a] zinchop_toanalog
.model zinchop_tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model zinchop_toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
Xchop clkh a b c cha chab chb chbb chc chcb vdd vss chopdrv

.ends zinchop
