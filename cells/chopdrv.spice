* Zinchop chopper driver: three rising-edge flip-flops and matched phase drivers on one local clock
.subckt chopdrv clk a b c cha chab chb chbb chc chcb vdd vss

* local clock, shared by the three flip-flops
XMnck1 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small first stage keeps the clkbuf load light
XMpck1 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnck2 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives six transmission gates and a keeper gate per flip-flop
XMpck2 ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* one flip-flop per path
Xffa ck ckb a cha chab vdd vss chopff
Xffb ck ckb b chb chbb vdd vss chopff
Xffc ck ckb c chc chcb vdd vss chopff

* estimated wire load
Cwck ck vss 3f
Cwckb ckb vss 3f
.ends chopdrv
