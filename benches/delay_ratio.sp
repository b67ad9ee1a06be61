SABL_AND2 and CRSABL_AND2 CLK to output delay at 20 MHz

* drive supply and clock, low for the first 25 ns of every 50 ns cycle
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 25n 50p 50p 24.95n 50n)

* drive the domino input pairs
* The cycles apply A,B = 11 00 11 01 11 10, so that every measured evaluation (cycles 1, 2, 3 and 5) follows
* one that raised the other output. Each input settles 1 ns before CLK rises and is low again 1 ns before it falls.
va a 0 pwl(0 0 23.95n 0 24n {vdd} 48.95n {vdd} 49n 0 123.95n 0 124n {vdd} 148.95n {vdd} 149n 0
+ 223.95n 0 224n {vdd} 248.95n {vdd} 249n 0 273.95n 0 274n {vdd} 298.95n {vdd} 299n 0)
va_n a_n 0 pwl(0 0 73.95n 0 74n {vdd} 98.95n {vdd} 99n 0 173.95n 0 174n {vdd} 198.95n {vdd} 199n 0)
vb b 0 pwl(0 0 23.95n 0 24n {vdd} 48.95n {vdd} 49n 0 123.95n 0 124n {vdd} 148.95n {vdd} 149n 0
+ 173.95n 0 174n {vdd} 198.95n {vdd} 199n 0 223.95n 0 224n {vdd} 248.95n {vdd} 249n 0)
vb_n b_n 0 pwl(0 0 73.95n 0 74n {vdd} 98.95n {vdd} 99n 0 273.95n 0 274n {vdd} 298.95n {vdd} 299n 0)

* load both gates with 10 fF per output
xsabl a a_n b b_n clk sabl_y sabl_y_n vdd 0 SABL_AND2
xcrsabl a a_n b b_n clk crsabl_y crsabl_y_n vdd 0 CRSABL_AND2
csabl_y sabl_y 0 10f
csabl_y_n sabl_y_n 0 10f
ccrsabl_y crsabl_y 0 10f
ccrsabl_y_n crsabl_y_n 0 10f

.tran 20p 300n

* find CLK at half swing in each measured cycle
.meas tran clk_00 when v(clk)='vdd/2' rise=2
.meas tran clk_11 when v(clk)='vdd/2' rise=3
.meas tran clk_01 when v(clk)='vdd/2' rise=4
.meas tran clk_10 when v(clk)='vdd/2' rise=6

* find the rising output within its own evaluation
* A measure fails when its output does not rise before CLK falls, and the worst delays below use every one of
* them, so a gate that misses an evaluation voids the run.
.meas tran sabl_00_at when v(sabl_y_n)='vdd/2' rise=1 from=75n to=100n
.meas tran sabl_11_at when v(sabl_y)='vdd/2' rise=1 from=125n to=150n
.meas tran sabl_01_at when v(sabl_y_n)='vdd/2' rise=1 from=175n to=200n
.meas tran sabl_10_at when v(sabl_y_n)='vdd/2' rise=1 from=275n to=300n
.meas tran crsabl_00_at when v(crsabl_y_n)='vdd/2' rise=1 from=75n to=100n
.meas tran crsabl_11_at when v(crsabl_y)='vdd/2' rise=1 from=125n to=150n
.meas tran crsabl_01_at when v(crsabl_y_n)='vdd/2' rise=1 from=175n to=200n
.meas tran crsabl_10_at when v(crsabl_y_n)='vdd/2' rise=1 from=275n to=300n

* convert each delay to ps
.meas tran sabl_00_ps param='1e12*(sabl_00_at-clk_00)'
.meas tran sabl_11_ps param='1e12*(sabl_11_at-clk_11)'
.meas tran sabl_01_ps param='1e12*(sabl_01_at-clk_01)'
.meas tran sabl_10_ps param='1e12*(sabl_10_at-clk_10)'
.meas tran crsabl_00_ps param='1e12*(crsabl_00_at-clk_00)'
.meas tran crsabl_11_ps param='1e12*(crsabl_11_at-clk_11)'
.meas tran crsabl_01_ps param='1e12*(crsabl_01_at-clk_01)'
.meas tran crsabl_10_ps param='1e12*(crsabl_10_at-clk_10)'

* take the worst input of each gate and their ratio
.meas tran sabl_delay_ps param='max(max(sabl_00_ps,sabl_01_ps),max(sabl_10_ps,sabl_11_ps))'
.meas tran crsabl_delay_ps param='max(max(crsabl_00_ps,crsabl_01_ps),max(crsabl_10_ps,crsabl_11_ps))'
.meas tran crsabl_over_sabl param='crsabl_delay_ps/sabl_delay_ps'

.end
