cp_dc: pump up and down currents against a forced output, both settings

.include bias.inc
.include pump_drive.inc

* forced output, also the bias cell's vctrl
vout out 0 0.5

xbias ibias_cp out narrow vbp vbpc vbn vbnc vrep vdd 0 cp_bias
xpump up upb dn dnb narrow vbp vbpc vbn vbnc vrep out vdd 0 cp

.control
set wr_singlescale
save i(vout) vrep vbp
foreach setting 0 1
  alter vselnar dc = $setting
  alter vselup dc = 1
  dc vout 0.3 0.7 0.02
  alter vselup dc = 0
  dc vout 0.3 0.7 0.02
end
* plots dc1..dc4: wide up, wide down, narrow up, narrow down
let iupw = dc1.i(vout)
let idnw = -dc2.i(vout)
let iupn = dc3.i(vout)
let idnn = -dc4.i(vout)
let mmw = abs(iupw - idnw) / ((iupw + idnw) / 2) * 100
let mmn = abs(iupn - idnn) / ((iupn + idnn) / 2) * 100
let ratio_sweep = (iupn + idnn) / (iupw + idnw)
let mmw_max = vecmax(mmw)
let mmn_max = vecmax(mmn)
let ratio_min = vecmin(ratio_sweep)
let ratio_max = vecmax(ratio_sweep)
let iupw_mid = iupw[10] * 1e6
let idnw_mid = idnw[10] * 1e6
let iupn_mid = iupn[10] * 1e6
let idnn_mid = idnn[10] * 1e6
echo "mismatch_pct = $&mmw_max"
echo "mismatch_pct = $&mmn_max"
echo "ratio = $&ratio_min"
echo "ratio = $&ratio_max"
echo "iup_wide_ua = $&iupw_mid"
echo "idn_wide_ua = $&idnw_mid"
echo "iup_narrow_ua = $&iupn_mid"
echo "idn_narrow_ua = $&idnn_mid"
print mmw mmn iupw idnw
wrdata cp_dc.data iupw idnw iupn idnn
.endc
.end
