* Zinchop clock buffer and tree
.subckt clkbuf clk clkc clkd clkh clkg vdd vss

* input buffer, small first stage against the 50 Ohm source
XMnin1 cb1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpin1 cb1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnin2 ct cb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; trunk into the four branches
XMpin2 ct cb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* comparator branch, sized for about 60 fF of StrongARM clock gates
XMnc1 cc1 ct vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpc1 cc1 ct vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMnc2 clkc cc1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpc2 clkc cc1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* DAC latch branch
* Sized to switch a little ahead of clkc so that the DAC latch closes before the comparator
* outputs move.
XMnd1 cd1 ct vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd1 cd1 ct vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnd2 clkd cd1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpd2 clkd cd1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* chopper driver branch, inverted
* clkh rises at the falling CLK edge, so the chopping edges come late in the period, just ahead
* of the DAC edges, where the first virtual ground has settled from the last DAC step: the
* flipping path's gates swap their charge between vx1p and vx1n, so whatever vx1 still holds of
* the step's tail, which depends on the bits before, goes into the loop. Both edges leave the
* same trunk through logic of the same kind, so their order holds at every corner. One stage,
* and the chopper flip-flops take clkh itself as their clock, so that the chopping edges stay
* clear of the DAC edges.
XMnh2 clkh ct vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 15 fF of flip-flop clock gates and wire
XMph2 clkh ct vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* generator branch, inverted
* The generator steps on the falling edge of clkg, which is the rising CLK edge, half a period
* ahead of the chopper flip-flops that take its outputs.
XMng2 clkg ct vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the bridge input is the only load
XMpg2 clkg ct vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire load
Cwct ct vss 5f
Cwclkc clkc vss 5f
Cwclkd clkd vss 5f
Cwclkh clkh vss 5f
Cwclkg clkg vss 5f
.ends clkbuf
