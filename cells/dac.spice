* Zinchop feedback DAC: bit latch, switch drivers, DAC1 and DAC2 switch pairs, VREFP decoupling and DOUT buffer
.subckt dac q qb clk d1p d1n d2p d2n dout vrefp vdd vss

* local clock
XMnck1 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; The PMOS latch gates take clk itself, which saves an inverter in the loop delay.
XMpck1 ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit latch, transparent while clk is low
* The latch closes on the rising edge, before the comparator outputs move, so clkd must
* not lag clkc in the clock tree.
* input gates, strong enough to flip the keeper pair
XMnl1 q ckb x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpl1 q clk x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnl2 qb ckb xb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpl2 qb clk xb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnk1 xb x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cross-coupled keeper, long and narrow so the input gates win
XMpk1 xb x vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnk2 x xb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpk2 x xb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delay lines to the DAC predrivers, equal on x and xb
* The chopping edges come one flip-flop after the falling CLK edge, and the DAC edges must come
* clearly after them, so that the flipping gates swap a settled virtual ground and not the
* start of the DAC step. The four stages put the DAC1 edge's midpoint 0.26 ns (ff, 1.32 V, 85 C)
* to 0.47 ns (ss, 1.08 V, 85 C) behind the chopping edges, 0.32 ns at tt; the two middle stages
* are long, so that four stages make that delay.
XMnx1 xd1 x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum first stage, light load on the latch
XMpx1 xd1 x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnx2 xd2 xd1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, for delay
XMpx2 xd2 xd1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnx3 xd3 xd2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, for delay
XMpx3 xd3 xd2 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnx4 xd xd3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short, sharp edges into the predrivers, fanout near three
XMpx4 xd xd3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMny1 xbd1 xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; the same line for xb
XMpy1 xbd1 xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMny2 xbd2 xbd1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpy2 xbd2 xbd1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMny3 xbd3 xbd2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpy3 xbd3 xbd2 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMny4 xbd xbd3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpy4 xbd xbd3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* equal predrivers on the two delayed nodes, and DOUT's on the latch nodes, as early as before
XMnp1p g1pb xd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; DAC1 predrivers, fanout near six into the gate drivers
XMpp1p g1pb xd vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMnp1n g1nb xbd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMpp1n g1nb xbd vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMnp2n g2nb xd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; DAC2 predrivers
XMpp2n g2nb xd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnp2p g2pb xbd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpp2p g2pb xbd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnpdo dob x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; DOUT predriver, and the dummy that balances it on xb
XMppdo dob x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnpdm dmy xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMppdm dmy xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* DAC1 gate drivers, about 0.3 pF of switch gate each, edges near 60 ps
XMng1p g1p g1pb vss vss sg13_lv_nmos w=15u l=0.13u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u
XMpg1p g1p g1pb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
XMng1n g1n g1nb vss vss sg13_lv_nmos w=15u l=0.13u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u
XMpg1n g1n g1nb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
XMng2p g2p g2pb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; DAC2 gate drivers
XMpg2p g2p g2pb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMng2n g2n g2nb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpg2n g2n g2nb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* DAC1 switch pairs, each side under 40 Ohm at ss, 1.08 V, -40 C
XMn1p d1p g1p vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=9.52p ad=9.52p ps=58.72u pd=58.72u ; The PMOS n-well is tied to vrefp to remove its body effect.
XMp1p d1p g1p vrefp vrefp sg13_lv_pmos w=160u l=0.13u ng=16 as=54.4p ad=54.4p ps=330.88u pd=330.88u
XMn1n d1n g1n vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=9.52p ad=9.52p ps=58.72u pd=58.72u
XMp1n d1n g1n vrefp vrefp sg13_lv_pmos w=160u l=0.13u ng=16 as=54.4p ad=54.4p ps=330.88u pd=330.88u
XMn2p d2p g2p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; DAC2 switch pairs, a few hundred Ohm against about 20 kOhm of load
XMp2p d2p g2p vrefp vrefp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMn2n d2n g2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2n d2n g2n vrefp vrefp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* DOUT buffer for a 50 fF pin load
XMndo dout dob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpdo dout dob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VREFP decoupling, 10 pF in four equal plates
XCr1 vrefp vss cap_cmim w=40.8u l=40.8u
XCr2 vrefp vss cap_cmim w=40.8u l=40.8u
XCr3 vrefp vss cap_cmim w=40.8u l=40.8u
XCr4 vrefp vss cap_cmim w=40.8u l=40.8u

* estimated wire load
Cwckb ckb vss 2f
Cwx x vss 2f
Cwxb xb vss 2f
Cwxd xd vss 2f
Cwxbd xbd vss 2f
Cwg1p g1p vss 10f
Cwg1n g1n vss 10f
Cwd1p d1p vss 10f
Cwd1n d1n vss 10f
Cwd2p d2p vss 3f
Cwd2n d2n vss 3f
.ends dac
