| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest phase error at the PFD over the ten reference cycles before the phase step, every block as transistors | at most 100 | 367.48 | ps | tt | 367.48 | 367.48 | missed on the schematic |
| phase error at the PFD at the start of the whole transistor run | at least 500 | 447.39 | ps | tt | 447.39 | 447.39 | missed on the schematic |
| reference spur at the ring output at 3.6 GHz in lock | at most -35 | -58.322 | dBc | tt | -58.322 | -58.322 | met on the schematic |
| total power of both supplies at 3.6 GHz in lock | at most 40 | 25.788 | mW | tt | 25.788 | 25.788 | met on the schematic |
| model against the whole transistor loop, peak phase error after the reference phase step | at most 20 |  | % |  |  |  | not measured |
| model against the whole transistor loop, settling time after the reference phase step | at most 20 |  | % |  |  |  | not measured |
| largest phase error at the PFD over the last ten reference cycles of the settling run | at most 100 | 45.718 | ps | slow | 33.518 | 45.718 | met on the schematic |
| phase error at the PFD at the start of the settling run | at least 500 | 517.25 | ps | slow | 517.25 | 653.79 | met on the schematic |
| feedback edges minus reference edges over ten cycles on transistors, started in lock | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 1 where the net pump charge over the ten cycles moves the control voltage against the applied phase offset | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in the whole IP over the ten cycles (BVCEO) | at most 1.6 | 1.2223 | V | fast | 1.0871 | 1.2223 | met on the schematic |
| model against the settling run, peak phase error after a reference phase step | at most 20 | 10.63 | % | fast | 3.8158 | 10.63 | met on the schematic |
| model against the settling run, settling time after a reference phase step | at most 20 | 14.53 | % | slow | 0.062042 | 14.53 | met on the schematic |
| reset to lock, band search included | at most 20 | 11.122 | us | tt | 11.056 | 11.122 | met on the schematic |
| cycle slips through a -40 to 125 C ramp over 1 ms | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest phase error at the PFD through the same ramp | at most 200 | 113.79 | ps | fast | 75.946 | 113.79 | met on the schematic |
| divided periods that match neither the old nor the new ratio across control-word changes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| closed-loop bandwidth at n = 12 from the measured block parameters | at least 2.7, at most 3.3 | 3.003 | MHz | tt | 3.003 | 3.003 | met on the schematic |
| closed-loop bandwidth at n = 12 at every corner | at least 2.4, at most 3.6 | 2.9558 | MHz | slow | 2.9558 | 3.0086 | met on the schematic (stretch) |
| random jitter estimate, 10 kHz to 40 MHz, at 3.6 GHz | at most 8 |  | ps |  |  |  | not measured |
| random jitter estimate, 10 kHz to 40 MHz, at 3.6 GHz | at most 6 |  | ps |  |  |  | not measured (stretch) |
| peak jitter for 20 mV of 10 MHz ripple on the 2.5 V supply | at most 5 |  | ps |  |  |  | not measured (stretch) |
| divided periods of the transistor chain that match neither the old nor the new ratio, with the word changed at every input cycle of a period | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest band, control voltage at its low limit, trim at mid-code | at most 2.4 | 1.8546 | GHz | fast | 1.3857 | 1.8546 | met on the schematic |
| highest band, control voltage at its high limit, trim at mid-code | at least 3.6 | 3.8755 | GHz | slow | 3.8755 | 5.5836 | met on the schematic |
| smallest overlap between adjacent bands, f_top(k) / f_bottom(k+1) - 1 at the control-voltage limits, trim at mid-code | at least 8 | 14.005 | % | slow | 14.005 | 24.864 | met on the schematic |
| largest frequency step of one tail-trim LSB | at most 0.25 | 0.1901 | % | fast | 0.1045 | 0.1901 | met on the schematic |
| smallest frequency step of one tail-trim LSB; a negative step is a non-monotonic trim | at least 0 | 0.096 | % | slow | 0.096 | 0.1783 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in the ring over a cycle (BVCEO) | at most 1.6 | 1.0735 | V | fast | 0.9174 | 1.0735 | met on the schematic |
| phase offset at the PFD where the pump delivers no net charge, with the ring's gain, worst over 0.35, 0.6 and 0.85 V of control voltage, before trim | at least -50, at most 50 | 31.09 | ps | slow sample 23 | -20.2 | 31.09 | met on the schematic |
| largest deviation from 90 degrees between adjacent phases at the buffer outputs | at most 4 | 3.886 | deg | tt sample 18 | 0.651 | 3.886 | met on the schematic |
| lowest duty cycle of I, Q, Ib and Qb at the buffer outputs | at least 47 | 49.862 | % | tt sample 13 | 49.862 | 50.398 | met on the schematic |
| highest duty cycle of I, Q, Ib and Qb at the buffer outputs | at most 53 | 50.83 | % | tt sample 25 | 50.359 | 50.83 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in the divider over a cycle (BVCEO) | at most 1.6 | 1.2121 | V | fast | 1.1601 | 1.2121 | met on the schematic |
| failed checks of the self-checking logic bench closed around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases run by the logic bench, the failed calibration among them | at least 6 | 40 |  | tt | 40 | 40 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations after detailed routing in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| on-chip variation derate applied in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| largest level that the voltage across any two terminals of any sg13_lv device in the four output buffers holds without a break for 200 ps, from 70 ns (after the band search) to the end of the run; 1.32 V is the lv devices' 1.2 V supply plus 10% | at most 1.32 | 1.2588 | V | fast | 1.1323 | 1.2588 | met on the schematic |
| largest voltage across any two terminals of any sg13_lv device in the four output buffers over the whole run, supply ramp included; 1.6 V is the VGS_MAX to VSB_MAX of the kit's lv PSP cards | at most 1.6 | 2.0904 | V | fast | 1.9719 | 2.0904 | missed on the schematic |
| evaluations of the model's ring or pump at a control voltage outside the range that the block measurement measured at the corner, summed over the model's cases; a case with any prints no other figure | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest difference between the block measurement at the corner and the committed tests/cases/band_table_CORNER.txt that the split and logic benches read in its place, over every entry the model reads, relative to the smaller value; the same circuit gives the same table to the last digit, and 0.01% is twenty times the rounding of a six-digit entry | at most 0.01 | 0 | % | tt | 0 | 0 | met on the schematic |
| ratios from 8 to 12 that show no settled period of their own length on the transistor chain, between the word changes at every input cycle | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| pairs of direction and offset of the word changes that no change exercised, out of 66 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| first cell's converter node, the gate of an sg13_lv inverter, over a supply ramp from zero and the run | at most 1.32 | 0.8707 | V | fast | 0.6952 | 0.8707 | met on the schematic |
| first cell's switch-gate node, an sg13_lv gate output that drives an hv switch, over the supply ramp and the run | at most 1.32 | 1.3032 | V | fast | 1.1844 | 1.3032 | met on the schematic |
| largest level that the voltage across any two terminals of any sg13_lv device in the chain and fb/4 holds without a break for 200 ps, from 10 ns after the supplies start to the end of each run, at both inputs; 1.32 V is the lv devices' 1.2 V supply plus 10% | at most 1.32 | 1.4567 | V | fast | 1.317 | 1.4567 | missed on the schematic |
| largest instantaneous voltage across any two terminals of any sg13_lv device in the chain and fb/4, over the supply ramp and both runs; 1.6 V is the VGS, VGD, VGB, VDS, VDB and VSB limit of the kit's sg13_lv PSP cards | at most 1.6 | 1.5179 | V | fast | 1.4606 | 1.5179 | met on the schematic |
| periods of the divide-by-four output that do not hold exactly four fb periods, and periods missing against a quarter of fb, at both inputs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| ratios from 8 to 12 without a settled period of their own length at a 1.2 GHz input, the bottom of the range, where the cells' clock phases are longest | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| divided periods at a 1.2 GHz input that match none of the ratios requested at their edges, with 8 to 12 held in turn | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| chain_glitches at ff, 1.14 V, 2.375 V and 125 C | at most 0 | 0 |  | fast temp=125 vcc=2.375 vdd=1.14 | 0 | 0 | met on the schematic |
| chain_ratios at ff, 1.14 V, 2.375 V and 125 C, where a charge-sharing TSPC stage once gave 18 for 10 and 15 for 11 | at most 0 | 0 |  | fast temp=125 vcc=2.375 vdd=1.14 | 0 | 0 | met on the schematic |
| chain_fb4 at ff, 1.14 V, 2.375 V and 125 C, where a charge-sharing divide-by-four once divided by two | at most 0 | 0 |  | fast temp=125 vcc=2.375 vdd=1.14 | 0 | 0 | met on the schematic |
| chain_ratios_low at ff, 1.14 V, 2.375 V and 125 C | at most 0 | 0 |  | fast temp=125 vcc=2.375 vdd=1.14 | 0 | 0 | met on the schematic |
| wide is set for a 3 ns phase error with fb lagging and with fb leading the reference | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| wide stays clear for a 200 ps phase error with fb lagging and with fb leading | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| V-to-I gain from 0.35 to 0.85 V of vctrl into a ring control diode, with 20 uA of bias; the design gives 107 uA/V | at least 80, at most 140 | 90.28 | uA/V | slow | 90.28 | 123.97 | met on the schematic |
| bias currents within 2% and references within 5 mV after a 1 ns ramp of both supplies with en tied high; the transistor runs start from zero supplies and count on it | at most 100 | 56.303 | ns | slow | 34.034 | 56.303 | met on the schematic |
| largest change of the ring frequency from -40 to 125 C at vctrl 0.6 V and trim 32, bands 0, 7 and the one nearest 3.6 GHz | at most 7 | 2.5416 | % | slow | 2.387 | 2.5416 | met on the schematic |
| range_low at fast_hot_low (ff, bcs, 125 C, vdd 1.14 V, vcc 2.375 V) | at most 2.4 | 1.9759 | GHz | fast temp=125 vcc=2.375 vdd=1.14 | 1.9759 | 1.9759 | met on the schematic |
| band_overlap at fast_hot_low (ff, bcs, 125 C, vdd 1.14 V, vcc 2.375 V) | at least 8 | 14.288 | % | fast temp=125 vcc=2.375 vdd=1.14 | 14.288 | 14.288 | met on the schematic |
