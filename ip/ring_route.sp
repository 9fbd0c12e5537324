* Routes between the four ring stages and the shared tail lines
.subckt ring_route outp outn s1p s1n s2p s2n s3p s3n ictl vlat vss

* STAGE TO STAGE
* The stages sit two by two, so every output runs about 60 um to the next input,
* the last one crossed back to the first.
xw_s1p s1p vss cparasitic c=6f
xw_s1n s1n vss cparasitic c=6f
xw_s2p s2p vss cparasitic c=6f
xw_s2n s2n vss cparasitic c=6f
xw_s3p s3p vss cparasitic c=6f
xw_s3n s3n vss cparasitic c=6f
xw_outp outp vss cparasitic c=6f
xw_outn outn vss cparasitic c=6f

* TAIL LINES
* About 120 um from the trim block past all four stages.
xw_ictl ictl vss cparasitic c=12f
xw_vlat vlat vss cparasitic c=12f
.ends ring_route
