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
* chopper driver branch, delayed
* The chopping edges must come late in the period, about 1 ns before the DAC edges, when the
* first virtual ground has settled from the last DAC step: the flipping path's gates swap their
* charge between vx1p and vx1n, so whatever vx1 still holds of the step's tail, which depends on
* the bits before, goes into the loop. Taken straight from the rising edge, the edges came 2.4 ns
* after the DAC edge with 28 mV rms left on vx1 at ss, 1.08 V, 85 C, and the in-band error of a
* -6 dBFS tone was 14 dB above that of the same run with the choppers held.
XMnh1 ch1 ct vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMph1 ch1 ct vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnh3 hd1 ch1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; six long inverters, about 1.4 ns at ss, 85 C and 0.65 ns at ff, -40 C
XMph3 hd1 ch1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh4 hd2 hd1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph4 hd2 hd1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh5 hd3 hd2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph5 hd3 hd2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh6 hd4 hd3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph6 hd4 hd3 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh7 hd5 hd4 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph7 hd5 hd4 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh8 hd6 hd5 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph8 hd6 hd5 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh2 clkh hd6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMph2 clkh hd6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMng1 cg1 ct vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; generator branch, the bridge input is the only load
XMpg1 cg1 ct vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMng2 clkg cg1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpg2 clkg cg1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire load
Cwct ct vss 5f
Cwclkc clkc vss 5f
Cwclkd clkd vss 5f
Cwclkh clkh vss 5f
Cwclkg clkg vss 5f
.ends clkbuf
