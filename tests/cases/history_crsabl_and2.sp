CRSABL_AND2 rising output after an evaluation of the other output and 25 ns of precharge

* One earlier cycle raises the other output: its inputs are set from the start, CLK rises at 1 ns and falls
* 25 ns later, and they drop 1 ns after that. The side inputs of the measured arc are set 10 ns into the
* 25 ns precharge. CLK rises again at 51 ns; for a data arc the pin rises 1.5 ns after it. Ramps are
* straight, their 20% to 80% time the slew, 40 ps on every input but the arc's own pin, as the
* characteriser drives them, and both outputs carry the same load.
* history_X, side_X: 1 where input X is high in the earlier cycle and in the measured one
* clock_arc: 1 to time CLK's rise, 0 to time the pin's; pin_X: 1 for the arc's own pin
.param slew=10p load=1f clock_arc=0 out_y=0
.param history_a=1 history_a_n=0 history_b=1 history_b_n=0
.param side_a=0 side_a_n=1 side_b=0 side_b_n=0
.param pin_a=0 pin_a_n=0 pin_b=0 pin_b_n=1
.param edge_side={40p / 0.6} edge_pin={slew / 0.6}
.param edge_clock={clock_arc * edge_pin + (1 - clock_arc) * edge_side}
.param t_pin={52.5n}

vsup vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n + edge_side} {vdd} 26n {vdd} {26n + edge_side} 0 51n 0 {51n + edge_clock} {vdd})
va a 0 pwl(0 {history_a * vdd} 27n {history_a * vdd} {27n + edge_side} 0 36n 0 {36n + edge_side} {side_a * vdd}
+ {t_pin} {side_a * vdd} {t_pin + edge_pin} {(side_a + pin_a) * vdd})
va_n a_n 0 pwl(0 {history_a_n * vdd} 27n {history_a_n * vdd} {27n + edge_side} 0 36n 0 {36n + edge_side} {side_a_n * vdd}
+ {t_pin} {side_a_n * vdd} {t_pin + edge_pin} {(side_a_n + pin_a_n) * vdd})
vb b 0 pwl(0 {history_b * vdd} 27n {history_b * vdd} {27n + edge_side} 0 36n 0 {36n + edge_side} {side_b * vdd}
+ {t_pin} {side_b * vdd} {t_pin + edge_pin} {(side_b + pin_b) * vdd})
vb_n b_n 0 pwl(0 {history_b_n * vdd} 27n {history_b_n * vdd} {27n + edge_side} 0 36n 0 {36n + edge_side} {side_b_n * vdd}
+ {t_pin} {side_b_n * vdd} {t_pin + edge_pin} {(side_b_n + pin_b_n) * vdd})

xdut a a_n b b_n clk y y_n vdd 0 CRSABL_AND2
cy y 0 {load}
cy_n y_n 0 {load}

* The pin that starts the measured edge: CLK for a clock arc, else the sum of the data pins
bstart start 0 v={clock_arc * v(clk) + (1 - clock_arc) * (pin_a * v(a) + pin_a_n * v(a_n) + pin_b * v(b) + pin_b_n * v(b_n))}
bout out 0 v={out_y * v(y) + (1 - out_y) * v(y_n)}

.tran 1p 60n 0 10p
.meas tran t_start when v(start)={vdd / 2} rise=1 from=50n
.meas tran t_out when v(out)={vdd / 2} rise=1 from=50n
.meas tran delay_ps param='(t_out - t_start) * 1e12'

.end
