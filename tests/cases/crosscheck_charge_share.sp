SABL_AND2 and CRSABL_AND2 charge-sharing case, second route to the charge_share figures

* the bench's history and precharge lengths, one run, the CLK edges found as crossings
.param edge=20p period=50n
.param t_first=2n t_inputs_low=6n t_precharge=7n
.param sabl_clk={t_precharge + 5n} crsabl_clk={t_precharge + period / 2}
.param sabl_lead={sabl_clk + 50p} sabl_follow={sabl_lead + 1n} sabl_end={sabl_follow + 5n}
.param crsabl_lead={crsabl_clk + 50p} crsabl_follow={crsabl_lead + 1n} crsabl_end={crsabl_follow + 5n}

* A first, then B_N 1 ns later, so each gate must end with Y_N high against the charge W took from TAIL_Y
vsup vdd 0 {vdd}
vclk_sabl sabl_clk 0 pwl(0 0 {t_first} 0 {t_first + edge} {vdd} {t_precharge} {vdd} {t_precharge + edge} 0
+ {sabl_clk} 0 {sabl_clk + edge} {vdd} {sabl_end} {vdd} {sabl_end + edge} 0)
va_sabl sabl_a 0 pwl(0 0 {t_first + 100p} 0 {t_first + 100p + edge} {vdd} {t_inputs_low} {vdd}
+ {t_inputs_low + edge} 0 {sabl_lead} 0 {sabl_lead + edge} {vdd})
vb_sabl sabl_b 0 pwl(0 0 {t_first + 100p} 0 {t_first + 100p + edge} {vdd} {t_inputs_low} {vdd} {t_inputs_low + edge} 0)
vbn_sabl sabl_b_n 0 pwl(0 0 {sabl_follow} 0 {sabl_follow + edge} {vdd})
vclk_crsabl crsabl_clk 0 pwl(0 0 {t_first} 0 {t_first + edge} {vdd} {t_precharge} {vdd} {t_precharge + edge} 0
+ {crsabl_clk} 0 {crsabl_clk + edge} {vdd} {crsabl_end} {vdd} {crsabl_end + edge} 0)
va_crsabl crsabl_a 0 pwl(0 0 {t_first + 100p} 0 {t_first + 100p + edge} {vdd} {t_inputs_low} {vdd}
+ {t_inputs_low + edge} 0 {crsabl_lead} 0 {crsabl_lead + edge} {vdd})
vb_crsabl crsabl_b 0 pwl(0 0 {t_first + 100p} 0 {t_first + 100p + edge} {vdd} {t_inputs_low} {vdd} {t_inputs_low + edge} 0)
vbn_crsabl crsabl_b_n 0 pwl(0 0 {crsabl_follow} 0 {crsabl_follow + edge} {vdd})

xsabl sabl_a 0 sabl_b sabl_b_n sabl_clk sabl_y sabl_y_n vdd 0 SABL_AND2
xcrsabl crsabl_a 0 crsabl_b crsabl_b_n crsabl_clk crsabl_y crsabl_y_n vdd 0 CRSABL_AND2
csabl_y sabl_y 0 10f
csabl_y_n sabl_y_n 0 10f
ccrsabl_y crsabl_y 0 10f
ccrsabl_y_n crsabl_y_n 0 10f

.tran 5p 40n 0 50p
.csparam supply={vdd}

.control
run

* judge each gate from the end of its second rising CLK edge to the start of its falling one
meas tran sabl_edge when v(sabl_clk)=supply*0.999 rise=2
meas tran sabl_fall when v(sabl_clk)=supply*0.999 fall=2
meas tran sabl_w find v(xsabl.w) at=sabl_edge
meas tran sabl_y_peak max v(sabl_y) from=sabl_edge to=sabl_fall
meas tran sabl_y_n_end find v(sabl_y_n) at=sabl_fall
meas tran crsabl_edge when v(crsabl_clk)=supply*0.999 rise=2
meas tran crsabl_fall when v(crsabl_clk)=supply*0.999 fall=2
meas tran crsabl_w find v(xcrsabl.w) at=crsabl_edge
meas tran crsabl_y_peak max v(crsabl_y) from=crsabl_edge to=crsabl_fall
meas tran crsabl_y_n_end find v(crsabl_y_n) at=crsabl_fall

* print W in mV and the case as 0/1, then the case again with the rails exchanged, which must fail
let SABL_AND2_w_mv = 1000 * sabl_w
let CRSABL_AND2_w_mv = 1000 * crsabl_w
let SABL_AND2_case_ok = (sabl_y_peak lt 0.2 * supply) * (sabl_y_n_end gt 0.8 * supply)
let CRSABL_AND2_case_ok = (crsabl_y_peak lt 0.2 * supply) * (crsabl_y_n_end gt 0.8 * supply)
let SABL_AND2_swapped_ok = (sabl_y_n_end lt 0.2 * supply) * (sabl_y_peak gt 0.8 * supply)
let CRSABL_AND2_swapped_ok = (crsabl_y_n_end lt 0.2 * supply) * (crsabl_y_peak gt 0.8 * supply)
print SABL_AND2_w_mv CRSABL_AND2_w_mv SABL_AND2_case_ok CRSABL_AND2_case_ok SABL_AND2_swapped_ok CRSABL_AND2_swapped_ok
.endc

.end
