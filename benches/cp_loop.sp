cp_loop: loop gain of the current-matching amplifier and of the vrep buffer

.include bias.inc

vsup vdd 0 {vdd}
xb ibias_reg ibias_cp vdd bench_bias
rreg ibias_reg 0 50k

* pump idle, every enabled leg dumping into vrep
bupb upbi 0 v = v(vdd)
bdnb dnbi 0 v = v(vdd)
rup 0 up 50
rupb upbi upb 50
rdn 0 dn 50
rdnb dnbi dnb 50
vselnar selnar 0 0
bnar nari 0 v = v(vdd) * v(selnar)
rnar nari narrow 50

* control node held by a 50 ohm source, filter attached
vctl ctli 0 dc 0.5
rctl ctli ctl 50
vreg vreg 0 0.9
rrst 0 rst 50
xfilter ctl narrow rst vreg vdd 0 lpf

* probes: currents into the replica node and into vrep, and ac shorts on vbp
* and on the buffer's feedback gate that open each loop without moving its
* operating point
iprobe 0 xbias.rep dc 0 ac 0
copen vbp 0 1e-18
ibprobe 0 vrep dc 0 ac 0
vfbsense xbias.vfb nfb 0
cfb nfb 0 1e-18

xbias ibias_cp ctl narrow vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xpump up upb dn dnb narrow vbp vbpc vbn vbnc vrep ctl vdd 0 cp

.control
* Blackman's formula at the node that each loop senses: T = Z0 / Z - 1, where
* Z0 is taken with the loop held open by a large capacitor; shorting that node
* opens the loop, so the short-circuit term is zero
* the buffer's Z0 excludes the current that its feedback resistor takes
save ctl vrep xbias.rep vfbsense#branch
set match_list = ( )
set buffer_list = ( )
set vec_zm = .zm
set vec_zb = .zb
foreach setting 0 1
  alter vselnar dc = $setting
  foreach level 0.3 0.5 0.7
    alter vctl dc = $level

    alter iprobe acmag = 1
    ac dec 20 10 1g
    let zm = v(xbias.rep)
    set closed = $curplot
    alter copen c = 1
    ac dec 20 10 1g
    alter copen c = 1e-18
    alter iprobe acmag = 0
    let tm = v(xbias.rep) / $closed$vec_zm - 1
    let tmdb = db(tm)
    let tmph = 180 / pi * (cph(tm) - cph(tm)[0])
    meas ac fm when tmdb=0
    meas ac phm find tmph at=fm
    let pmm = 180 + phm
    let gm0 = tmdb[0]
    echo "setting $setting at $level V: matching loop $&gm0 dB, crossover $&fm Hz"
    echo "phase_margin_deg = $&pmm"
    set match_list = ( $match_list $&pmm )

    alter ibprobe acmag = 1
    ac dec 20 10 1g
    let zb = v(vrep)
    set closed = $curplot
    alter cfb c = 1
    ac dec 20 10 1g
    alter cfb c = 1e-18
    alter ibprobe acmag = 0
    let tb = v(vrep) / (1 - i(vfbsense)) / $closed$vec_zb - 1
    let tbdb = db(tb)
    let tbph = 180 / pi * (cph(tb) - cph(tb)[0])
    meas ac fb when tbdb=0
    meas ac phb find tbph at=fb
    let pmb = 180 + phb
    let gb0 = tbdb[0]

    echo "setting $setting at $level V: buffer $&gb0 dB, crossover $&fb Hz"
    echo "phase_margin_deg = $&pmb"
    set buffer_list = ( $buffer_list $&pmb )
  end
end
compose match_all values $match_list
compose buffer_all values $buffer_list
let match_min = vecmin(match_all)
let buffer_min = vecmin(buffer_all)
echo "pm_match_deg = $&match_min"
echo "pm_buffer_deg = $&buffer_min"
.endc
.end
