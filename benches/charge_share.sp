SABL_AND2 and CRSABL_AND2 after the worst charge-sharing history

* One run: an evaluation with A = B = 1 leaves W at 0, every input falls 1 ns before CLK falls and stays
* low through precharge, then CLK rises, the first pair rises 50 ps later and the second pair after the
* gap. The control block repeats it for every order, final input and gap, up to half the 50 ns period.
* Each gate has its own clock and inputs. CRSABL_AND2 gets the 25 ns precharge it needs to equalise at
* ss and -40 C. SABL_AND2 gets 5 ns, because at 125 C leakage from its precharged tails keeps lifting W
* through the precharge, and a longer one would no longer be the worst case.
.param edge=20p period=50n
.param t_first=2n t_inputs_low=6n t_precharge=7n
.param gap=50p order=0 final_a=1 final_b=0

* drive the supply
vsup vdd 0 {vdd}

* time each gate's tested evaluation
.param sabl_clk={t_precharge + 5n} crsabl_clk={t_precharge + period / 2}
.param sabl_lead={sabl_clk + 50p} sabl_follow={sabl_lead + gap} sabl_end={sabl_follow + 5n}
.param crsabl_lead={crsabl_clk + 50p} crsabl_follow={crsabl_lead + gap} crsabl_end={crsabl_follow + 5n}

* pick the pair that rises first and the rail of each pair that rises
.param sabl_a_at={order == 0 ? sabl_lead : sabl_follow} sabl_b_at={order == 0 ? sabl_follow : sabl_lead}
.param crsabl_a_at={order == 0 ? crsabl_lead : crsabl_follow} crsabl_b_at={order == 0 ? crsabl_follow : crsabl_lead}
.param a_high={final_a * vdd} an_high={(1 - final_a) * vdd}
.param b_high={final_b * vdd} bn_high={(1 - final_b) * vdd}

* drive SABL_AND2
vclk_sabl sabl_clk 0 pwl(0 0 {t_first} 0 {t_first + edge} {vdd} {t_precharge} {vdd} {t_precharge + edge} 0
+ {sabl_clk} 0 {sabl_clk + edge} {vdd} {sabl_end} {vdd} {sabl_end + edge} 0)
va_sabl sabl_a 0 pwl(0 0 {t_first + 100p} 0 {t_first + 100p + edge} {vdd} {t_inputs_low} {vdd}
+ {t_inputs_low + edge} 0 {sabl_a_at} 0 {sabl_a_at + edge} {a_high})
van_sabl sabl_a_n 0 pwl(0 0 {sabl_a_at} 0 {sabl_a_at + edge} {an_high})
vb_sabl sabl_b 0 pwl(0 0 {t_first + 100p} 0 {t_first + 100p + edge} {vdd} {t_inputs_low} {vdd}
+ {t_inputs_low + edge} 0 {sabl_b_at} 0 {sabl_b_at + edge} {b_high})
vbn_sabl sabl_b_n 0 pwl(0 0 {sabl_b_at} 0 {sabl_b_at + edge} {bn_high})

* drive CRSABL_AND2
vclk_crsabl crsabl_clk 0 pwl(0 0 {t_first} 0 {t_first + edge} {vdd} {t_precharge} {vdd} {t_precharge + edge} 0
+ {crsabl_clk} 0 {crsabl_clk + edge} {vdd} {crsabl_end} {vdd} {crsabl_end + edge} 0)
va_crsabl crsabl_a 0 pwl(0 0 {t_first + 100p} 0 {t_first + 100p + edge} {vdd} {t_inputs_low} {vdd}
+ {t_inputs_low + edge} 0 {crsabl_a_at} 0 {crsabl_a_at + edge} {a_high})
van_crsabl crsabl_a_n 0 pwl(0 0 {crsabl_a_at} 0 {crsabl_a_at + edge} {an_high})
vb_crsabl crsabl_b 0 pwl(0 0 {t_first + 100p} 0 {t_first + 100p + edge} {vdd} {t_inputs_low} {vdd}
+ {t_inputs_low + edge} 0 {crsabl_b_at} 0 {crsabl_b_at + edge} {b_high})
vbn_crsabl crsabl_b_n 0 pwl(0 0 {crsabl_b_at} 0 {crsabl_b_at + edge} {bn_high})

* load both gates with 10 fF per output
xsabl sabl_a sabl_a_n sabl_b sabl_b_n sabl_clk sabl_y sabl_y_n vdd 0 SABL_AND2
xcrsabl crsabl_a crsabl_a_n crsabl_b crsabl_b_n crsabl_clk crsabl_y crsabl_y_n vdd 0 CRSABL_AND2
csabl_y sabl_y 0 10f
csabl_y_n sabl_y_n 0 10f
ccrsabl_y crsabl_y 0 10f
ccrsabl_y_n crsabl_y_n 0 10f

.tran 10p 63n 0 100p
.csparam supply={vdd}
.csparam sabl_edge={sabl_clk + edge}
.csparam crsabl_edge={crsabl_clk + edge}

.control
let sabl_ok = 1
let crsabl_ok = 1
let sabl_w = -1
let crsabl_w = -1

foreach order 0 1
  foreach final 0 1 2 3
    foreach gap 50p 100p 200p 500p 1n 3n 10n 25n
      * set up the run
      let final_a = floor($final / 2)
      let final_b = $final - 2 * final_a
      alterparam order = $order
      alterparam gap = $gap
      alterparam final_a = $&final_a
      alterparam final_b = $&final_b
      reset
      run
      if final_a * final_b
        set high = y
        set low = y_n
      else
        set high = y_n
        set low = y
      end

      * judge each gate from its rising to its falling CLK edge: low output below 0.2 VDD throughout,
      * the other above 0.8 VDD at the end with exactly one rising crossing of VDD / 2
      foreach style sabl crsabl
        let window_start = {$style}_edge
        let window_end = {$style}_edge + 50p + $gap + 5n
        meas tran w_at_edge find v(x{$style}.w) at=$&window_start
        meas tran low_peak max v({$style}_$low) from=$&window_start to=$&window_end
        meas tran high_end find v({$style}_$high) at=$&window_end
        let above = v({$style}_$high) gt (supply / 2)
        let inside = (time ge window_start) * (time le window_end)
        let points = length(above)
        let rising = above[1,points-1] * (1 - above[0,points-2]) * inside[1,points-1]
        let rise_count = mean(rising) * length(rising)
        let good = (low_peak lt 0.2 * supply) * (high_end gt 0.8 * supply) * (abs(rise_count - 1) lt 0.5)
        echo run $style order=$order final=$final gap=$gap w=$&w_at_edge low_peak=$&low_peak high_end=$&high_end rises=$&rise_count good=$&good
        let {$style}_ok = {$style}_ok * good
        let {$style}_w = max({$style}_w, w_at_edge)
      end
    end
  end
end

* report in mV and as 0/1
let SABL_AND2_ok = sabl_ok
let CRSABL_AND2_ok = crsabl_ok
let SABL_AND2_w_mv = 1000 * sabl_w
let CRSABL_AND2_w_mv = 1000 * crsabl_w
print SABL_AND2_ok CRSABL_AND2_ok SABL_AND2_w_mv CRSABL_AND2_w_mv
.endc

.end
