* Zinchop chopper flip-flop: one rising-edge flip-flop and its matched phase drivers
.subckt chopff ck ckb d ph phb vdd vss

* master, transparent while clk is low
XMnm d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum switch, the generator output is already a clean level
XMpm d ck m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for a balanced switch
XMnm1 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; master storage and its keeper
XMpm1 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
XMnm2 mk mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper, weak on purpose
XMpm2 mk mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeper, weak on purpose
XMnk mk ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper switch, closed while clk is high
XMpk mk ckb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeper switch, twice the NMOS
XMnm3 mt mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; true copy so that the slave is written from two static nodes at once
XMpm3 mt mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS

* slave, both sides written together so s and sb cross at one instant
XMns1 mb ck s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; strong enough to overpower the slave keeper
XMps1 mb ckb s vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
XMns2 mt ck sb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMns1
XMps2 mt ckb sb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMps1
XMns3 sb s vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cross-coupled keeper, long and narrow so the gates above overpower it
XMps3 sb s vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XMns3
XMns4 s sb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XMns3
XMps4 s sb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XMns3

* drivers, two equal stages per phase into about 50 fF
XMnd1 pb sb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; predriver, fanout near four into the output stage
XMpd1 pb sb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; twice the NMOS for equal edges
XMnd2 pt s vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as XMnd1, for the other phase
XMpd2 pt s vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as XMpd1
XMnd3 ph pb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; output stage, about 50 ps edges into 50 fF
XMpd3 ph pb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; twice the NMOS for equal edges
XMnd4 phb pt vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as XMnd3, for the other phase
XMpd4 phb pt vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; as XMpd3

* estimated wire load
Cws s vss 1f
Cwsb sb vss 1f
.ends chopff
