.subckt lpf vctrl narrow rst vreg vdd vss

* setting decode
xmi1 wide narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2 wide narrow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* zero resistor, 13.5k wide and 43.2k narrow
* the wide part is shortened by the switch's typical on-resistance; the
* switch is wide because at slow_cold its gates have 0.58 V of drive
xra vctrl nr vss rppd w=1u l=51.5u b=0
xrb nr nc1 vss rppd w=1u l=114u b=0
xmsn nr wide nc1 vss sg13_lv_nmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.4u pd=165.4u
xmsp nr narrow nc1 vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u

* c1, 130 pF in cells of the largest mim size
xc1_0 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_1 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_2 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_3 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_4 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_5 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_6 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_7 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_8 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_9 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_10 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_11 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_12 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_13 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_14 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_15 nc1 vss cap_cmim w=71.4u l=71.4u
xc1_16 nc1 vss cap_cmim w=71.4u l=71.4u

* c2, with the vco input making up about 0.5 pF of the 8.1 pF
xc2 vctrl vss cap_cmim w=71u l=71u

* precharge to 0.5 V from vreg
* the divider is 1.2k thevenin for 1 % in about 1 us into c1, so it draws
* 190 uA; its foot switch opens it while rst is low and the tap rests at vreg,
* which keeps the off precharge switches at negative gate-source voltage
xrt vreg tap vss rppd w=2u l=16.3u b=0
xrbt tap tap_low vss rppd w=2u l=20.2u b=0
xmtl tap_low rst vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmpv tap rst vctrl vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide for slow_cold, where the gate has only 0.58 V over a 0.5 V source
xmpc tap rst nc1 vss sg13_lv_nmos w=40u l=0.13u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
.ends lpf
