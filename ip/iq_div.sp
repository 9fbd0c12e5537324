* CML master-slave divide-by-two giving I and Q from the ring clock.
.subckt iq_div ckp ckn ip in qp qn ibias vcc vss

* BIAS MIRROR
xmb ibias ibias vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 20 uA reference, gate near 1 V

* The tail nodes kick the mirror gates through Cgd at twice the clock rate, and the diode rectifies it into a slow bias drift. The RC keeps that ripple off the diode.
* The tail gates are most of the filter capacitance, and the 5 kOhm still holds the diode ripple to about 6 mV, so a small capacitor is enough.
xrg ibias bg vss rppd w=0.5u l=9.6u   $ 5 kOhm
xcg bg vss cap_cmim w=12.9u l=12.9u   $ 0.25 pF beside about 0.5 pF of tail gates, so the 20 uA diode charges the node in about 35 ns
xmtm tm bg vss vss sg13_hv_nmos w=10u l=0.5u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 0.8 mA master tail
xmts ts bg vss vss sg13_hv_nmos w=10u l=0.5u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 0.8 mA slave tail
xmfp cks_p bg vss vss sg13_hv_nmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 0.3 mA follower
xmfn cks_n bg vss vss sg13_hv_nmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 0.3 mA follower

* CLOCK COUPLING
* The ring's own offsets move its crossings by up to 1.3 % of the period, and the divider turns
* that into up to 3 degrees of quadrature error. The follower bases are AC coupled and return to
* the ring's common mode, so only the divider's own offsets remain.
xccp ckp cbp cap_cmim w=10u l=10u   $ 150 fF against about 10 fF of follower base
xccn ckn cbn cap_cmim w=10u l=10u
xrcp ckp cm vss rppd w=0.5u l=38.5u   $ 20 kOhm, light beside the ring's 370 Ohm loads
xrcn ckn cm vss rppd w=0.5u l=38.5u
xrbp cbp cm vss rppd w=0.5u l=38.5u   $ 20 kOhm, high-pass near 50 MHz
xrbn cbn cm vss rppd w=0.5u l=38.5u

* CLOCK FOLLOWERS
* The clock pairs sit one VBE below the data pairs, so the ring's clock is shifted down here.
xqfp1 vcc cbp cks_p vss npn13G2 Nx=1   $ two instances, since HBT mismatch falls only with parallel devices
xqfp2 vcc cbp cks_p vss npn13G2 Nx=1
xqfn1 vcc cbn cks_n vss npn13G2 Nx=1
xqfn2 vcc cbn cks_n vss npn13G2 Nx=1

* MASTER LATCH (I), TRACKS WHILE CKP IS HIGH
xqm1 mt cks_p tm vss npn13G2 Nx=1   $ clock pairs doubled for the same reason
xqm1b mt cks_p tm vss npn13G2 Nx=1
xqm2 mh cks_n tm vss npn13G2 Nx=1
xqm2b mh cks_n tm vss npn13G2 Nx=1
xqm3 in qn mt vss npn13G2 Nx=1
xqm4 ip qp mt vss npn13G2 Nx=1
xqm5 in ip mh vss npn13G2 Nx=1
xqm6 ip in mh vss npn13G2 Nx=1
xrmp vcc ip vss rppd w=2u l=3.15u   $ 350 mV swing at 0.8 mA
xrmn vcc in vss rppd w=2u l=3.15u

* SLAVE LATCH (Q), TRACKS WHILE CKN IS HIGH
xqs1 st cks_n ts vss npn13G2 Nx=1
xqs1b st cks_n ts vss npn13G2 Nx=1
xqs2 sh cks_p ts vss npn13G2 Nx=1
xqs2b sh cks_p ts vss npn13G2 Nx=1
xqs3 qn ip st vss npn13G2 Nx=1
xqs4 qp in st vss npn13G2 Nx=1
xqs5 qn qp sh vss npn13G2 Nx=1
xqs6 qp qn sh vss npn13G2 Nx=1
xrsp vcc qp vss rppd w=2u l=3.15u   $ 350 mV swing at 0.8 mA
xrsn vcc qn vss rppd w=2u l=3.15u

* WIRE LOAD
xw_ckp ckp vss cparasitic c=1f
xw_ckn ckn vss cparasitic c=1f
xw_cbp cbp vss cparasitic c=2f
xw_cbn cbn vss cparasitic c=2f
xw_cm cm vss cparasitic c=2f
xw_cks_p cks_p vss cparasitic c=3.5f
xw_cks_n cks_n vss cparasitic c=3.5f
xw_tm tm vss cparasitic c=2.5f
xw_ts ts vss cparasitic c=2.5f
xw_mt mt vss cparasitic c=2f
xw_mh mh vss cparasitic c=2f
xw_st st vss cparasitic c=2f
xw_sh sh vss cparasitic c=2f
xw_ip ip vss cparasitic c=7.5f
xw_in in vss cparasitic c=7.5f
xw_qp qp vss cparasitic c=7.5f
xw_qn qn vss cparasitic c=7.5f
xw_ibias ibias vss cparasitic c=1.5f
xw_bg bg vss cparasitic c=3f
.ends iq_div
