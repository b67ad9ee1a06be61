SABL_AND2 and CRSABL_AND2 precharge at the largest output load, second route to the precharge figures

* Ideal 40 ps ramps on CLK and the inputs instead of the bench's kit drivers, a step of at most 100 ps instead
* of 20 ps, five cycles (A,B = 00 11 11 00 01) that take each kind of output sequence once, and each output
* taken as its highest value over the last 200 ps before CLK rises. The loads are the committed Liberty's
* max_capacitance; the second run puts 40 fF on CRSABL_AND2 over the first two cycles, where it must fail.
* The swapped figures judge the evaluations with Y and Y_N exchanged. Each run is printed before the next,
* because a run's vectors belong to its own plot.
.param edge=40p
.param sabl_load=40f crsabl_load=5f

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 25n {edge} {edge} {25n - edge} 50n)
* A and B high in cycles 1 and 2, A_N and B_N in cycles 0 and 3, A_N and B in cycle 4; each set 10 ns into the
* precharge and dropped 1 ns after CLK falls
va a 0 pwl(0 0 60n 0 {60n + edge} {vdd} 101n {vdd} {101n + edge} 0 110n 0 {110n + edge} {vdd} 151n {vdd} {151n + edge} 0)
vb b 0 pwl(0 0 60n 0 {60n + edge} {vdd} 101n {vdd} {101n + edge} 0 110n 0 {110n + edge} {vdd} 151n {vdd} {151n + edge} 0
+ 210n 0 {210n + edge} {vdd} 251n {vdd})
va_n a_n 0 pwl(0 0 10n 0 {10n + edge} {vdd} 51n {vdd} {51n + edge} 0 160n 0 {160n + edge} {vdd} 201n {vdd} {201n + edge} 0
+ 210n 0 {210n + edge} {vdd} 251n {vdd})
vb_n b_n 0 pwl(0 0 10n 0 {10n + edge} {vdd} 51n {vdd} {51n + edge} 0 160n 0 {160n + edge} {vdd} 201n {vdd} {201n + edge} 0)

xsabl a a_n b b_n clk sabl_y sabl_y_n vdd 0 SABL_AND2
xcrsabl a a_n b b_n clk crsabl_y crsabl_y_n vdd 0 CRSABL_AND2
csabl_y sabl_y 0 {sabl_load}
csabl_y_n sabl_y_n 0 {sabl_load}
ccrsabl_y crsabl_y 0 {crsabl_load}
ccrsabl_y_n crsabl_y_n 0 {crsabl_load}

.option chgtol=1e-16
.tran 100p 250n
.csparam low={0.1 * vdd}
.csparam high={0.9 * vdd}

.control
* pass 0 at the committed loads, pass 1 with 40 fF on CRSABL_AND2
foreach pass 0 1
  let pass_number = $pass
  if pass_number = 0
    run
    let cycles = 5
  else
    alterparam crsabl_load = 40f
    reset
    tran 100p 100n
    let cycles = 2
  end
  foreach gate sabl crsabl
    let ok_$gate = 1
    let swapped_$gate = 1
    * the output that each cycle raises, 1 for Y
    let raises = vector(5)
    let raises[1] = 1
    let raises[2] = 1
    foreach cycle 0 1 2 3 4
      let cycle_number = $cycle
      if cycle_number >= cycles
        break
      end
      let rise = cycle_number * 50n + 25n
      let start = rise - 200p
      let fall = cycle_number * 50n + 50n
      meas tran top_y_$pass$gate$cycle max v({$gate}_y) from=$&start to=$&rise
      meas tran top_y_n_$pass$gate$cycle max v({$gate}_y_n) from=$&start to=$&rise
      meas tran end_y_$pass$gate$cycle find v({$gate}_y) at=$&fall
      meas tran end_y_n_$pass$gate$cycle find v({$gate}_y_n) at=$&fall
      if top_y_$pass$gate$cycle >= low
        let ok_$gate = 0
      end
      if top_y_n_$pass$gate$cycle >= low
        let ok_$gate = 0
      end
      if raises[cycle_number] = 1
        let up = end_y_$pass$gate$cycle
        let down = end_y_n_$pass$gate$cycle
      else
        let up = end_y_n_$pass$gate$cycle
        let down = end_y_$pass$gate$cycle
      end
      if up <= high
        let ok_$gate = 0
      end
      if down >= low
        let ok_$gate = 0
      end
      if down <= high
        let swapped_$gate = 0
      end
    end
  end
  if pass_number = 0
    let SABL_AND2_precharge_ok = ok_sabl
    let CRSABL_AND2_precharge_ok = ok_crsabl
    let SABL_AND2_swapped_ok = swapped_sabl
    let CRSABL_AND2_swapped_ok = swapped_crsabl
    print SABL_AND2_precharge_ok CRSABL_AND2_precharge_ok SABL_AND2_swapped_ok CRSABL_AND2_swapped_ok
  else
    let CRSABL_AND2_at_40ff_ok = ok_crsabl
    print CRSABL_AND2_at_40ff_ok
  end
end
.endc

.end
