.subckt div23 fin pin modin rst fout modout vdd vss

* end-of-cycle latch, open while fin is low
* xc and modout are ratioed against weak loads on fin that pull up only
* while fin is low. xc fights its stack only in the one low phase a cycle in
* which modout rises, so its load is the shorter one
xmcl xc fin vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmcn1 xc modin dc vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmcn2 dc fout vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* modout fights in most low phases of fin, so its load is long
xmml modout fin vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmmn modout xc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmr modout rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* swallow sample, precharged while fin is low
xmsp yd fin vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn1 yd pin ds vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn2 ds modout foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtp sw yd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sw must stay valid until xa's load has let go on the rising edge, so its
* pull-down is kept minimum and slow
xmtn1 sw yd ts vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtn2 ts fin vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* prescaler flip-flop, fout changes on the rising edge of fin
* xa is ratioed like xc and fights while fout or sw is high, so its load is
* the longest whose rise fits half the low phase at twice 403 MHz
xmal xa fin vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xman1 xa fout vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xman2 xa sw vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbp ya fin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbn ya xa foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one foot serves both precharged stages; while fin is low it only joins
* two high nodes
xmfoot foot fin vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* outweighs the precharge device when reset comes while fin is low
xmbr ya rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* fout floats while fin is low and is the next cell's clock
xmop fout ya vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmon1 fout ya do vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmon2 do fin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
cwfout fout vss 2f
cwmod modout vss 2f
cwsw sw vss 0.5f
cwxa xa vss 0.5f
cwya ya vss 0.5f
cwxc xc vss 0.5f
cwyd yd vss 0.5f

.ends div23
