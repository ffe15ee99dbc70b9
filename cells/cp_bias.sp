.subckt cp_bias ibias_cp vctrl narrow vbp vbpc vbn vbnc vrep vdd vss

* narrow is no longer used here: legs 1-9 dump into vrep in both settings,
* so nothing in the bias changes with the setting. the port stays for the
* macro's netlist

* nmos bias, a copy of one leg's lower half
* ibias_cp times this rppd sets the bottom device's drain at about 0.15 V and
* follows the corner's sheet resistance with the bench current
xrn ibias_cp vbn vss rppd w=0.5u l=57u b=0
* the cascode line carries no dc current, so this filter adds no offset
xrf ibias_cp vbnc vss rppd w=0.5u l=100u b=0
xcf vbnc vss cap_cmim w=10u l=10u
xmn2b vbn vbnc nb vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1b nb vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* pmos cascode bias
xmn1c nc vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xmn2c vbpc vbnc nc vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrp px vbpc vss rppd w=0.5u l=57u b=0
xmp2c px vbpc pc vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmp1c pc px vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u

* replica leg, switches on, dump switches off
xmp1r ra vbp vdd vdd sg13_lv_pmos w=34u l=4u ng=4 as=11.56p ad=11.56p ps=70.72u pd=70.72u
xmp2r ru vbpc ra vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmpor rep vss ru vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdr vrep vdd ru vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnor rep vdd rd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndr vrep vss rd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2r rd vbnc rn vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1r rn vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* dominant pole of the matching loop
xcrep1 rep vss cap_cmim w=58u l=58u
xcrep2 rep vss cap_cmim w=58u l=58u

* current-matching amplifier
* the pair only adds to a fixed current in the vbp diode, so with vctrl far
* below rep the up current falls no lower than about 70 % of nominal
* the pair balances with a third of its tail on the vctrl side, which leaves
* room when the tail loses headroom at 0.3 V, slow and cold
xmat ta vbn vss vss sg13_lv_nmos w=19.2u l=9u ng=2 as=6.528p ad=6.528p ps=39.76u pd=39.76u
xma1 vbp vctrl ta vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xma2 vdd rep ta vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xmf2 vbp vbnc nf vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmf1 nf vbn vss vss sg13_lv_nmos w=16u l=9u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* 1.4 times a leg's source: the legs get 5 uA when the diode carries 7 uA
xmpd vbp vbp vdd vdd sg13_lv_pmos w=47.6u l=4u ng=5 as=16.18p ad=16.18p ps=98.6u pd=98.6u

* vrep buffer
* legs 1-9 dump into vrep in both settings, so the tail does not change with it
xmbt tb vbn vss vss sg13_lv_nmos w=22.4u l=9u ng=3 as=7.616p ad=7.616p ps=47.6u pd=47.6u
xmb1 bd vctrl tb vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xmb2 vrep vfb tb vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
* feedback through a small rppd: the gate takes no dc current, and the bench
* opens the loop at vfb
xrfb vrep vfb vss rppd w=0.5u l=20u b=0
xmbl1 bd bd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbl2 vrep bd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 20 pF, because the buffer is far too slow to hold vrep while one side's
* legs dump alone: the legs' drain nodes follow vrep's droop and hand that
* charge to out when they switch over (50 uA for 5 ns droops 12.5 mV)
xcvrep1 vrep vss cap_cmim w=58u l=58u
xcvrep2 vrep vss cap_cmim w=58u l=58u
xcvrep3 vrep vss cap_cmim w=58u l=58u
xcvrep4 vrep vss cap_cmim w=58u l=58u
.ends cp_bias
