* The ring's control node against vctrl at trim mid-code, for the settling run's oscillator table.
* A run deck includes the corner's models and cells, then this file, then the corner's supplies.

.include split_front.sp

.param vdd=1.2 vcc=2.5 trim=32
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

* SUPPLIES AND PINS
* DC sources throughout, because the map is read from operating points.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vvctrl vctrl_src 0 0.6
rvctrl vctrl_src vctrl 1k

* TRIM CODE
vtrim0 trim0_src 0 {vdd * bit(trim, 0)}
vtrim1 trim1_src 0 {vdd * bit(trim, 1)}
vtrim2 trim2_src 0 {vdd * bit(trim, 2)}
vtrim3 trim3_src 0 {vdd * bit(trim, 3)}
vtrim4 trim4_src 0 {vdd * bit(trim, 4)}
vtrim5 trim5_src 0 {vdd * bit(trim, 5)}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k
