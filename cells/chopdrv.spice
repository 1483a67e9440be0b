* Zinchop chopper driver: three flip-flops on the rising edge of clk and matched phase drivers
* clk is clkh, which rises at the falling CLK edge.
.subckt chopdrv clk a b c cha chab chb chbb chc chcb vdd vss

* local clock
* The flip-flops take clk itself and its complement from one inverter, so that the chopping
* edges come one stage after clkh and stay ahead of the DAC edges.
XMnck1 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives three transmission gates and a keeper gate per flip-flop
XMpck1 ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* one flip-flop per path
Xffa clk ckb a cha chab vdd vss chopff
Xffb clk ckb b chb chbb vdd vss chopff
Xffc clk ckb c chc chcb vdd vss chopff

* estimated wire load
Cwckb ckb vss 3f
.ends chopdrv
