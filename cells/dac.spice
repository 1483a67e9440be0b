* Zinchop feedback DAC: bit latch, switch drivers, DAC1 and DAC2 switch pairs, VREFP decoupling and DOUT buffer
.subckt dac q qb clk d1p d1n d2p d2n dout vrefp vdd vss

* local clock
XMnck1 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; The PMOS latch gates take clk itself, which saves an inverter in the loop delay.
XMpck1 ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* delayed clock, which holds the latch closed after the falling edge
* The chopping edges come one flip-flop after the falling CLK edge, and the DAC edges must
* come clearly after them, so that the flipping gates swap a settled virtual ground and not the
* start of the DAC step. The delay sits in the clock, which both sides share, so its mismatch
* moves both edge directions alike; in the data path it parted DAC1's rise and fall by up to
* 11 ps under the mismatch samples. Four inverters, the middle two long so that four make the
* delay; ckdb is the fifth.
XMnd1 cd1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on clk
XMpd1 cd1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnd2 cd2 cd1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, for delay
XMpd2 cd2 cd1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnd3 cd3 cd2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, for delay
XMpd3 cd3 cd2 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnd4 ckd cd3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two series switch gates and ckdb
XMpd4 ckd cd3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnd5 ckdb ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two series switch gates
XMpd5 ckdb ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit latch, transparent while clk and its delayed copy are both low
* The latch closes on the rising edge, before the comparator outputs move, so clkd must
* not lag clkc in the clock tree. Each input switch is two devices in series, one on the
* clock and one on the delayed clock: the clock's device closes the latch at the rising edge
* as before, and the delayed one opens it late.
* input gates, twice the single switch's width so that the pair still flips the keepers
XMnl1 q ckb xn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnl1d xn1 ckdb x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpl1 q clk xp1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpl1d xp1 ckd x vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnl2 qb ckb xn2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnl2d xn2 ckdb xb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpl2 qb clk xp2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpl2d xp2 ckd xb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnk1 xb x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cross-coupled keeper, long and narrow so the input gates win
XMpk1 xb x vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnk2 x xb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpk2 x xb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* equal predrivers on x and xb keep the two latch nodes equally loaded
XMnp1p g1pb x vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; DAC1 predrivers, fanout near six into the gate drivers
XMpp1p g1pb x vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMnp1n g1nb xb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMpp1n g1nb xb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMnp2n g2nb x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; DAC2 and DOUT predrivers, and the dummy that balances DOUT on xb
XMpp2n g2nb x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnp2p g2pb xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpp2p g2pb xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnpdo dob x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
Cwckd ckd vss 2f
Cwckdb ckdb vss 2f
Cwg1p g1p vss 10f
Cwg1n g1n vss 10f
Cwd1p d1p vss 10f
Cwd1n d1n vss 10f
Cwd2p d2p vss 3f
Cwd2n d2n vss 3f
.ends dac
