SABL_AND2 and CRSABL_AND2 CLK to output delay, second route to the delay_ratio figures

* Each run evaluates the opposite output first, then the tested input after a 25 ns precharge.
* Inputs settle 2 ns before CLK rises, and the edges are 30 ps, unlike the bench's.
.param edge=30p
.param first_a=0 first_b=0 final_a=1 final_b=1
.param t_first=25n t_second=75n

vsup vdd 0 {vdd}
vclk clk 0 pwl(0 0 {t_first} 0 {t_first + edge} {vdd} 50n {vdd} {50n + edge} 0
+ {t_second} 0 {t_second + edge} {vdd} 100n {vdd} {100n + edge} 0)
va a 0 pwl(0 0 23n 0 {23n + edge} {first_a * vdd} 48n {first_a * vdd} {48n + edge} 0
+ 73n 0 {73n + edge} {final_a * vdd} 98n {final_a * vdd} {98n + edge} 0)
va_n a_n 0 pwl(0 0 23n 0 {23n + edge} {(1 - first_a) * vdd} 48n {(1 - first_a) * vdd} {48n + edge} 0
+ 73n 0 {73n + edge} {(1 - final_a) * vdd} 98n {(1 - final_a) * vdd} {98n + edge} 0)
vb b 0 pwl(0 0 23n 0 {23n + edge} {first_b * vdd} 48n {first_b * vdd} {48n + edge} 0
+ 73n 0 {73n + edge} {final_b * vdd} 98n {final_b * vdd} {98n + edge} 0)
vb_n b_n 0 pwl(0 0 23n 0 {23n + edge} {(1 - first_b) * vdd} 48n {(1 - first_b) * vdd} {48n + edge} 0
+ 73n 0 {73n + edge} {(1 - final_b) * vdd} 98n {(1 - final_b) * vdd} {98n + edge} 0)

xsabl a a_n b b_n clk sabl_y sabl_y_n vdd 0 SABL_AND2
xcrsabl a a_n b b_n clk crsabl_y crsabl_y_n vdd 0 CRSABL_AND2
csabl_y sabl_y 0 10f
csabl_y_n sabl_y_n 0 10f
ccrsabl_y crsabl_y 0 10f
ccrsabl_y_n crsabl_y_n 0 10f

.tran 5p 100n 74n 50p
.csparam half={vdd / 2}

.control
let sabl_worst = 0
let crsabl_worst = 0

* run A,B = 11 after 00, and 00, 01, 10 after 11
foreach final 0 1 2 3
  let final_a = floor($final / 2)
  let final_b = $final - 2 * final_a
  let first = 1 - final_a * final_b
  alterparam final_a = $&final_a
  alterparam final_b = $&final_b
  alterparam first_a = $&first
  alterparam first_b = $&first
  reset
  run

  * take each crossing on its own and subtract
  if final_a * final_b
    set output = y
  else
    set output = y_n
  end
  meas tran clk_up_$final when v(clk)=half rise=1
  meas tran sabl_up_$final when v(sabl_$output)=half rise=1
  meas tran crsabl_up_$final when v(crsabl_$output)=half rise=1
  let sabl_worst = max(sabl_worst, sabl_up_$final - clk_up_$final)
  let crsabl_worst = max(crsabl_worst, crsabl_up_$final - clk_up_$final)
end

let sabl_delay_ps = 1e12 * sabl_worst
let crsabl_delay_ps = 1e12 * crsabl_worst
let crsabl_over_sabl = crsabl_worst / sabl_worst
print sabl_delay_ps crsabl_delay_ps crsabl_over_sabl
.endc

.end
