* Stand-in sources for the logic pins of loop.sp, for the split runs on transistors. Each is a
* pulse, so .control can alter it.
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

* Pins rise with the supplies.
vbias_en bias_en_src 0 pulse(0 {vdd} 0 {ramp} {ramp} 1 2)
vpre pre_src 0 pulse(0 {vdd} 0 {ramp} 100p 1 2); preset held until release
vcp_en cp_en_src 0 pulse(0 {vdd} 1 100p 100p 1 2); pump off until release

vicode0 icode0_src 0 pulse(0 {vdd * bit(icode, 0)} 0 {ramp} {ramp} 1 2)
vicode1 icode1_src 0 pulse(0 {vdd * bit(icode, 1)} 0 {ramp} {ramp} 1 2)
vicode2 icode2_src 0 pulse(0 {vdd * bit(icode, 2)} 0 {ramp} {ramp} 1 2)
vicode3 icode3_src 0 pulse(0 {vdd * bit(icode, 3)} 0 {ramp} {ramp} 1 2)

vband0 band0_src 0 pulse(0 {vdd * bit(band, 0)} 0 {ramp} {ramp} 1 2)
vband1 band1_src 0 pulse(0 {vdd * bit(band, 1)} 0 {ramp} {ramp} 1 2)
vband2 band2_src 0 pulse(0 {vdd * bit(band, 2)} 0 {ramp} {ramp} 1 2)

vtrim0 trim0_src 0 pulse(0 {vdd * bit(trim, 0)} 0 {ramp} {ramp} 1 2)
vtrim1 trim1_src 0 pulse(0 {vdd * bit(trim, 1)} 0 {ramp} {ramp} 1 2)
vtrim2 trim2_src 0 pulse(0 {vdd * bit(trim, 2)} 0 {ramp} {ramp} 1 2)
vtrim3 trim3_src 0 pulse(0 {vdd * bit(trim, 3)} 0 {ramp} {ramp} 1 2)
vtrim4 trim4_src 0 pulse(0 {vdd * bit(trim, 4)} 0 {ramp} {ramp} 1 2)
vtrim5 trim5_src 0 pulse(0 {vdd * bit(trim, 5)} 0 {ramp} {ramp} 1 2)

vword0 p1p2_0_src 0 pulse(0 {vdd * bit(word, 0)} 0 {ramp} {ramp} 1 2)
vword1 p1p2_1_src 0 pulse(0 {vdd * bit(word, 1)} 0 {ramp} {ramp} 1 2)
vword2 p1p2_2_src 0 pulse(0 {vdd * bit(word, 2)} 0 {ramp} {ramp} 1 2)
vword3 p1p2_3_src 0 pulse(0 {vdd * bit(word, 3)} 0 {ramp} {ramp} 1 2)
vword4 p1p2_4_src 0 pulse(0 {vdd * bit(word, 4)} 0 {ramp} {ramp} 1 2)
vword5 p1p2_5_src 0 pulse(0 {vdd * bit(word, 5)} 0 {ramp} {ramp} 1 2)
vword6 p1p2_6_src 0 pulse(0 {vdd * bit(word, 6)} 0 {ramp} {ramp} 1 2)
vword7 p1p2_7_src 0 pulse(0 {vdd * bit(word, 7)} 0 {ramp} {ramp} 1 2)
