Band search out of reach at fast
================================

With the bands about 11% apart, band 0 runs at 2.70 GHz at fast with vctrl
at the 0.6 V preset and trim at mid-code, 8.1 counts above the 2.4 GHz of
n = 8. The search sets cal_fail there, so the model bench's lock_time and
the logic bench's lock case with the fast band table fail for n = 8. The
ring bench does not show it, because band 0 still reaches 2.24 GHz at
0.35 V. The ring's frequency at one code moves by 1.46 to 1.68 from slow to
fast, and the band span at the preset (2.16 at fast) does not cover that
spread times the 1.5 of the product's range.

A first respacing (fixed load 21.5 fF instead of 28 fF, band capacitors
16.1 to 20.8 fF, bands 12.7 to 14.2% apart at tt) put band 0 at 2.39 GHz at
fast and band 7 at 3.78 GHz at slow, met every ring bench row at every
corner and let the logic bench pass all 37 cases. It was taken back,
because the wider steps broke the loop at tt:

* The tuning gain at 3.6 GHz rose from 2.19 to 2.50 GHz/V, and the model
  bench's bandwidth at tt rose to 3.43 MHz, outside 2.7 to 3.3 MHz, with the
  pump at icode 1.
* 3.6 GHz fell 5.7% above band 4 and 7.9% below band 5 at tt, beyond the
  trim's 4.4% either way, so the split bench's settling run left the preset
  with the trim at 63 and the ring off frequency. Its agreement with the
  model fell to 22.5% and 19.0%, and at slow the release transient was
  still larger than the step when the step came.
* The iq bench's band search, which rounds the frequency ratio over an 11%
  spacing, swung between bands 4 and 5 and left the ring at 3.84 GHz in 6
  of 30 samples. Refusing a step back to the band just left mended it in a
  hand run, and that change went back with the capacitors.

Wider bands need a trim that reaches half a band step (an LSB of about
0.21% for 13.5%, inside the 0.25% limit) and a pump code chosen from the
new gain (icode 0 gives about 3.1 MHz).

A second attempt leaves the fixed load and bands 1 to 7 as they were and
enlarges only capacitor 1, which the decoder switches in at band 0 alone,
from 15.1 to 34.6 fF (4.8 um square). In the block measurement at fast
(blocks bench, schematic) band 0 now runs at 2.46 GHz at the preset, 1.7
counts above n = 8, and band 1 runs 1.21 times faster. The gain from a larger capacitor
falls off because its 0.5 kohm switch is in series: 6.2 um gave only
2.37 GHz at fast in a sizing deck on the schematic. A 4 um switch would have
moved band 0 further, but in that deck its off junction slowed bands 1 to 7
by 1.2%, so the switch was kept.

The larger capacitor still loads bands 1 to 7 a little through the off
switch's junction, which lowers them by 0.12 to 0.27% in the block
measurement at every corner, about one trim LSB. Ring bench figures
(schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 0.35, 0.6, 0.85 V
     - Band 1 / band 0 at 0.6 V
     - range_low
     - band_overlap
   * - tt
     - 1.66, 2.00, 2.43 GHz
     - 1.186
     - 1.66 GHz
     - 16.6% (bands 6 and 7)
   * - slow
     - 1.41, 1.67, 2.00 GHz
     - 1.148
     - 1.41 GHz
     - 15.0% (bands 6 and 7)
   * - fast
     - 2.02, 2.47, 3.04 GHz
     - 1.207
     - 2.02 GHz
     - 18.1% (bands 6 and 7)

The step is smallest at slow, where the switch's on-resistance is highest,
and it is not needed there: n = 8 falls in band 3. range_high is 3.74 GHz at
slow, and the overlap of bands 0 and 1 is 22 to 25%.

With the new tables of the block measurement at tt, slow and fast, the
logic bench (RTL around the model) passes all 37 cases, and n = 9 at fast,
the target furthest inside the wider step, locks in band 0 at 0.71 V. In
the model bench at fast every n = 8 to 12 locks within 10.7 to 11.1 us
without cal_fail. The model bench at tt keeps its bandwidth at 3.08 MHz,
since band 5, which holds 3.6 GHz there, has moved by 0.23% only.
