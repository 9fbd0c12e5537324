Block ring table did not settle between points
==============================================

The first block ring run stepped vctrl, band and trim inside one transient
and counted each point 1.5 ns later. The ring was still moving by 0.1 to 2%
after 4.5 ns at every point, with a time constant of about 5 ns, and 20 ns a
point was far too long for the run. Each point now starts from its own
operating point with the ring's HBT thermal nodes held at heated values, and
the table is scaled by the settled-to-start ratio measured in the nearest
band at 0.35 and 0.85 V.
