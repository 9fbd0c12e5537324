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
